"""Leaf schematic writer"""

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"

PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "rppd": {"p": (0, -30), "m": (0, 30)},
    "cmim": {"p": (0, -30), "m": (0, 30)},
    "cap": {"p": (0, -30), "m": (0, 30)},
}

SYMBOL = {
    "nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "cap": "capa.sym",
}

PORT_SYMBOL = {"io": "iopin.sym", "in": "ipin.sym", "out": "opin.sym"}
PORT_DIRECTION = {"io": "inout", "in": "in", "out": "out"}


class Sheet:
    def __init__(self, title, source):
        self.lines = [HEADER, f"T {{{title}}} 0 -260 0 0 0.6 0.6 {{}}",
                      f"T {{Written by {source}, edit that file and rerun it}} 0 -200 0 0 0.25 0.25 {{}}"]
        self.label = 0

    def pin(self, x, y, net):
        self.label += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.label} sig_type=std_logic lab={net}}}")

    def device(self, kind, x, y, name, nets, reason, w=None, l=None, ng=1, value=None):
        # Pick the kit symbol and its attributes
        if kind in ("nmos", "pmos"):
            attrs = f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_hv_{kind} spiceprefix=X"
        elif kind == "rppd":
            attrs = f"name={name} w={w} l={l} model=rppd body=VSS spiceprefix=X b=0 m=1"
        elif kind == "cmim":
            attrs = f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X"
        else:
            attrs = f"name={name} value={value} m=1"
        self.lines.append(f"C {{{SYMBOL[kind]}}} {x} {y} 0 0 {{{attrs}}}")

        # Label every pin with its net
        for pin, net in zip(PINS[kind], nets):
            dx, dy = PINS[kind][pin]
            self.pin(x + dx, y + dy, net)
        self.lines.append(f"T {{{reason}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")

    def ports(self, ports):
        for index, (kind, net) in enumerate(ports):
            self.lines.append(f"C {{{PORT_SYMBOL[kind]}}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

    def note(self, text, x, y):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.25 0.25 {{}}")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def symbol(path, name, ports):
    height = 20 * len(ports) + 20
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}",
        "S {}",
        "E {}",
        f"P 4 5 -130 -10 130 -10 130 {height} -130 {height} -130 -10 {{}}",
    ]
    for index, (kind, net) in enumerate(ports):
        y = 20 * index + 10
        x = 150 if kind == "out" else -150
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={PORT_DIRECTION[kind]}}}")
        if kind == "out":
            lines.append(f"L 4 130 {y} 150 {y} {{}}")
            lines.append(f"T {{{net}}} 125 {y - 4} 0 1 0.2 0.2 {{}}")
        else:
            lines.append(f"L 4 -150 {y} -130 {y} {{}}")
            lines.append(f"T {{{net}}} -125 {y - 4} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -60 {height - 20} 0 0 0.3 0.3 {{}}")
    lines.append("T {@name} 135 -30 0 0 0.2 0.2 {}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
