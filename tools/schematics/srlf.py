"""Sample-reset loop filter schematic"""
import sys

from schematic import Schematic, output_path

P = dict(wsn=16, wsp=24, wrn=8, wrp=8, wpn=40, wpp=40, wqn=1, wqp=1, pdrv=0.75)
NL, PL = 0.15, 0.35

s = Schematic("srlf")
s.text("Sample-reset loop filter", -400, -250, 0.5)
s.text("Every switch is lvt, because nfet_01v8 and pfet_01v8 are both off at mid-supply at ss, -40 C, 1.71 V.", 0, -160)

# ports in the fixed order
for i, (kind, name) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "vci"), ("iopin", "vcp"),
                                  ("iopin", "vhalf"), ("ipin", "pre"), ("ipin", "sa"), ("ipin", "sb"),
                                  ("ipin", "ra"), ("ipin", "rb")]):
    s.port(kind, name, -400, i * 40)

# filter capacitors, all referred to vdd
s.text("Loop filter capacitors", 0, -120)
s.cap("C1", 0, 0, 30, 30, 22, "vci", "vdd", "22 x 1.82 pF = 40 pF integral cap")
s.cap("C2A", 300, 0, 19.85, 19.85, 1, "c2a", "vdd", "0.80 pF proportional hold cap")
s.cap("C2B", 600, 0, 19.85, 19.85, 1, "c2b", "vdd", "0.80 pF, same as C2A")

# precharge switch
s.text("Precharge switch", 0, 180)
s.mos("nfet_01v8_lvt", "MPN", 0, 300, P["wpn"], NL, "vci", "pre_on", "vhalf", "vss",
      "C1 within 1 mV in 0.3 us at ss_cold", nf=4)
s.mos("pfet_01v8_lvt", "MPP", 300, 300, P["wpp"], PL, "vci", "pre_off", "vhalf", "vdd",
      "shares the precharge current", nf=4)
s.inverter("MIP1", 600, 300, "pre", "pre_off", 2, "pre complement, 0.3 us allowed")
s.inverter("MIP2", 900, 300, "pre_off", "pre_on", 2, "pre true, 0.3 us allowed")

# select, reset and precharge switches, NMOS gate straight from the port
for cap, y0, tag in (("A", 600, "a"), ("B", 1300, "b")):
    same = "" if cap == "A" else "same as C2A: "
    s.text(f"C2{cap} switches", 0, y0 - 120)
    s.mos("nfet_01v8_lvt", f"MS{cap}N", 0, y0, P["wsn"], NL, "vcp", f"s{tag}", f"c2{tag}", "vss",
          same + "40 uA drop near 10 mV at tt", nf=4)
    s.mos("pfet_01v8_lvt", f"MS{cap}P", 300, y0, P["wsp"], PL, "vcp", f"s{tag}_b", f"c2{tag}", "vdd",
          same + "1.5x n width, trims injection", nf=4)
    s.mos("nfet_01v8_lvt", f"MR{cap}N", 0, y0 + 200, P["wrn"], NL, "vhalf", f"r{tag}", f"c2{tag}", "vss",
          same + "C2 within 1 mV in 10 ns at ss_cold", nf=2)
    s.mos("pfet_01v8_lvt", f"MR{cap}P", 300, y0 + 200, P["wrp"], PL, "vhalf", f"r{tag}_b", f"c2{tag}", "vdd",
          same + "n width, opposes n injection", nf=2)
    s.mos("nfet_01v8_lvt", f"MQ{cap}N", 0, y0 + 400, P["wqn"], NL, "vhalf", "pre_on", f"c2{tag}", "vss",
          same + "precharge only, 0.3 us allowed")
    s.mos("pfet_01v8_lvt", f"MQ{cap}P", 300, y0 + 400, P["wqp"], PL, "vhalf", "pre_off", f"c2{tag}", "vdd",
          same + "precharge only")
    s.inverter(f"MS{cap}I", 600, y0, f"s{tag}", f"s{tag}_b", 8, "select complement, p trimmed for injection",
               wp=P["pdrv"])
    s.inverter(f"MR{cap}I", 900, y0, f"r{tag}", f"r{tag}_b", 4, "reset complement, p trimmed for injection",
               wp=P["pdrv"])

s.write(output_path(sys.argv, "srlf"))
