"""Places the devices of a leaf schematic on a grid, joined by net labels."""

OFF = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}
SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
       "cmim": "sg13g2_pr/cap_cmim.sym", "cpara": "sg13g2_pr/cap_cpara.sym"}


def write(generator, ports, devices, notes=()):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{typed out by xschem/gen/{generator}, do not edit}} -200 -700 0 0 0.3 0.3 {{}}")
    n = 0
    for i, (kind, name) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        out.append(f"C {{{sym}}} -200 {-400 + 30 * i} 0 0 {{name=p{100 + i} lab={name}}}")
    for k, dev in enumerate(devices):
        kind, name, params, pins, text = dev
        x = 200 + (k % 6) * 260
        y = 100 + (k // 6) * 200
        if kind in ("nmos", "pmos"):
            w, l = params
            model = "sg13_lv_" + kind
            out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng=1 m=1 model={model} spiceprefix=X}}")
            offs = OFF[kind]
        elif kind == "cmim":
            w, l = params
            out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w}e-6 l={l}e-6 m=1 spiceprefix=X}}")
            offs = OFF["cap"]
        elif kind == "cpara":
            out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{name={name} model=cparasitic C={params} spiceprefix=X}}")
            offs = OFF["cap"]
        for pin, net in pins.items():
            dx, dy = offs[pin]
            n += 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{n} lab={net}}}")
        if text:
            out.append(f"T {{{text}}} {x + 40} {y - 60} 0 0 0.2 0.2 {{}}")
    for j, t in enumerate(notes):
        out.append(f"T {{{t}}} -200 {-600 + 30 * j} 0 0 0.25 0.25 {{}}")
    print("\n".join(out))
