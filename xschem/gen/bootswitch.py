#!/usr/bin/env python3
"""Types out xschem/bootswitch.sch."""

from schematic import write

p = dict(win=4.5, wtop=1.5, lsw=0.13, cb=9.0)
N, P = "nmos", "pmos"
dev = [
    (N, "M1", (p["win"], p["lsw"]), dict(D="vin", G="gate", S="mid", B="vss"),
     "4.5u: carries most of the width, its charge goes to vin and mid"),
    (N, "M2", (p["wtop"], p["lsw"]), dict(D="mid", G="gate", S="top", B="vss"),
     "1.5u: its channel charge lands on top; 3u gave HD3 -72 dBc at fast"),
    (N, "M3", (0.3, 1.0), dict(D="mid", G="hold", S="vcm", B="vss"), "1u long: lower Vth near vcm"),
    ("cmim", "C1", (p["cb"], p["cb"]), dict(c0="boost", c1="base"), "9x9 um, about 120 fF"),
    (P, "M4", (1.0, 0.13), dict(S="vdd", G="gate", D="boost", B="boost"), "recharges C1 in hold"),
    (N, "M5", (1.0, 0.13), dict(D="base", G="smpb", S="vss", B="vss"), None),
    (P, "M6", (1.0, 0.13), dict(S="boost", G="turn", D="gate", B="boost"), "C1 onto gate in track"),
    (P, "M7", (0.15, 0.5), dict(S="boost", G="gate", D="turn", B="boost"), "weak, parks M6 off in hold"),
    (N, "M8", (0.5, 0.13), dict(D="turn", G="smp", S="base", B="vss"), None),
    (N, "M9", (1.0, 0.13), dict(D="vin", G="gate", S="base", B="vss"), "C1 bottom to vin"),
    (N, "M10", (0.5, 0.13), dict(D="gate", G="vdd", S="clamp", B="vss"), "keeps M11 below vdd"),
    (N, "M11", (0.5, 0.13), dict(D="clamp", G="smpb", S="vss", B="vss"), None),
    (N, "M12", (0.5, 0.13), dict(D="smpb", G="smp", S="vss", B="vss"), None),
    (P, "M13", (1.0, 0.13), dict(S="vdd", G="smp", D="smpb", B="vdd"), None),
    (N, "M14", (0.5, 0.13), dict(D="vin", G="gate", S="grp", B="vss"),
     "0.5u: group of 18 units (0.17 pF) settles before top at slow, little gate load"),
    ("cpara", "C2", "2f", dict(c0="gate", c1="vss"), "wire"),
    ("cpara", "C3", "2f", dict(c0="top", c1="vss"), "wire"),
    ("cpara", "C4", "1f", dict(c0="mid", c1="vss"), "wire"),
]
ports = [("in", "vin"), ("io", "top"), ("io", "grp"), ("in", "smp"), ("in", "hold"), ("in", "vcm"), ("io", "vdd"), ("io", "vss")]
write("bootswitch.py", ports, dev)
