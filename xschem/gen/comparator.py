#!/usr/bin/env python3
"""Types out xschem/comparator.sch from its device table and comparator_sizes.json."""

import json
from pathlib import Path

sizes = json.loads((Path(__file__).parent / "comparator_sizes.json").read_text())

# name, type, x, y, D, G, S, B, note
devices = [
    ("M1", "n", 200, -400, "dp", "inp", "tail", "vss"),
    ("M2", "n", 500, -400, "dn", "inn", "tail", "vss"),
    ("M0", "n", 350, -250, "tail", "clk", "vss", "vss"),
    ("M3", "p", 200, -600, "vdd", "clk", "dp", "vdd"),
    ("M4", "p", 500, -600, "vdd", "clk", "dn", "vdd"),
    ("M11", "p", 1000, -750, "vdd", "clkb", "top", "vdd"),
    ("M5", "p", 900, -600, "top", "outn", "outp", "vdd"),
    ("M6", "p", 1150, -600, "top", "outp", "outn", "vdd"),
    ("M7", "n", 900, -400, "outp", "outn", "vss", "vss"),
    ("M8", "n", 1150, -400, "outn", "outp", "vss", "vss"),
    ("M9", "n", 750, -250, "outp", "dp", "vss", "vss"),
    ("M10", "n", 1350, -250, "outn", "dn", "vss", "vss"),
    ("M15", "p", 2300, -600, "vdd", "dp", "ap", "vdd"),
    ("M16", "p", 3000, -600, "vdd", "dn", "an", "vdd"),
    ("M17", "p", 2300, -400, "ap", "outn", "outp", "vdd"),
    ("M18", "p", 3000, -400, "an", "outp", "outn", "vdd"),
    ("M12", "p", 700, -800, "vdd", "clk", "clkb", "vdd"),
    ("M13", "n", 700, -650, "clkb", "clk", "vss", "vss"),
]
LEAD = ("M1", "M0", "M3", "M11", "M5", "M7", "M9", "M15", "M17", "M12", "M13")
groups = {
    "M1": "pair", "M2": "pair", "M0": "tail1", "M3": "pre", "M4": "pre",
    "M11": "tail2", "M5": "latp", "M6": "latp", "M7": "latn", "M8": "latn",
    "M9": "rst", "M10": "rst", "M15": "feed", "M16": "feed", "M17": "latf", "M18": "latf",
    "M12": "invp", "M13": "invn",
}
wires = [
    ("C1", 1500, -700, "dp", "2f"), ("C2", 1560, -700, "dn", "2f"),
    ("C3", 1620, -700, "outp", "sz_out"), ("C4", 1680, -700, "outn", "sz_out"),
    ("C5", 1740, -700, "tail", "1f"), ("C6", 1800, -700, "top", "1f"),
    ("C7", 1860, -700, "clkb", "1f"),
    ("C8", 1920, -700, "inp", "2f"), ("C9", 1980, -700, "inn", "2f"),
    ("C14", 2040, -700, "ap", "1f"), ("C15", 2100, -700, "an", "1f"),
]
ports = [("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk"), ("opin", "outp"),
         ("opin", "outn"), ("iopin", "vdd"), ("iopin", "vss")]

out = []
out.append("v {xschem version=3.4.7 file_version=1.2}")
for tag in "GKVSE":
    out.append(tag + " {}")
out.append("T {typed out by xschem/gen/comparator.py, do not edit} 50 -1000 0 0 0.3 0.3 {}")
label = 0

def lab(x, y, net, flip=0):
    global label
    label += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=p{label} lab={net}}}")

for i, (kind, net) in enumerate(ports):
    out.append(f"C {{{kind}.sym}} 50 {-900 + 30 * i} 0 0 {{name=P{i + 1} lab={net}}}")

for name, typ, x, y, a, g, b, body in devices:
    size = sizes[groups[name]]
    model = "sg13_lv_nmos" if typ == "n" else "sg13_lv_pmos"
    out.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={size['l']} w={size['w']} "
               f"ng={size.get('ng', 1)} m=1 model={model} spiceprefix=X}}")
    lab(x + 20, y - 30, a, 1)
    lab(x - 20, y, g)
    lab(x + 20, y + 30, b, 1)
    lab(x + 20, y, body, 1)
    dims = f"{size['w'].rstrip('u')} / {size['l'].rstrip('u')}"
    if size.get("ng", 1) > 1:
        dims += f" ng {size['ng']}"
    text = dims if name not in LEAD else f"{size['note']}, {dims}"
    out.append(f"T {{{text}}} {x + 60} {y + 35} 0 0 0.2 0.2 {{}}")

for name, x, y, net, value in wires:
    value = sizes.get(value, value)
    out.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={value} spiceprefix=X}}")
    lab(x, y - 30, net)
    lab(x, y + 30, "vss")
out.append("T {estimated wire loads} 1500 -780 0 0 0.2 0.2 {}")
mims = [("C10", 200, -150, "dp", "cint"), ("C11", 500, -150, "dn", "cint")]
if "cout" in sizes:
    mims += [("C12", 900, -150, "outp", "cout"), ("C13", 1150, -150, "outn", "cout")]
for name, x, y, net, key in mims:
    mim = sizes[key]
    out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={mim['w']} l={mim['l']} m=1 spiceprefix=X}}")
    lab(x, y - 30, net)
    lab(x, y + 30, "vss")
    text = f"{mim['w'].rstrip('u')} x {mim['l'].rstrip('u')}"
    if mim.get("note") and name == "C10":
        text = f"{mim['note']}, {text}"
    out.append(f"T {{{text}}} {x + 30} {y} 0 0 0.2 0.2 {{}}")
print("\n".join(out))
