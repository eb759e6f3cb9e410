#!/usr/bin/env python3
"""Types out xschem/drv.sch."""

from schematic import write

p = dict(wr=1.0, wg=0.5, wcn=2.0, lcn=0.25, wcp=1.0, lcp=0.3)
N, P = "nmos", "pmos"
L = 0.13


def nand3(tag, a, b, c, out, wn=0.5, wp=0.3):
    s1, s2 = f"{tag}1", f"{tag}2"
    return [
        (P, f"M{tag}pa", (wp, L), dict(S="vdd", G=a, D=out, B="vdd"), f"NAND3 to {out}"),
        (P, f"M{tag}pb", (wp, L), dict(S="vdd", G=b, D=out, B="vdd"), None),
        (P, f"M{tag}pc", (wp, L), dict(S="vdd", G=c, D=out, B="vdd"), None),
        (N, f"M{tag}na", (wn, L), dict(D=out, G=a, S=s1, B="vss"), None),
        (N, f"M{tag}nb", (wn, L), dict(D=s1, G=b, S=s2, B="vss"), None),
        (N, f"M{tag}nc", (wn, L), dict(D=s2, G=c, S="vss", B="vss"), None),
    ]


def inv(tag, a, out, wn=0.3, wp=0.5):
    return [
        (P, f"M{tag}p", (wp, L), dict(S="vdd", G=a, D=out, B="vdd"), None),
        (N, f"M{tag}n", (wn, L), dict(D=out, G=a, S="vss", B="vss"), None),
    ]


dev = [
    (P, "Mref", (p["wr"], L), dict(S="vref", G="ref_b", D="out", B="vdd"), "1u: 3k at slow near vref"),
    (N, "Mgnd", (p["wg"], L), dict(D="out", G="gnd_on", S="vss", B="vss"), "0.5u: 2k at slow"),
    (N, "Mcmn", (p["wcn"], p["lcn"]), dict(D="out", G="cm_on", S="vcm", B="vss"), "2u/0.25u: 4.8k at slow, 10 nA at fast"),
    (P, "Mcmp", (p["wcp"], p["lcp"]), dict(S="vcm", G="cm_b", D="out", B="vdd"), "faster from vref down to vcm"),
]
dev += nand3("r", "sel_ref", "cm_off", "gnd_off", "ref_b")
dev += nand3("g", "sel_gnd", "ref_b", "cm_off", "gnd_b")
dev += inv("g1", "gnd_b", "gnd_on")
dev += inv("g2", "gnd_on", "gnd_off")
dev += nand3("c", "sel_cm", "ref_b", "gnd_off", "cm_b")
dev += inv("c1", "cm_b", "cm_on")
dev += inv("c2", "cm_on", "cm_off")
dev += [("cpara", "C1", "2f", dict(c0="out", c1="vss"), "wire")]
# relabel devices M1.. in order
out = []
for i, d in enumerate(dev):
    kind, name, prm, pins, text = d
    if name.startswith("M"):
        name = f"M{i + 1}"
    out.append((kind, name, prm, pins, text))
ports = [("in", "sel_ref"), ("in", "sel_cm"), ("in", "sel_gnd"), ("io", "out"), ("io", "vref"), ("io", "vcm"), ("io", "vdd"), ("io", "vss")]
write("drv.py", ports, out, ["Break-before-make. Each switch turns on only once the other two are off."])
