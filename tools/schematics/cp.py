"""Charge pump schematic"""
import sys

from sheet import Sheet, output_path

P = dict(n_w=2, n_l=4, p_w=4, p_l=4, nsw=0.5, psw=1.0, out_n=2, out_p=4,
         gate_n=0.65, gate_p=1.0, pass_n=0.42, pass_p=0.42, inv_n=0.65, inv_p=1.0,
         amp_in=20, amp_load=2, amp_tail=8, hold=16)

s = Sheet("Charge pumps", "cp")
ports = [("ipin", "vdd"), ("ipin", "vss"), ("ipin", "ibias"), ("ipin", "up"), ("ipin", "dn"),
         ("ipin", "cal_up"), ("ipin", "cal_dn")]
ports += [("ipin", "ip%d" % k) for k in range(6, -1, -1)]
ports += [("ipin", "ii%d" % k) for k in range(5, -1, -1)]
ports += [("opin", "vci"), ("opin", "vcp")]
for i, (kind, name) in enumerate(ports):
    s.port(kind, name, -600, -800 + 40 * i)
number = 1


def fet(kind, x, y, d, g, src, w, l, mult, note, nf=1):
    global number
    bulk = "vdd" if kind.startswith("p") else "vss"
    s.fet(kind, "M%d" % number, x, y, d, g, src, bulk, w, l, mult, note, nf)
    number += 1


def inverter(x, y, a, out, wn, wp, note):
    fet("pfet_01v8", x, y, out, a, "vdd", wp, 0.15, 1, note)
    fet("nfet_01v8", x, y + 100, out, a, "vss", wn, 0.15, 1, note)


def nor(x, y, a, b, out):
    fet("pfet_01v8", x, y, "%s_mid" % out, a, "vdd", P["gate_p"], 0.15, 1, "series pair, nor2_1 size")
    fet("pfet_01v8", x, y + 100, out, b, "%s_mid" % out, P["gate_p"], 0.15, 1, "series pair, nor2_1 size")
    fet("nfet_01v8", x + 200, y + 100, out, a, "vss", P["gate_n"], 0.15, 1, "nor2_1 size")
    fet("nfet_01v8", x + 400, y + 100, out, b, "vss", P["gate_n"], 0.15, 1, "nor2_1 size")


def passgate(x, y, a, out):
    fet("nfet_01v8", x, y, out, "vdd", a, P["pass_n"], 0.15, 1, "minimum, matches the inverter")
    fet("pfet_01v8", x + 200, y, out, "vss", a, P["pass_p"], 0.15, 1, "minimum, matches the inverter")


# unit current mirrors
s.text(-420, -880, "Unit mirrors, 1 uA a unit")
fet("nfet_01v8", -400, -600, "ibias", "ibias", "vss", P["n_w"], P["n_l"], 10, "10 units take ibias")
fet("nfet_01v8", -200, -600, "pbias", "ibias", "vss", P["n_w"], P["n_l"], 10, "10 units feed the PMOS diode")
fet("pfet_01v8_lvt", -200, -800, "pbias", "pbias", "vdd", P["p_w"], P["p_l"], 10, "lvt for headroom at 0.45 V")
s.mim("C1", -400, -400, "ibias", "vss", 3, 3, 1, "wire, 100 um")
s.mim("C2", -200, -400, "pbias", "vss", 3, 3, 1, "wire, 100 um")

pumps = [("p", "ip", 7, "vcp", "cal_up", "cal_dn", P["out_n"], P["out_p"]),
         ("i", "ii", 6, "vci", "vss", "vss", P["out_n"] / 2, P["out_p"] / 2)]
y0 = -200
capacitor = 3
for pump, code, bits, out, cal_up, cal_dn, out_n, out_p in pumps:
    # binary legs
    s.text(0, y0 - 80, "%s pump legs" % ("Proportional" if pump == "p" else "Integral"))
    for k in range(bits - 1, -1, -1):
        x = 200 * (bits - 1 - k)
        units = 2 ** k
        bit = "%s%d" % (code, k)
        fet("pfet_01v8_lvt", x, y0, "src%s%d" % (pump, k), "pbias", "vdd", P["p_w"], P["p_l"], units,
            "%d units, L = 4 for ro" % units)
        fet("pfet_01v8", x, y0 + 100, "src_%s" % pump, "%s_b" % bit, "src%s%d" % (pump, k), P["psw"], 0.5, units,
            "code switch, L = 0.5 against hot leakage")
        fet("nfet_01v8", x, y0 + 200, "sink_%s" % pump, bit, "sink%s%d" % (pump, k), P["nsw"], 0.5, units,
            "code switch, L = 0.5 against hot leakage")
        fet("nfet_01v8", x, y0 + 300, "sink%s%d" % (pump, k), "ibias", "vss", P["n_w"], P["n_l"], units,
            "%d units" % units)
        inverter(x, y0 + 420, bit, "%s_b" % bit, 0.42, 0.42, "static, small")
    s.mim("C%d" % capacitor, 1500, y0 + 100, "src_%s" % pump, "vss", 2.1, 2.1, 1, "wire, 20 um")
    s.mim("C%d" % (capacitor + 1), 1500, y0 + 200, "sink_%s" % pump, "vss", 2.1, 2.1, 1, "wire, 20 um")

    # steering to the output, dumps to the held node
    x = 1700
    hold = "hold_%s" % pump
    s.text(x, y0 - 80, "Steering to %s" % out)
    fet("pfet_01v8", x, y0, out, "dn%s_n" % pump, "src_%s" % pump, out_p, 0.15, 1, "Lmin, fast edges")
    fet("pfet_01v8", x + 200, y0, hold, "dn%s_p" % pump, "src_%s" % pump, out_p, 0.15, 1, "same as the output switch")
    fet("pfet_01v8", x + 400, y0, out, "dn%s_p" % pump, out, out_p / 2, 0.15, 1, "half-size dummy")
    fet("nfet_01v8", x, y0 + 200, out, "up%s_p" % pump, "sink_%s" % pump, out_n, 0.15, 1, "Lmin, fast edges")
    fet("nfet_01v8", x + 200, y0 + 200, hold, "up%s_n" % pump, "sink_%s" % pump, out_n, 0.15, 1, "same as the output switch")
    fet("nfet_01v8", x + 400, y0 + 200, out, "up%s_n" % pump, out, out_n / 2, 0.15, 1, "half-size dummy")

    # gating, one nor then an inverter or a pass gate of equal delay
    s.text(x + 700, y0 - 80, "Gating")
    nor(x + 700, y0, "up", cal_up, "up%s_b" % pump)
    inverter(x + 1400, y0, "up%s_b" % pump, "up%s_p" % pump, P["inv_n"], P["inv_p"], "drives the NMOS switch")
    passgate(x + 1600, y0, "up%s_b" % pump, "up%s_n" % pump)
    nor(x + 700, y0 + 300, "dn", cal_dn, "dn%s_b" % pump)
    inverter(x + 1400, y0 + 300, "dn%s_b" % pump, "dn%s_p" % pump, P["inv_n"], P["inv_p"], "drives the PMOS dump")
    passgate(x + 1600, y0 + 300, "dn%s_b" % pump, "dn%s_n" % pump)

    # follower that holds the dump node at the output
    s.text(x + 2200, y0 - 80, "Dump follower")
    fet("nfet_01v8", x + 2200, y0 + 300, "tail_%s" % pump, "ibias", "vss", P["n_w"], P["n_l"], P["amp_tail"],
        "unit mirror, covers leg mismatch")
    fet("nfet_01v8_lvt", x + 2200, y0 + 150, "fold_%s" % pump, out, "tail_%s" % pump, P["amp_in"], 2, 1,
        "wide lvt, weak inversion near 0.45 V")
    fet("nfet_01v8_lvt", x + 2400, y0 + 150, hold, hold, "tail_%s" % pump, P["amp_in"], 2, 1, "matches the input")
    fet("pfet_01v8_lvt", x + 2200, y0, "fold_%s" % pump, "fold_%s" % pump, "vdd", P["amp_load"], 2, 1,
        "L = 2 keeps the offset small")
    fet("pfet_01v8_lvt", x + 2400, y0, hold, "fold_%s" % pump, "vdd", P["amp_load"], 2, 1, "mirror of the load")
    s.mim("C%d" % (capacitor + 2), x + 2600, y0 + 100, hold, "vss", P["hold"], P["hold"], 1,
          "holds the dump through short pulses")
    capacitor += 3
    y0 += 700

s.write(output_path(sys.argv, "cp"))
