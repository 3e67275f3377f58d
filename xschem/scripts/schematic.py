"""Types out an xschem schematic from a list of kit devices, one lab_pin on each pin."""

from pathlib import Path

JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0}')
HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


class Schematic:
    def __init__(self, script):
        self.lines = list(HEADER)
        self.lines.append(f"T {{typed out by xschem/scripts/{Path(script).name}; edit that script, not this file}}"
                          " -200 -200 0 0 0.3 0.3 {}")
        self.labels = 0
        self.spread = 2

    def label(self, x, y, net, right):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=p{self.labels} lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, x, y, name, model, width, length, fingers, drain, gate, source, body, reason):
        x = x * self.spread
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={width} L={length} "
                          f"nf={fingers} mult=1 model={model} spiceprefix=X\n" + JUNCTIONS)
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(x + 20, y - 30, top, True)
        self.label(x - 20, y, gate, False)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, body, True)
        self.note(x + 60, y - 50, reason)

    def res(self, x, y, name, model, length, plus, minus, body, reason=None):
        x = x * self.spread
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} model={model} "
                          "spiceprefix=X mult=1}")
        self.label(x, y - 30, plus, False)
        self.label(x, y + 30, minus, False)
        self.label(x - 20, y, body, False)
        if reason:
            self.note(x + 60, y - 50, reason)

    def mim(self, x, y, name, width, length, top, bottom, reason):
        x = x * self.spread
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={width} L={length} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top, False)
        self.label(x, y + 30, bottom, False)
        self.note(x + 60, y - 50, reason)

    def wire_load(self, x, y, name, value, net, ground, reason):
        x = x * self.spread
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} value={value} m=1}}")
        self.label(x, y - 30, net, False)
        self.label(x, y + 30, ground, False)
        self.note(x + 40, y - 20, reason)

    def pins(self, ports):
        for index, (kind, net) in enumerate(ports):
            self.labels += 1
            self.lines.append(f"C {{{kind}.sym}} -200 {-100 + 20 * index} 0 0 {{name=p{self.labels} lab={net}}}")

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")
