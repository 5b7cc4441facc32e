#!/usr/bin/env python3
"""Logic bench and reset test"""

import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import slots  # noqa: E402
from benchlib.bench import ROOT, BenchError  # noqa: E402
from benchlib.ring import search_rank  # noqa: E402
from benchlib.rtl import RTL, read_start_bands, rtl_parameter  # noqa: E402

BENCH = ROOT / "benches" / "logic"
NOMINAL = ROOT / "tests" / "cases" / "logic_nominal.txt"
SS_HOT = ROOT / "tests" / "cases" / "logic_ss_hot.txt"
SS_COLD = ROOT / "tests" / "cases" / "logic_ss_cold.txt"
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"
MODEL = ROOT / "model"
MODEL_BLOCKS = ("params", "pfd", "cp", "phases", "srlf", "ring", "pva", "divider", "pll_core",
                "host_bus")
DLL_CORE = BENCH / "dll_core_model.sv"


# Constants of pll_ctrl at its defaults
N_CAL = rtl_parameter("N_CAL")
CAL_CODE = rtl_parameter("CAL_CODE")
W_BAND = rtl_parameter("W_BAND")
W_GAIN = rtl_parameter("W_GAIN")
EDGES = rtl_parameter("EDGES", RTL / "pll_seq.sv")
G_P = rtl_parameter("G_P")
G_I = rtl_parameter("G_I")
BAND_TOL_NUM = rtl_parameter("BAND_TOL_NUM")
BAND_TOL_DEN = rtl_parameter("BAND_TOL_DEN")
BAND_TOL = BAND_TOL_NUM / BAND_TOL_DEN
BAND_TIE = rtl_parameter("BAND_TIE_NUM") / rtl_parameter("BAND_TIE_DEN")

# Band codes carry the current range as their top bit
RANGE_HIGH = 8
CODES = 2 * RANGE_HIGH

# Expected cal_error of a case, and the range that the search takes, as the testbench takes them
FLAG_CLEAR, FLAG_SET, FLAG_EITHER = 0, 1, 2

RESET_OUTPUTS = ("host_rdata", "en_bias", "pre", "pfd_en", "ph_run", "ph_sel", "cal_up", "cal_dn",
                 "oe", "range", "band", "ip", "ii", "nload", "hold", "lim", "lock", "cal_error",
                 "lost", "ref_lost", "dll_en", "dll_pre", "dband", "dll_lock", "dll_error")
RESET_SCENARIOS = ("running", "ref_stopped", "ref_fb_stopped")
RESET_MOMENTS = ("held", "released", "later")


def say(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_bench(output, top, sources):
    """Compile with Icarus; any message from the compiler fails."""
    command = ["iverilog", "-g2012", "-Wall", "-o", str(output), "-s", top] + [str(s) for s in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not on PATH") from None
    messages = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or messages:
        raise BenchError(f"{top} did not compile cleanly:\n{messages}")


# Icarus runs of the bench
RUNS = {"icarus_runs": 0}
RUNS_LOCK = threading.Lock()


def simulate(image, arguments, folder):
    try:
        with slots.slot():
            done = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True,
                                  cwd=folder)
    except FileNotFoundError:
        raise BenchError("vvp is not on PATH") from None
    with RUNS_LOCK:
        RUNS["icarus_runs"] += 1
    return done.returncode, done.stdout, done.stderr


# Reset test
def parse_reset(text):
    """Count the outputs with an unknown bit in the reset test's log."""
    seen = {}
    finished = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words == ["reset", "done"]:
            finished = True
            continue
        if len(words) != 5 or words[0] != "reset" or not re.fullmatch(r"[01xzXZ]+", words[4]):
            raise BenchError(f"unparsed line in the reset log: {line!r}")
        _, scenario, moment, name, bits = words
        if scenario not in RESET_SCENARIOS or moment not in RESET_MOMENTS or name not in RESET_OUTPUTS:
            raise BenchError(f"unknown item in the reset log: {line!r}")
        seen.setdefault(name, set()).add((scenario, moment))
        if re.search(r"[xzXZ]", bits):
            seen[name].add("unknown")
    if not finished:
        raise BenchError("the reset log has no end line")
    wanted = {(s, m) for s in RESET_SCENARIOS for m in RESET_MOMENTS}
    for name in RESET_OUTPUTS:
        if not wanted <= seen.get(name, set()):
            raise BenchError(f"the reset log lacks output {name} in some scenario")
    return sum(1 for name in RESET_OUTPUTS if "unknown" in seen[name])


def parse_reset_file(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing reset log {path}")
    return parse_reset(path.read_text())


def reset_test():
    folder = run_folder()
    image = folder / "reset.vvp"
    log = folder / "reset.log"
    say("compiling the reset test")
    compile_bench(image, "reset_tb", sorted(RTL.glob("*.sv")) + [BENCH / "reset_tb.sv"])
    say("running the reset test")
    code, out, err = simulate(image, [], folder)
    log.write_text(out)
    if code != 0:
        raise BenchError(f"reset test exited with {code}: {err.strip()}")
    unknown = parse_reset_file(log)
    print(f"unknown_outputs = {unknown}")


# Core figures
def read_params(path):
    """Read "name value" lines; comments start with #."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing parameter file {path}")
    params = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"garbled parameter line: {line!r}")
        try:
            params[words[0]] = float(words[1])
        except ValueError:
            raise BenchError(f"garbled parameter line: {line!r}") from None
    return params


def write_params(params, path):
    Path(path).write_text("".join(f"{name} {value:.6e}\n" for name, value in params.items()))


def get(params, name):
    try:
        return params[name]
    except KeyError:
        raise BenchError(f"parameter {name} is missing") from None


def varied(params, ring_scale=1.0, kp_scale=1.0):
    """A copy with every band's frequency and the relative K_P scaled."""
    copy = dict(params)
    for name in params:
        if name.startswith("ring_f_"):
            copy[name] = params[name] * ring_scale
        elif name.startswith("ring_kp_"):
            copy[name] = params[name] * kp_scale
    return copy


def ring_frequency(params, code, dv=0.0):
    """Ring frequency in Hz of a band code at vci = VDD/2 and vcp = VDD/2 + dv."""
    vci = get(params, "vdd") / 2
    points = int(get(params, "ring_points"))
    grid = [get(params, f"ring_vci_{k}") for k in range(points)]
    k = 0
    while k < points - 2 and vci > grid[k + 1]:
        k += 1
    w = (vci - grid[k]) / (grid[k + 1] - grid[k])

    def between(name):
        return get(params, f"{name}_{k}") * (1 - w) + get(params, f"{name}_{k + 1}") * w

    high = "_high" if code >= RANGE_HIGH else ""
    f = between(f"ring_f_{code}")
    f *= 1 - between(f"ring_kp{high}") * dv + between(f"ring_kp2{high}") * dv * dv
    return max(f, get(params, "ring_floor_hz"))


def band_counts(params, code):
    """The two window counts either side of a code's exact count at VDD/2."""
    exact = (ring_frequency(params, code) * EDGES * W_BAND * get(params, "ref_period_ns") * 1e-9
             / N_CAL)
    return math.floor(exact), math.ceil(exact)


def outside(count, n):
    """The logic's test of a count against its target EDGES W_BAND N / N_CAL, by products."""
    scaled, target = count * N_CAL, EDGES * W_BAND * n
    return max(scaled, target) * BAND_TOL_DEN > min(scaled, target) * BAND_TOL_NUM


def search_ranges(params, n):
    """Ranges that the search may take: high where band 0 of the low range counts short of the
    target by more than the tolerance, both where its two counts fall either side."""
    return {RANGE_HIGH * (count * N_CAL < EDGES * W_BAND * n and outside(count, n))
            for count in band_counts(params, 0)}


def counted_codes(high):
    """Codes the search counts in a range: band 0 of the low range and the range's own bands."""
    return sorted({0} | set(range(high, high + RANGE_HIGH)))


def code_ratios(params, n, codes):
    target = n / (get(params, "ref_period_ns") * 1e-9)
    return {code: max(f / target, target / f)
            for code, f in ((code, ring_frequency(params, code)) for code in codes)}


def code_ranks(params, n, codes):
    """Order in which the search keeps codes: the ratio to the target, less the tie margin for a
    code below the target and inside the tolerance."""
    target = n / (get(params, "ref_period_ns") * 1e-9)
    return {code: search_rank(ring_frequency(params, code), target, BAND_TOL, BAND_TIE)
            for code in codes}


def band_ranks(params, n):
    """Rank of each code the search may count, in either range it may take."""
    ranks = {}
    for high in search_ranges(params, n):
        ranks.update(code_ranks(params, n, counted_codes(high)))
    return ranks


def band_ratios(params, n):
    """Ratio to the target of each code the search may count, in either range it may take."""
    ratios = {}
    for high in search_ranges(params, n):
        ratios.update(code_ratios(params, n, counted_codes(high)))
    return ratios


def band_mask(params, n):
    """Codes the search may keep: in each range it may take, the first in rank of those it
    counts, and any within a count's resolution of it."""
    resolution = 1 + 2.0 * N_CAL / (EDGES * W_BAND * n)
    mask = 0
    for high in search_ranges(params, n):
        ranks = code_ranks(params, n, counted_codes(high))
        best = min(ranks.values())
        mask |= sum(1 << code for code, rank in ranks.items() if rank <= best * resolution)
    return mask


def range_flag(params, n):
    """The range the search takes, as FLAG_CLEAR (low), FLAG_SET (high) or FLAG_EITHER."""
    ranges = search_ranges(params, n)
    return FLAG_EITHER if len(ranges) > 1 else FLAG_SET if RANGE_HIGH in ranges else FLAG_CLEAR


def gain_delta(params, n, code):
    """Expected gain count: cal_up and cal_dn steps of one reference period on C2 and vcp."""
    period = get(params, "ref_period_ns") * 1e-9
    step = CAL_CODE * get(params, "cp_ip_per_code") * period / (get(params, "c2") + get(params, "c_vcp"))
    f_up = ring_frequency(params, code, -step)
    f_dn = ring_frequency(params, code, step)
    return EDGES * W_GAIN / N_CAL * (f_up - f_dn) * period


def band_flag(params, n):
    """cal_error expected from the band search: the logic's own test on the counts that each
    code the search may keep can give, one either side of its exact count."""
    mask = band_mask(params, n)
    outcomes = {outside(count, n) for code in range(CODES) if mask >> code & 1
                for count in band_counts(params, code)}
    if outcomes == {False}:
        return FLAG_CLEAR
    if outcomes == {True}:
        return FLAG_SET
    return FLAG_EITHER


def nearest_band(params, n):
    ranks = band_ranks(params, n)
    return min(ranks, key=ranks.get)


def trim_codes(delta, n):
    return int(math.floor(G_P * n / delta + 0.5)), int(math.floor(G_I * n / delta + 0.5))


def switch_scale(params, band, n):
    """Ring scale that puts the target N x fref where the search turns from one band to the
    next: halfway in ratio, moved by the tie margin where the slower band then lies inside the
    tolerance."""
    target = n / (get(params, "ref_period_ns") * 1e-9)
    fast, slow = ring_frequency(params, band), ring_frequency(params, band + 1)
    if math.sqrt(BAND_TIE * fast / slow) <= BAND_TOL:
        return target / math.sqrt(BAND_TIE * fast * slow)
    return target / math.sqrt(fast * slow)


def shortfall_scale(params, n, shortfall):
    """Ring scale that puts band 0 of the low range the given ratio below the target."""
    target = n / (get(params, "ref_period_ns") * 1e-9)
    return target / (shortfall * ring_frequency(params, 0))


def slowest_scale(params, n, shortfall):
    """Ring scale that puts the fastest code of either range the given ratio below the target."""
    target = n / (get(params, "ref_period_ns") * 1e-9)
    return target / (shortfall * max(ring_frequency(params, code) for code in range(CODES)))


# Strobe DLL
# Four-cell delay of each band of the stand-in for dll_core at its minimum-delay end, and the span
# of a band over the control
DLL_MIN_NS = (0.60, 1.05, 1.45, 2.20)
DLL_SPAN = 2.2
DLL_EARLY = 0.8

# Delays scaled so far that band 0 at N = 16 is longer than 0.8 T
DLL_SLOW_SCALE = 1.8

# Wide compares per thousand in the noisy case, a tenth of it in its second part
DLL_NOISE = 250


def dll_band(n, start, min_ns, ref_period_ns):
    """Band that the check releases: from the start band, faster until the line's minimum delay
    is under 0.8 T. None where band 0 is still too long."""
    period = ref_period_ns / n
    band = start
    while min_ns[band] >= DLL_EARLY * period:
        if band == 0:
            return None
        band -= 1
    return band


# Cases
SWITCH_N = (16, 15, 13, 12, 10, 9, 8)

# Band 0 of the low range below the target, either side of the tolerance, and the fastest code
# below it where no band reaches
RANGE_CLEAR_SHORTFALL = 1.25
RANGE_SET_SHORTFALL = 1.45
SLOW_SHORTFALL = 1.45

# Low band whose switch point the manual band write crosses
MANUAL_SWITCH = 3


def case_list(nominal, ss_hot, ss_cold):
    """Each case: name, flow of the testbench, figures, plusargs, and whether it can calibrate."""
    cases = []

    def add(name, params, n, flow=None, calibrates=True, rails=False, **extra):
        arguments = {"flow": flow or name, "n": n, "mask": band_mask(params, n),
                     "flag": band_flag(params, n), "search": range_flag(params, n)}
        arguments.update({f"delta{c}": gain_delta(params, n, c) for c in range(CODES)})
        arguments.update(extra)
        cases.append({"name": name, "params": params, "arguments": arguments,
                      "calibrates": calibrates, "rails": rails or not calibrates})

    for n in (8, 9, 16):
        add(f"n{n}", nominal, n, "lock")
    for band, n in enumerate(SWITCH_N):
        params = varied(nominal, ring_scale=switch_scale(nominal, band, n))
        mask = band_mask(params, n)
        if not (mask >> band) & 3 == 3:
            raise BenchError(f"switch point {band} does not admit both bands (mask {mask:08b})")
        add(f"switch{band}", params, n, "lock")
    for n in (8, 16):
        add(f"n{n}_ss_hot", ss_hot, n, "lock")

    # At ss_cold the fastest low band at VDD/2 is too slow for the upper N, so they take the
    # high range
    for n in range(8, 17):
        add(f"n{n}_ss_cold", ss_cold, n, "lock")
    add("window_phase", nominal, 12, seed=7)

    # Both branches of the range decision, with band 0 of the low range short of the target
    range_clear = varied(nominal, ring_scale=shortfall_scale(nominal, 16, RANGE_CLEAR_SHORTFALL))
    range_set = varied(ss_cold, ring_scale=shortfall_scale(ss_cold, 16, RANGE_SET_SHORTFALL))
    if range_flag(range_clear, 16) != FLAG_CLEAR or range_flag(range_set, 16) != FLAG_SET:
        raise BenchError("the range cases do not fall clearly on their side of the tolerance")
    add("range_clear", range_clear, 16, "lock")
    add("range_set", range_set, 16, "lock")

    # Calibration that can't succeed: no code of either range reaches, every band too fast, gain
    # too small. At ss_cold the ring tunes far enough above its frequency at VDD/2 that the loop
    # must still lock where no code reaches at VDD/2.
    add("cal_slow", varied(nominal, ring_scale=slowest_scale(nominal, 16, SLOW_SHORTFALL)), 16,
        "cal_fail", calibrates=False)
    slow = varied(ss_cold, ring_scale=slowest_scale(ss_cold, 16, SLOW_SHORTFALL))
    fastest = max(range(CODES), key=lambda code: ring_frequency(slow, code))
    if get(slow, f"ring_f_{fastest}_0") < 1.05 * 16 / (get(slow, "ref_period_ns") * 1e-9):
        raise BenchError("cal_slow_lock: the fastest code can't reach the target at the lowest vci")
    add("cal_slow_lock", slow, 16, "cal_fail", calibrates=False, locks=1)
    add("cal_fast", varied(nominal, ring_scale=3.0), 8, "cal_fail", calibrates=False)
    add("cal_gain", varied(nominal, kp_scale=0.05), 12, "cal_fail", calibrates=False)

    second = {"n2": 8, "mask2": band_mask(nominal, 8), "flag2": band_flag(nominal, 8),
              "search2": range_flag(nominal, 8)}
    second.update({f"second{c}": gain_delta(nominal, 8, c) for c in range(CODES)})
    add("ndiv_locked", nominal, 16, **second)
    add("ndiv_midway", nominal, 16, **second)
    add("ndiv_invalid", nominal, 12)
    add("disable", nominal, 12)
    add("lost_relock", nominal, 12)
    add("lost_hold", nominal, 12)
    add("relock_zero", nominal, 12)
    add("slip", nominal, 12)
    add("wide_count", nominal, 12)
    add("ride_through", nominal, 12)
    add("ride_relock", nominal, 12)
    add("ride_hold", nominal, 12)

    # DN stays on once the reference stops, until the monitor opens the loop
    add("ref_stop", nominal, 16, rails=True)
    add("ref_stop_park", nominal, 16, rails=True)
    add("ref_stop_ride", nominal, 16, rails=True)
    add("ref_absent", nominal, 9)
    manual_band = nearest_band(nominal, 12)
    manual_ip, manual_ii = trim_codes(gain_delta(nominal, 12, manual_band), 12)
    add("manual", nominal, 12, band=manual_band, ip=manual_ip, ii=manual_ii)

    # Manual codes in the high range
    manual_code = nearest_band(ss_cold, 16)
    if manual_code < RANGE_HIGH:
        raise BenchError("manual_range: the ss_cold figures keep a low band at N = 16")
    manual_ip, manual_ii = trim_codes(gain_delta(ss_cold, 16, manual_code), 16)
    add("manual_range", ss_cold, 16, "manual", band=manual_code, ip=manual_ip, ii=manual_ii)

    # Manual band written in lock, from one band to the next at a switch point that both reach
    band_params = varied(nominal, ring_scale=switch_scale(nominal, MANUAL_SWITCH, 12))
    manual_ip, manual_ii = trim_codes(gain_delta(band_params, 12, MANUAL_SWITCH), 12)
    add("manual_band", band_params, 12, band=MANUAL_SWITCH, band2=MANUAL_SWITCH + 1, ip=manual_ip,
        ii=manual_ii)

    # Strobe DLL behind the locked PLL, with the stand-in's band delays
    starts = read_start_bands()
    ref_period_ns = get(nominal, "ref_period_ns")

    def dll_arguments(n, scale=1.0):
        min_ns = [scale * delay for delay in DLL_MIN_NS]
        band = dll_band(n, starts[n], min_ns, ref_period_ns)
        if band is not None and DLL_SPAN * min_ns[band] < ref_period_ns / n:
            raise BenchError(f"the stand-in's band {band} can't reach one period at N = {n}")
        arguments = {"dll_start": starts[n], "dll_band": 0 if band is None else band,
                     "dll_error": int(band is None)}
        arguments.update({f"dmin{b}": delay for b, delay in enumerate(min_ns)})
        return arguments

    for n in (8, 12, 16):
        add(f"dll_n{n}", nominal, n, "dll_band", **dll_arguments(n))
    add("dll_band_slow", nominal, 16, "dll_band", **dll_arguments(16, DLL_SLOW_SCALE))
    add("dll_ndiv", nominal, 8, n2=16, dll_band2=dll_arguments(16)["dll_band"],
        dll_start2=starts[16], **dll_arguments(8))
    add("dll_noisy", nominal, 12, seed=11, dll_noise=DLL_NOISE, **dll_arguments(12))
    add("dll_tick_stop", nominal, 16, **dll_arguments(16))
    add("dll_manual", nominal, 12, dll_manual=1, **dll_arguments(12))

    # Cases that must fail calibration really can't pass it
    for case in cases:
        if not case["calibrates"]:
            n = case["arguments"]["n"]
            ratio = min(band_ratios(case["params"], n).values())
            delta = case["arguments"][f"delta{nearest_band(case['params'], n)}"]
            if ratio <= BAND_TOL and delta >= 6:
                raise BenchError(f"case {case['name']} could calibrate")
    return cases


def parse_case(name, text, rails=False):
    """Result of one case from its log: pass, lock time and the cal_error verdict.

    An assertion of the model fails the case, except a control at a rail where the case drives
    it there (rails)."""
    result = None
    lock_us = []
    flagged = None
    checks = []
    notes = []
    dll_lock_us = []
    dll_bands = []
    dll_flagged = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "Time:":
            continue
        if words[0] == "result":
            if len(words) != 3 or words[1] != name or words[2] not in ("pass", "fail") or result:
                raise BenchError(f"case {name}: bad result line {line!r}")
            result = words[2]
        elif words[0] == "lock_us":
            if len(words) != 3 or words[1] != name:
                raise BenchError(f"case {name}: bad lock line {line!r}")
            lock_us.append(float(words[2]))
        elif words[0] == "calfail":
            if len(words) != 3 or words[1] != name or words[2] not in ("flagged", "missed"):
                raise BenchError(f"case {name}: bad calfail line {line!r}")
            flagged = words[2] == "flagged"
        elif words[0] == "dll_lock_us":
            if len(words) != 3 or words[1] != name:
                raise BenchError(f"case {name}: bad DLL lock line {line!r}")
            try:
                dll_lock_us.append(float(words[2]))
            except ValueError:
                raise BenchError(f"case {name}: bad DLL lock line {line!r}") from None
        elif words[0] == "dll_band":
            if (len(words) != 4 or words[1] != name or words[2] not in ("0", "1", "2", "3")
                    or not words[3].isdigit()):
                raise BenchError(f"case {name}: bad DLL band line {line!r}")
            dll_bands.append(int(words[2]))
        elif words[0] == "dll_error":
            if len(words) != 3 or words[1] != name or words[2] not in ("flagged", "missed"):
                raise BenchError(f"case {name}: bad DLL error line {line!r}")
            dll_flagged = words[2] == "flagged"
        elif words[0] == "check":
            checks.append(line)
        elif words[0] == "ERROR:":
            (notes if rails and "outside the rails" in line else checks).append(line)
        elif words[0] not in ("calibration", "dropped", "relock", "held", "dll"):
            raise BenchError(f"case {name}: unparsed line {line!r}")
    if result is None:
        raise BenchError(f"case {name}: no result line")
    if result == "pass" and any(line.startswith("check") for line in checks):
        raise BenchError(f"case {name}: passed with failed checks")
    return {"passed": result == "pass" and not checks, "lock_us": lock_us, "flagged": flagged,
            "checks": checks, "notes": notes, "dll_lock_us": dll_lock_us, "dll_bands": dll_bands,
            "dll_flagged": dll_flagged}


def run_case(image, folder, case):
    name = case["name"]
    work = folder / name
    work.mkdir(exist_ok=True)
    params = work / "params.txt"
    write_params(case["params"], params)
    arguments = [f"+case={name}", f"+params={params}"]
    for key, value in case["arguments"].items():
        arguments.append(f"+{key}={value:.4f}" if isinstance(value, float) else f"+{key}={value}")
    code, out, err = simulate(image, arguments, work)
    (work / "run.log").write_text(out + err)
    if code != 0:
        raise BenchError(f"case {name} exited with {code}: {err.strip()[-400:]}")
    return parse_case(name, out, case["rails"])


def read_misses(path, names):
    """Known misses: a case name and its reason a line, comments start with #.

    A missing file, a line without a reason, a name given twice or a name that is no case fails.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing list of known misses {path}")
    misses = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(maxsplit=1)
        if len(words) != 2:
            raise BenchError(f"known miss without a reason: {line!r}")
        name, reason = words
        if name in misses:
            raise BenchError(f"known miss {name} listed twice")
        if name not in names:
            raise BenchError(f"known miss {name} is no case of the bench")
        misses[name] = reason.strip()
    return misses


def tally(cases, results, misses):
    """Failures outside the list, listed cases that failed and passed, and flagged cal_error."""
    counts = {"failures": 0, "listed_misses": 0, "listed_passes": 0, "cal_fail_cases": 0}
    for case, result in zip(cases, results):
        listed = case["name"] in misses
        if not result["passed"]:
            counts["listed_misses" if listed else "failures"] += 1
        elif listed:
            counts["listed_passes"] += 1
        if result["passed"] and result["flagged"]:
            counts["cal_fail_cases"] += 1
    return counts


def logic_bench():
    folder = run_folder()
    cases = case_list(read_params(NOMINAL), read_params(SS_HOT), read_params(SS_COLD))
    misses = read_misses(MISSES, {case["name"] for case in cases})
    image = folder / "bench.vvp"
    blocks = [MODEL / f"{block}.sv" for block in MODEL_BLOCKS]
    for path in blocks:
        if not path.is_file():
            raise BenchError(f"missing model block {path}")
    say("compiling the bench around the real-number model")
    compile_bench(image, "logic_tb", sorted(RTL.glob("*.sv")) + blocks
                  + [DLL_CORE, BENCH / "logic_tb.sv"])
    say(f"running {len(cases)} cases, {len(misses)} of them listed as known misses")
    workers = min(4, os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda case: run_case(image, folder, case), cases))

    for case, result in zip(cases, results):
        name = case["name"]
        for check in result["checks"]:
            say(check)
        if result["notes"]:
            say(f"{name}: {len(result['notes'])} model notes of a control at a rail, "
                f"first: {result['notes'][0]}")
        if name in misses and result["passed"]:
            say(f"{name}: pass, but listed as a known miss, so take it off the list")
        elif name in misses:
            say(f"{name}: listed miss, {misses[name]}")
        else:
            say(f"{name}: {'pass' if result['passed'] else 'FAIL'}")
    counts = tally(cases, results, misses)
    print(f"cases = {len(cases)}")
    for key in ("failures", "listed_misses", "listed_passes", "cal_fail_cases"):
        print(f"{key} = {counts[key]}")
    shown = (["n8", "n16", "n8_ss_hot", "n16_ss_hot"] + [f"n{n}_ss_cold" for n in range(8, 17)]
             + ["range_clear", "range_set", "cal_slow_lock"])
    for case, result in zip(cases, results):
        if case["name"] in shown and result["lock_us"]:
            print(f"lock_us_{case['name']} = {result['lock_us'][0]:.3f}")

    # Strobe DLL: bands kept, lock times from the PLL's lock, and errors flagged
    print(f"dll_error_cases = {sum(1 for r in results if r['passed'] and r['dll_flagged'])}")
    for case, result in zip(cases, results):
        name = case["name"]
        if name in ("dll_n8", "dll_n12", "dll_n16") and result["dll_bands"]:
            print(f"dll_band_{name} = {result['dll_bands'][0]}")
        if name == "dll_noisy" and result["dll_lock_us"]:
            print(f"dll_quiet_lock_us_{name} = {result['dll_lock_us'][0]:.3f}")
        elif result["dll_lock_us"] and result["dll_lock_us"][0] >= 0:
            print(f"dll_lock_us_{name} = {result['dll_lock_us'][0]:.3f}")
        if name == "dll_ndiv" and len(result["dll_lock_us"]) > 1:
            print(f"dll_relock_us_{name} = {result['dll_lock_us'][1]:.3f}")


def main():
    # The bench prints the reset test's figure too, as both are rows of one bench
    if len(sys.argv) == 1:
        reset_test()
        logic_bench()
    elif sys.argv[1:] == ["reset"]:
        reset_test()
    else:
        raise BenchError("usage: logic.py [reset]")

    # Count the runs, none of them in ngspice
    print(f"icarus_runs = {RUNS['icarus_runs']}")
    print("ngspice_runs = 0")
    print("accepted_points = 0")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        sys.exit(1)
