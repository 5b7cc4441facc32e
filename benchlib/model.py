"""Real-number model runs"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from benchlib import measure, slots
from benchlib.bench import ROOT, BenchError, speaker
from benchlib.blocks import ground_capacitance, held_transfer, vcp_node, vhalf_transfer
from benchlib.design import N_LOCK, T_NS
from benchlib.front import PULSE, front_timing, overlap_charge, pulse_limit
from benchlib.loop_math import agreement_pct, range_of

MODEL_SOURCES = [ROOT / "model" / f"{name}.sv" for name in
                 ("params", "pfd", "cp", "srlf", "phases", "ring", "pva", "divider", "pll_core",
                  "host_bus", "pll_model")]
RTL_TOP = ROOT / "rtl" / "pll_ctrl.sv"
TICK_NS = 0.02
RING_FLOOR_HZ = 1e6

say = speaker("model")


# Parameter file
def write_params(path, values):
    lines = []
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.9e}")
    path.write_text("\n".join(lines) + "\n")


def model_params(corner, table, timing, pumps, caps, charges, delays, vhalf, pre_tau=None,
                 rise=None):
    """Every parameter of the model; the fixed overlap charge is given per code."""
    values = {"vdd": corner.vdd, "ref_period_ns": T_NS, "tick_ns": TICK_NS,
              "ring_points": len(table["grid"]), "ring_floor_hz": RING_FLOOR_HZ,
              "vhalf_supply_dc": vhalf["drop_dc"], "vhalf_supply_tau_ns": vhalf["tau_ns"]}
    for k, vci in enumerate(table["grid"]):
        values[f"ring_vci_{k}"] = vci
    for high, gains in table["kp"].items():
        name = "high_" if high else ""
        for k, (kp, kp2) in enumerate(zip(gains, table["kp2"][high])):
            values[f"ring_kp_{name}{k}"] = kp
            values[f"ring_kp2_{name}{k}"] = kp2
    for band, frequencies in table["f"].items():
        if band in table["supply"]:
            values[f"ring_supply_{band}"] = table["supply"][band]
        for k, frequency in enumerate(frequencies):
            values[f"ring_f_{band}_{k}"] = frequency

    # Supply sensitivity over vci, where the bench measured it, in place of the one at VDD/2
    for band, sensitivities in table.get("supply_vci", {}).items():
        if len(sensitivities) != len(table["grid"]):
            raise BenchError(f"band code {band} has {len(sensitivities)} supply points")
        for k, sensitivity in enumerate(sensitivities):
            values[f"ring_supply_{band}_{k}"] = sensitivity
    for key in ("pfd_delay_ns", "pfd_reset_ns", "pfd_width_offset_ns", "pfd_wide_ns",
                "pfd_limit_ns", "phases_select_off_ns", "phases_select_on_ns", "phases_reset_off_ns",
                "phases_reset_on_ns", "cp_delay_ns"):
        values[key] = timing[key]

    # The model adds the mismatch over its own overlap, so the fixed charge leaves it out
    ip, ii = charges["codes"]
    mismatch = pumps["up_dn_mismatch_pct"] / 100
    charge_p = charges["cp"] + mismatch * ip * pumps["i_p_per_code"] * PULSE
    values.update({
        "cp_ip_per_code": pumps["i_p_per_code"],
        "cp_ii_per_code": pumps["i_i_per_code"],
        "cp_mismatch_p": mismatch,
        "cp_charge_ci_per_code": charges["ci"] / ii,
        "cp_charge_cp_per_code": charge_p / ip,
        "c1": caps["c1"],
        "c2": caps["c2"],
        "c_vcp": caps["vcp_parasitic"],
        "pva_delay_ns": delays["pva"],
        "divider_delay_ns": delays["divider"],
    })
    if pre_tau is not None:
        values["pre_tau_ns"] = pre_tau

    # Pump current after the bias enable, where it was measured
    if rise is not None:
        values["cp_rise_step_ns"] = rise["step_ns"]
        values["cp_rise_points"] = len(rise["dn"])
        for side in ("dn", "up"):
            if len(rise[side]) != len(rise["dn"]):
                raise BenchError(f"pump rise: {len(rise[side])} {side} points, "
                                 f"{len(rise['dn'])} dn points")
            for k, share in enumerate(rise[side]):
                values[f"cp_rise_{side}_{k}"] = share

    # The controls' capacitance to ground, from the held deck, where it was measured
    if "vcp_ground" in caps or "vci_ground" in caps:
        values["c_vcp_ground"] = caps["vcp_ground"]
        values["c_vci_ground"] = caps["vci_ground"]
    return values


# Model simulation
def compile_model(work, preset, sources=None, top="pll_model"):
    """Compile the model, around the logic unless preset."""
    if sources is None:
        if not preset and not RTL_TOP.is_file():
            raise BenchError(f"missing source {RTL_TOP}")
        logic = [] if preset else sorted(RTL_TOP.parent.glob("*.sv"))
        sources = logic + MODEL_SOURCES
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp is not installed")
    image = work / f"{top}{'_preset' if preset else ''}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources)]
    if top == "pll_model":
        command[2:2] = ["-P", f"pll_model.PRESET={int(preset)}"]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / f"{image.stem}_compile.log").write_text(output)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed: {output.strip()[:2000]}")
    return image


def run_model(work, image, name, params, plusargs, parse=True):
    """Run one model simulation and return its parsed trace, or its output."""
    work = Path(work).resolve()
    trace = work / f"{name}.trace"
    trace.unlink(missing_ok=True)
    arguments = [f"+params={Path(params).resolve()}", f"+trace={trace}"]
    arguments += [f"+{key}={value}" for key, value in plusargs.items()]
    with slots.slot():
        result = subprocess.run(["vvp", "-n", str(Path(image).resolve()), *arguments],
                                capture_output=True, text=True, cwd=work)
    output = result.stdout + result.stderr
    (work / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited {result.returncode}: {output.strip()[-1500:]}")
    for marker in ("ERROR", "FATAL", "Assertion", "error:"):
        if marker in output:
            raise BenchError(f"{name}: the model reported '{marker}', see {work / name}.log")
    return parse_trace(trace) if parse else output


TRACE_FIELDS = {"ref": 1, "fb": 1, "out": 1, "compare": 1, "enable": 1, "lock": 1, "unlock": 1,
                "timeout": 1, "fb_period": 1, "trim": 5, "gains": 2, "step": 2, "state": 2,
                "ripple": 3, "refloss": 3, "relock": 1, "supply": 2, "oe_fall": 1, "recal": 1,
                "ride": 1, "heat": 2, "gain_step": 3, "done": 0}


def parse_trace(path):
    """Read a model trace; an unknown, short or unparsed line, or no end, fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read model trace {path}: {error}") from None
    trace = {key: [] for key in TRACE_FIELDS}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] not in TRACE_FIELDS or len(words) != TRACE_FIELDS[words[0]] + 1:
            raise BenchError(f"{path}:{number}: garbled line '{line}'")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"{path}:{number}: garbled line '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: non-finite value")
        trace[words[0]].append(values)
    if not lines or trace["done"] != [[]] or lines[-1].strip() != "done":
        raise BenchError(f"{path}: the model run did not finish")
    for key in ("ref", "fb", "out"):
        trace[key] = np.array([value[0] for value in trace[key]])
    return trace


def gain_step_times(traces):
    """The earliest calibration of the runs: its gain steps' starts after the bias enable, and
    the code's change ahead of the first, in ns. Both steps must follow one code change."""
    earliest = None
    for trace in traces:
        steps = {side: [step for step in trace["gain_step"] if step[0] == side] for side in (0, 1)}
        if not steps[0] or len(steps[0]) != len(steps[1]):
            raise BenchError(f"a run traced {len(steps[0])} cal_dn and {len(steps[1])} cal_up steps")
        first = min(steps[0], key=lambda step: step[1])
        if earliest is None or first[1] < earliest[0][1]:
            earliest = (first, min(steps[1], key=lambda step: step[1]))
    if earliest is None:
        raise BenchError("no run traced a gain step")
    (_, dn, dn_code), (_, up, up_code) = earliest
    if not 0 < dn_code <= dn < up or abs((up - up_code) - (dn - dn_code)) > 1e-3:
        raise BenchError(f"gain steps at {dn:.3f} and {up:.3f} ns after the enable do not follow "
                         f"one code change ({dn_code:.3f} and {up_code:.3f} ns before them)")
    return {"dn_ns": dn, "up_ns": up, "code_ns": dn_code}


def errors_ns(trace, start):
    """Error of fb at each traced ref edge from start on, in ns, positive when fb is late."""
    ref = trace["ref"][trace["ref"] >= start - 1e-6]
    if ref.size == 0 or trace["fb"].size == 0:
        raise BenchError("the model trace has no ref or fb edges to compare")
    return measure.phase_errors(ref, trace["fb"], T_NS / 2)


# Agreement with the transistor settling run
def lock_parameters(corner, ring, caps, pumps, codes):
    """Model parameters for the lock bench's preset run, from its own figures at N = 16.

    The ring is the line through the lock point that the behavioural oscillator of
    the settling run also uses; the detector, pumps and phases are measured here.
    """
    timing = front_timing(corner, codes, ring["vci"], codes["ip"] * pumps["i_p_per_code"])
    timing["pfd_limit_ns"] = pulse_limit(corner)
    charges = overlap_charge(corner, codes, ring["vci"])
    caps = dict(caps)
    caps["c2"], caps["vcp_parasitic"] = vcp_node(corner, ring["band"], ring["vci"])
    held = held_transfer(corner, ring["band"], ring["vci"], codes)
    caps.update(ground_capacitance(held, caps))
    span = 0.1
    grid = [ring["vci"] - span, ring["vci"] + span]
    frequencies = [ring["f_hz"] + ring["k_i"] * span, ring["f_hz"] - ring["k_i"] * span]
    high = range_of(ring["band"])
    table = {"grid": grid, "f": {ring["band"]: frequencies},
             "supply": {ring["band"]: ring["supply_sensitivity"]},
             "kp": {high: [ring["k_p"] / f for f in frequencies]}, "kp2": {high: [0.0, 0.0]}}

    # The preset run aims its first compare at the model's own fb, so output delays drop out
    values = model_params(corner, table, timing, pumps, caps, charges, {"pva": 0.0, "divider": 0.0},
                          vhalf_transfer(corner))
    params = corner.work / "model_params_lock.txt"
    write_params(params, values)
    say("lock run parameters: " + ", ".join(f"{key} {value:.4f}" for key, value in timing.items()))
    return params


def lock_agreement(corner, params, ring, codes, transistor_errors):
    """Model errors after the same phase step from the same codes and vci, and their gap."""
    image = compile_model(corner.work, preset=True)
    transistor = np.asarray(transistor_errors, dtype=float) * 1e9
    plusargs = {"n": N_LOCK, "cycles": transistor.size, "band": ring["band"],
                "ip": codes["ip"], "ii": codes["ii"], "vci": f"{ring['vci']:.6f}",
                "error_ns": f"{transistor[0]:.6f}"}
    trace = run_model(corner.work, image, "model_step", params, plusargs)
    if len(trace["compare"]) != 1:
        raise BenchError("the preset model run gave no first compare")
    errors = errors_ns(trace, trace["compare"][0][0])
    return errors, agreement_pct(errors, transistor)


# Supply sine in the preset loop
SUPPLY_TOP = """// Preset loop with a supply sine from the first compare

`timescale 1ns/1fs

module supply_preset;
  pll_model #(.PRESET(1)) model ();

  real ripple_mv, ripple_mhz, ramp_ns, start, since;
  bit rippled = 0;

  // Start the clkout trace, and the sine where one is asked for, at the first compare
  initial begin
    if (!$value$plusargs("ripple_mv=%f", ripple_mv)) $fatal(1, "plusarg +ripple_mv missing");
    if (!$value$plusargs("ripple_mhz=%f", ripple_mhz)) $fatal(1, "plusarg +ripple_mhz missing");
    if (!$value$plusargs("ramp_ns=%f", ramp_ns) || ramp_ns <= 0.0)
      $fatal(1, "plusarg +ramp_ns missing or not positive");
    wait (model.trace == 1);
    #(model.ref_next + 2.0 * model.period_ns - $realtime);
    model.tie_window = 1;
    start = $realtime;
    rippled = ripple_mv != 0.0;
  end

  // Raise the sine's amplitude over ramp_ns, so the loop is not kicked by its onset
  always begin
    wait (rippled);
    #(model.tick_ns);
    since = $realtime - start;
    model.vdd_now = model.vdd + 0.5e-3 * ripple_mv * (since < ramp_ns ? since / ramp_ns : 1.0)
                    * $sin(2.0 * 3.141592653589793 * ripple_mhz * 1e-3 * since);
  end
endmodule
"""


def ramped_sine(since_ns, ripple_mv, ripple_mhz, ramp_ns):
    """The supply's move, in V, since_ns after the sine starts, as the preset top applies it."""
    since_ns = np.asarray(since_ns, dtype=float)
    envelope = np.clip(since_ns / ramp_ns, 0.0, 1.0)
    return 0.5e-3 * ripple_mv * envelope * np.sin(2 * np.pi * ripple_mhz * 1e-3 * since_ns)


def supply_model(corner, params, ring, codes, start_error_ns, cycles, window, ripple):
    """Model TIE under the supply sine from the same codes, vci and first error as the
    transistor runs, from the clkout edges of a run with the sine less those of one without.

    window gives the first and last reference cycle after the first compare that are read;
    ripple gives the sine's mv (peak-to-peak), mhz and ramp_ns.
    """
    source = corner.work / "supply_preset.sv"
    source.write_text(SUPPLY_TOP)
    image = compile_model(corner.work, False, MODEL_SOURCES + [source], top="supply_preset")
    plusargs = {"n": N_LOCK, "cycles": cycles, "band": ring["band"], "ip": codes["ip"],
                "ii": codes["ii"], "vci": f"{ring['vci']:.6f}", "error_ns": f"{start_error_ns:.6f}",
                "ripple_mhz": ripple["mhz"], "ramp_ns": ripple["ramp_ns"]}
    runs = {name: run_model(corner.work, image, f"model_supply_{name}", params,
                            {**plusargs, "ripple_mv": level})
            for name, level in (("sine", ripple["mv"]), ("still", 0.0))}
    compares = [run["compare"] for run in runs.values()]
    if any(len(compare) != 1 for compare in compares) or abs(compares[0][0][0] - compares[1][0][0]) > 1e-6:
        raise BenchError("the preset model runs with and without the sine part before the first compare")
    first = compares[0][0][0]
    return difference_tie_ps(runs["sine"]["out"], runs["still"]["out"], first + window[0] * T_NS,
                             first + window[1] * T_NS, T_NS / N_LOCK)


def edge_shifts(edges, still, start, stop, period):
    """Shift of each edge of a run from the same edge of a run without the disturbance, over
    the still run's edges from start to stop; times in one unit.

    Every still edge in the window must have its own partner within a quarter period, and
    the partners must follow each other with no edge between them.
    """
    edges = np.asarray(edges, dtype=float)
    still = np.asarray(still, dtype=float)
    if edges.ndim != 1 or still.ndim != 1 or not (np.all(np.isfinite(edges))
                                                   and np.all(np.isfinite(still))):
        raise BenchError("edge shifts: the edges are not lists of times")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(still) <= 0):
        raise BenchError("edge shifts: the edges do not rise in time")
    inside = still[(still >= start) & (still <= stop)]
    if inside.size < 20 or edges.size == 0:
        raise BenchError(f"edge shifts: only {inside.size} edges from {start:.3f} to {stop:.3f}")
    nearest = np.clip(np.searchsorted(edges, inside), 1, edges.size - 1)
    nearest -= (inside - edges[nearest - 1] < edges[nearest] - inside).astype(int)
    shifts = edges[nearest] - inside
    if np.abs(shifts).max() > period / 4 or np.any(np.diff(nearest) != 1):
        raise BenchError(f"edge shifts: an edge moved by {np.abs(shifts).max():.4g} against a "
                         f"period of {period:.4g}, or an edge is missing or extra")
    return shifts


def difference_tie_ps(edges_ns, still_ns, start_ns, stop_ns, period_ns):
    """Peak-to-peak TIE, in ps, of the edge shifts that a disturbance adds over a window."""
    shifts = edge_shifts(edges_ns, still_ns, start_ns, stop_ns, period_ns)
    return float(shifts.max() - shifts.min()) * 1e3


def supply_agreement_pct(model_ps, transistor_ps):
    """Gap of the model's supply TIE from the transistors', in percent of the transistors'."""
    values = (model_ps, transistor_ps)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BenchError(f"supply agreement: TIE of {model_ps} ps (model), {transistor_ps} ps "
                         f"(transistors)")
    if transistor_ps <= 0 or model_ps < 0:
        raise BenchError(f"supply agreement: TIE of {model_ps} ps (model), {transistor_ps} ps "
                         f"(transistors)")
    return 100 * abs(model_ps - transistor_ps) / transistor_ps
