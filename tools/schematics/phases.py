"""Filter switch phases schematic"""
import sys

from schematic import Schematic, output_path

P = dict(wn=1.5, wp=3, wn3=2, kq=4, kga1=2, kga2=4, knand=4, kdrv=8, pdrv=1.0, pgap=0.75, pnand=1.0)
K = {k: int(P[k]) for k in ("kq", "kga1", "kga2", "knand", "kdrv")}

s = Schematic("phases")
s.text("Filter switch phases", -400, -250, 0.5)
s.text("ph_run and ph_sel are sampled on the rising edge of ref, so a freeze takes effect at the next edge.", 0, -160)

# ports in the fixed order
for i, (kind, name) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ref"), ("ipin", "ph_run"),
                                  ("ipin", "ph_sel"), ("opin", "sa"), ("opin", "sb"), ("opin", "ra"),
                                  ("opin", "rb")]):
    s.port(kind, name, -400, i * 40)

# next state, ph_run low loads ph_sel
s.text("Next state", 0, -120)
s.inverter("MRI", 0, 0, "ph_run", "run_b", 1, "minimum, drives two gates", wn=0.42, wp=0.42)
s.mos("nfet_01v8", "MTN", 300, 0, 0.42, 0.15, "d", "ph_run", "qn", "vss", "toggle pass, 20 ns to settle")
s.mos("pfet_01v8", "MTP", 300, 150, 0.42, 0.15, "d", "run_b", "qn", "vdd", "toggle pass")
s.mos("nfet_01v8", "MLN", 600, 0, 0.42, 0.15, "d", "run_b", "ph_sel", "vss", "load pass, 20 ns to settle")
s.mos("pfet_01v8", "MLP", 600, 150, 0.42, 0.15, "d", "ph_run", "ph_sel", "vdd", "load pass")

# TSPC flip-flop on the rising edge of ref, zb = not d
s.text("TSPC flip-flop, q low selects C2A", 0, 330)
wn, wp, wn3 = P["wn"], P["wp"], P["wn3"]
s.mos("pfet_01v8", "MP1", 0, 450, wp, 0.15, "n1", "d", "vdd", "vdd", "input stage, 2x n for mobility")
s.mos("pfet_01v8", "MP2", 0, 600, wp, 0.15, "x", "ref", "n1", "vdd", "input stage clock")
s.mos("nfet_01v8", "MN1", 0, 750, wn, 0.15, "x", "d", "vss", "vss", "input stage")
s.mos("pfet_01v8", "MP3", 300, 450, wp, 0.15, "y", "ref", "vdd", "vdd", "precharge of y")
s.mos("nfet_01v8", "MN2", 300, 600, 2 * wn, 0.15, "y", "x", "n2", "vss", "fast y discharge beats zb")
s.mos("nfet_01v8", "MN3", 300, 750, 2 * wn, 0.15, "n2", "ref", "vss", "vss", "fast y discharge beats zb")
s.mos("pfet_01v8", "MP4", 600, 450, wp, 0.15, "zb", "y", "vdd", "vdd", "output stage pull-up")
s.mos("nfet_01v8", "MN4", 600, 600, wn3, 0.15, "zb", "ref", "n3", "vss", "2/3 of y discharge, limits zb dip")
s.mos("nfet_01v8", "MN5", 600, 750, wn3, 0.15, "n3", "y", "vss", "vss", "2/3 of y discharge, limits zb dip")
s.inverter("MQ", 900, 450, "zb", "q", K["kq"], "static q, drives two NAND pairs")
s.inverter("MQN", 900, 750, "q", "qn", 1, "qn for the toggle")

# non-overlap, each select waits for the other driver input through two inverters
s.text("Non-overlap", 0, 930)
knand, pn = K["knand"], P["pnand"]
for row, (out, a, b, note) in enumerate([("sa_n", "zb", "sb_late_n", "sa = q low and sb low"),
                                          ("rb_n", "zb", "sb_late_n", "twin of sa_n"),
                                          ("sb_n", "q", "sa_late_n", "sb = q high and sa low"),
                                          ("ra_n", "q", "sa_late_n", "twin of sb_n")]):
    x, y = 300 * row, 1050
    tag = out[:2].upper()
    s.mos("pfet_01v8", f"MN{tag}PA", x, y, pn * knand, 0.15, out, a, "vdd", "vdd", note, nf=knand)
    s.mos("pfet_01v8", f"MN{tag}PB", x, y + 150, pn * knand, 0.15, out, b, "vdd", "vdd", "parallel pull-up", nf=knand)
    s.mos("nfet_01v8", f"MN{tag}NA", x, y + 300, 0.65 * knand, 0.15, out, a, f"{out}_m", "vss",
          "series pair, early input on top", nf=knand)
    s.mos("nfet_01v8", f"MN{tag}NB", x, y + 450, 0.65 * knand, 0.15, f"{out}_m", b, "vss", "vss",
          "series pair", nf=knand)

s.text("Gap delay", 0, 1680)
pg = P["pgap"]
s.inverter("MGA1", 0, 1800, "sa_n", "sa_late", K["kga1"], "sets the 150 ps gap, p trimmed", wp=pg)
s.inverter("MGA2", 300, 1800, "sa_late", "sa_late_n", K["kga2"], "sets the 150 ps gap, p trimmed", wp=pg)
s.inverter("MGB1", 600, 1800, "sb_n", "sb_late", K["kga1"], "sets the 150 ps gap, p trimmed", wp=pg)
s.inverter("MGB2", 900, 1800, "sb_late", "sb_late_n", K["kga2"], "sets the 150 ps gap, p trimmed", wp=pg)

# output drivers
s.text("Drivers", 0, 2080)
kd, pd = K["kdrv"], P["pdrv"]
s.inverter("MDSA", 0, 2200, "sa_n", "sa", kd, "about 30 fF of switch gates", wp=pd)
s.inverter("MDRB", 300, 2200, "rb_n", "rb", kd, "same load as sa", wp=pd)
s.inverter("MDSB", 600, 2200, "sb_n", "sb", kd, "about 30 fF of switch gates", wp=pd)
s.inverter("MDRA", 900, 2200, "ra_n", "ra", kd, "same load as sb", wp=pd)

s.write(output_path(sys.argv, "phases"))
