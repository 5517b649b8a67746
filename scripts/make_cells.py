#!/usr/bin/env python3
# Writes the xschem schematics of the cells that are regular arrays or that
# follow from a few sizes: coarse_bank, coarse_cell, fine_bank, unit_drv and
# clk_gate. Each sheet it writes says so; edit this script, not the sheets.
#
# usage: python3 scripts/make_cells.py cells
import os
import sys

HEAD = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

class Sheet:
    def __init__(self):
        self.lines = []
        self.texts = []
        self.pins = []
        self.label = 0
        self.x = -200
        self.y = -140

    def lab(self, x, y, net):
        self.label += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.label} lab={net}}}")

    def text(self, t):
        self.texts.append(f"T {{{t}}} -260 {-300 - 40 * len(self.texts)} 0 0 0.2 0.2 {{}}")

    def pin(self, kind, net):
        n = len(self.pins) + 1
        y = -160 + 40 * (n - 1)
        self.pins.append(f"C {{{kind}.sym}} -600 {y} 0 0 {{name=p{n} lab={net}}}")
        self.label += 1
        self.pins.append(f"C {{lab_pin.sym}} -600 {y} 0 0 {{name=l{self.label} lab={net}}}")

    def _place(self):
        x, y = self.x, self.y
        self.x += 200
        if self.x > 1800:
            self.x = -200
            self.y += 300
        return x, y

    def ports(self, kind, *nets):
        for net in nets:
            self.pin(kind, net)

    def inverter(self, index, fins, out, inp):
        self.mos("pmos", f"N{index}", fins, out, inp, "vdd", "vdd")
        self.mos("nmos", f"N{index + 1}", fins, out, inp, "vss", "vss")

    def cap(self, name, value, top, bottom):
        x, y = self._place()
        self.lines.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name} value="\\{{{value}\\}}" m=1}}')
        self.lab(x, y - 30, top)
        self.lab(x, y + 30, bottom)

    def mos(self, kind, name, nfin, d, g, s, b):
        x, y = self._place()
        self.lines.append(f"C {{{kind}_lvt.sym}} {x} {y} 0 0 {{name={name} nfin={nfin} l=20n}}")
        top, bottom = (s, d) if kind == "pmos" else (d, s)
        self.lab(x + 20, y - 30, top)
        self.lab(x - 20, y, g)
        self.lab(x + 20, y + 30, bottom)
        self.lab(x + 20, y, b)

    def write(self, path):
        self.text("written by scripts/make_cells.py: edit that script and run it, not this sheet")
        with open(path, "w") as f:
            f.write(HEAD)
            for line in self.texts + self.pins + self.lines:
                f.write(line + "\n")

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "cells")

CELL = 2.10   # fF, unit capacitor of the coarse bank
FINS = 6      # switch fins a unit

# coarse bank, bits 2 to 6 on one ring node
s = Sheet()
s.text("every bit is an array of unit cells of 2.1 fF whose switch net runs past each of them, so its wire, switch fins and junctions grow with its weight and the bits stay binary at any wire load")
s.text("one switch fin for each 0.35 fF keeps every bit's on-resistance time constant near 4 ps")
s.text("bits 0 and 1 are single unit cells on two and four ring nodes (coarse_cell), so no bit is smaller than one cell")
s.pin("iopin", "node")
for bit in range(2, 7):
    s.pin("ipin", f"c{bit}")
s.pin("iopin", "vss")
n = 1
for bit in range(2, 7):
    cells = 1 << (bit - 2)
    s.cap(f"C{n}", f"{cells * CELL:.2f}e-15*cap_scale", "node", f"sw{bit}"); n += 1
    wire = "cwire*cap_scale" if cells == 1 else f"{cells}*cwire*cap_scale"
    s.cap(f"C{n}", wire, f"sw{bit}", "vss"); n += 1
    s.mos("nmos", f"N{bit - 1}", FINS * cells, f"sw{bit}", f"c{bit}", "vss", "vss")
s.write(OUT + "/coarse_bank.sch")

# one unit cell
s = Sheet()
s.text("the coarse bank's unit cell, alone on its switch net: coarse bits 0 and 1")
s.pin("iopin", "node")
s.pin("ipin", "c")
s.pin("iopin", "vss")
s.cap("C1", f"{CELL:.2f}e-15*cap_scale", "node", "sw")
s.cap("C2", "cwire*cap_scale", "sw", "vss")
s.mos("nmos", "N1", FINS, "sw", "c", "vss", "vss")
s.write(OUT + "/coarse_cell.sch")

# fine bank
CU = "0.17"   # fF, fine unit capacitor
TG = 1        # fins of each transmission gate device
s = Sheet()
s.text("single-ended units alternate between np and nn, so the pair stays balanced")
s.text("each unit's plate is connected to its ring node through a transmission gate when on, and held when off at the level its node has when the register switches units, vdd on np and vss on nn, so no node floats and switching moves no charge")
s.text(f"{CU} fF with the plate's own wire, junctions and gate overlaps switches about one eighth of a coarse step")
s.text("one-fin devices, the smallest the kit draws, because their junctions are part of the unit")
s.pin("iopin", "np")
s.pin("iopin", "nn")
for u in range(16):
    s.pin("ipin", f"u{u}")
for u in range(16):
    s.pin("ipin", f"ub{u}")
s.pin("iopin", "vdd")
s.pin("iopin", "vss")
n = 1
d = 1
for u in range(16):
    node = "np" if u % 2 == 0 else "nn"
    plate = f"pl{u}"
    s.cap(f"C{n}", f"{CU}e-15*cap_scale", plate, "vss"); n += 1
    s.cap(f"C{n}", "cwire*cap_scale", plate, "vss"); n += 1
    s.mos("nmos", f"N{d}", TG, node, f"u{u}", plate, "vss"); d += 1
    s.mos("pmos", f"N{d}", TG, node, f"ub{u}", plate, "vdd"); d += 1
    if u % 2 == 0:
        s.mos("pmos", f"N{d}", 1, plate, f"u{u}", "vdd", "vdd"); d += 1
    else:
        s.mos("nmos", f"N{d}", 1, plate, f"ub{u}", "vss", "vss"); d += 1
s.write(OUT + "/fine_bank.sch")

# unit driver
s = Sheet()
s.text("one-fin inverters: u drives the gate's nmos and the np units' holds, ub the gate's pmos and the nn units' holds")
s.text("ub leads u by one inverter, so a hold and its gate overlap briefly, while plate and node stand at the same level")
s.ports("ipin", "in")
s.ports("opin", "u", "ub")
s.ports("iopin", "vdd", "vss")
s.inverter(1, 1, "ub", "in")
s.inverter(3, 1, "u", "ub")
s.write(OUT + "/unit_drv.sch")

# clock gate of the output path, both phases
s = Sheet()
s.text("a static latch takes en while clkp is low and clkn high, and holds it through a fed-back transmission gate while clkp is high: no dynamic node, so nothing leaks or shares charge at ff and 125 C")
s.text("gp = clkp and en stops low; gn = clkn or not en stops high, so a stopped output path holds a valid differential pair and out_buf's cross-coupled pair never fights its inputs")
s.text("both gates take the same latch, which changes only while gp is held low and gn held high, so they stop and start on the same ring edge without a glitch")
s.text("gp's nor and gn's nand mirror each other: 4-fin series devices match 2-fin single ones, and each clock enters through a 2-fin inverter, so both outputs see one inverter and one gate")
s.text("the latch's inverters have 2 fins, as qb drives 8 fins of gate and q 6, and the transmission gates 1 fin, as en comes through the logic's output resistance")
s.ports("ipin", "clkp", "clkn", "en")
s.ports("opin", "gp", "gn")
s.ports("iopin", "vdd", "vss")
# latch, transparent while clkp is low
s.mos("nmos", "N1", 1, "m", "pb", "en", "vss")
s.mos("pmos", "N2", 1, "m", "clkp", "en", "vdd")
s.inverter(3, 2, "qb", "m")
s.inverter(5, 2, "q", "qb")
s.mos("nmos", "N7", 1, "m", "clkp", "q", "vss")
s.mos("pmos", "N8", 1, "m", "pb", "q", "vdd")
# gp: inverter and nor
s.inverter(9, 2, "pb", "clkp")
s.mos("pmos", "N11", 4, "s4", "qb", "vdd", "vdd")
s.mos("pmos", "N12", 4, "gp", "pb", "s4", "vdd")
s.mos("nmos", "N13", 2, "gp", "pb", "vss", "vss")
s.mos("nmos", "N14", 2, "gp", "qb", "vss", "vss")
# gn: inverter and nand
s.inverter(15, 2, "nb", "clkn")
s.mos("nmos", "N17", 4, "s5", "q", "vss", "vss")
s.mos("nmos", "N18", 4, "gn", "nb", "s5", "vss")
s.mos("pmos", "N19", 2, "gn", "nb", "vdd", "vdd")
s.mos("pmos", "N20", 2, "gn", "q", "vdd", "vdd")
n = 1
for net in ["m", "qb", "q", "pb", "s4", "nb", "s5"]:
    s.cap(f"C{n}", "cwire*cap_scale", net, "vss"); n += 1
s.write(OUT + "/clk_gate.sch")
