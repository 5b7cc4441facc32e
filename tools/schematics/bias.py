"""Pump bias and mid-supply reference schematic"""
import sys

from sheet import Sheet, output_path

P = dict(
    n_w=4, n_l=1, f_w=2, f_l=1, cc_w=10,
    p_w=8, p_l=2,               # mirror PMOS
    r_l=9.5,
    half_l=9.75,                # vhalf divider, each half, res_high_po_1p41
    pre_l=6.5,                  # precharge divider halves, res_high_po_1p41
    nsw_w=12, psw_w=60,         # precharge switches
    cdec_w=30, cdec_mf=6,       # vhalf decoupling to vdd
)

s = Sheet("Pump bias and mid-supply reference", "bias")
for i, (kind, name) in enumerate([("ipin", "vdd"), ("ipin", "vss"), ("ipin", "en_bias"), ("ipin", "pre"),
                                  ("opin", "ibias"), ("opin", "vhalf")]):
    s.port(kind, name, -400, -400 + 40 * i)

s.text(-420, -480, "Threshold-referenced current, Vgs(M1) over R1")
s.fet("pfet_01v8_lvt", "M3", 0, -300, "pb", "pb", "vdd", "vdd", P["p_w"], P["p_l"], 1, "lvt for headroom, long L")
s.fet("pfet_01v8_lvt", "M4", 200, -300, "x", "pb", "vdd", "vdd", P["p_w"], P["p_l"], 1, "biases M1 at 10 uA")
s.fet("pfet_01v8_lvt", "M5", 400, -300, "ibias", "pb", "vdd", "vdd", P["p_w"], P["p_l"], 1, "1:1 output, 10 uA")
s.fet("nfet_01v8_lvt", "M2", 0, -100, "pb", "x", "vr", "vss", P["f_w"], P["f_l"], 1, "lvt follower for headroom")
s.fet("nfet_01v8", "M1", 200, -100, "x", "vr", "vss", "vss", P["n_w"], P["n_l"], 1, "wide, Vgs near Vt")
s.res("res_xhigh_po_0p35", "R1", 0, 100, "vr", "vss", "vss", P["r_l"], 1, "Vgs(M1) / 10 uA")
s.mim("C2", 200, 100, "x", "vss", P["cc_w"], P["cc_w"], 1, "loop compensation")

s.text(580, -480, "Start-up and enable")
s.fet("pfet_01v8", "M6", 600, -300, "start", "en_b", "vdd", "vdd", 0.42, 8, 1, "weak pull-up, about 1 uA")
s.fet("nfet_01v8", "M7", 600, -100, "start", "x", "vss", "vss", 1, 0.5, 1, "x near 1.2 V once running")
s.fet("nfet_01v8", "M8", 800, -100, "vdd", "start", "x", "vss", 0.42, 0.5, 1, "lifts x out of the zero state")
s.fet("nfet_01v8", "M9", 800, 100, "start", "en_b", "vss", "vss", 0.42, 0.15, 1, "holds start-up off")
s.fet("pfet_01v8", "M10", 1000, -300, "pb", "en_bias", "vdd", "vdd", 0.42, 0.15, 1, "off: mirror gates to vdd")
s.fet("nfet_01v8", "M11", 1000, -100, "x", "en_b", "vss", "vss", 0.42, 0.15, 1, "off: x to vss")
s.cell("inv_1", "x1", 1000, 100, {"A": "en_bias", "Y": "en_b"}, "unit cell, static")

s.text(1180, -480, "Mid-supply reference")
s.res("res_high_po_1p41", "R2", 1200, -300, "vdd", "vhalf", "vss", P["half_l"], 1, "3 kohm, C2 reset kick gone in a cycle")
s.res("res_high_po_1p41", "R3", 1200, -100, "vhalf", "vss", "vss", P["half_l"], 1, "matches R2")
s.mim("C1", 1400, -200, "vdd", "vhalf", P["cdec_w"], P["cdec_w"], P["cdec_mf"], "11 pF, reset kick under 7 %")

s.text(1580, -480, "Precharge divider, about 1 kohm")
s.fet("pfet_01v8", "M12", 1600, -400, "ptop", "pre_b", "vdd", "vdd", P["psw_w"], 0.3, 1, "L = 0.3 to cut hot leakage")
s.res("res_high_po_1p41", "R4", 1600, -250, "ptop", "vhalf", "vss", P["pre_l"], 1, "2 kohm, 450 uA while pre")
s.res("res_high_po_1p41", "R5", 1600, -100, "vhalf", "pbot", "vss", P["pre_l"], 1, "matches R4")
s.fet("nfet_01v8", "M13", 1600, 50, "pbot", "pre", "vss", "vss", P["nsw_w"], 0.3, 1, "L = 0.3 to cut hot leakage")
s.cell("inv_1", "x2", 1800, -400, {"A": "pre", "Y": "pre_b"}, "unit cell, slow control")

s.write(output_path(sys.argv, "bias"))
