#!/usr/bin/env python3
"""Writes the lean predriver schematic, its unit schematic and the unit symbol into a folder (xschem)."""
import sys, json
out = sys.argv[1]
S = json.load(open(sys.argv[2])) if len(sys.argv) > 2 else {}

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

def sz(name, w, l=0.15):
    v = S.get(name)
    if v is None:
        return w, l
    if isinstance(v, list):
        return v[0], v[1]
    return v, l

class Sheet:
    def __init__(self):
        self.lines = []
        self.n = 0
    def lab(self, x, y, net):
        self.n += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.n} lab={net}}}")
    def text(self, s, x, y):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}")
    def fet(self, kind, name, x, y, g, d, s, w, l=0.15, note=None, b=None):
        w, l = sz(name, w, l)
        model = f"{kind}_01v8"
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf=1 mult=1 model={model} spiceprefix=X}}")
        if b is None:
            b = "vdd" if kind == "pfet" else "vss"
        self.lab(x - 20, y, g)
        if kind == "pfet":
            self.lab(x + 20, y - 30, s)
            self.lab(x + 20, y + 30, d)
        else:
            self.lab(x + 20, y - 30, d)
            self.lab(x + 20, y + 30, s)
        self.lab(x + 20, y, b)
        if note:
            self.text(note, x + 40, y - 10)
    def res(self, name, x, y, a, bnet, w, l, note=None):
        w, l = sz(name, w, l)
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1}}")
        self.lab(x, y - 30, a)
        self.lab(x, y + 30, bnet)
        self.lab(x - 20, y, "vss")
        if note:
            self.text(note, x + 20, y - 10)
    def mim(self, name, x, y, top, bot, w, l, note=None):
        w, l = sz(name, w, l)
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} MF=1 model=cap_mim_m3_1 spiceprefix=X}}")
        self.lab(x, y - 30, top)
        self.lab(x, y + 30, bot)
        if note:
            self.text(note, x + 20, y - 10)
    def wire(self, name, x, y, net, value, note=None):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.lab(x, y - 30, net)
        self.lab(x, y + 30, "vss")
        if note:
            self.text(note, x + 20, y - 10)
    def write(self, path):
        open(path, "w").write(HEAD + "\n".join(self.lines) + "\n")

# ---------------- UNIT ----------------
u = Sheet()
for i, (sym, lab) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "car"), ("ipin", "code"), ("opin", "gate")]):
    u.lines.append(f"C {{{sym}.sym}} -400 {-200 + 40 * i} 0 0 {{name=p{i + 1} lab={lab}}}")
u.text("NAND2 OF THE CARRIER TRUNK AND THE LATCHED BIT, THEN THE OUTPUT INVERTER. NO LATCH, NO CLOCK, NO CLEAR.", 0, -300)
u.text("A unit whose bit is 0 holds nb high and its gate low: only the gate of its carrier nfet is charged each cycle.", 0, -270)
u.fet("pfet", "Mpa", 0, 0, "car", "nb", "vdd", 0.64, note="carrier pfet, above minimum for the spread of the gate fall")
u.fet("pfet", "Mpb", 300, 0, "code", "nb", "vdd", 0.42, note="bit pfet, static")
u.fet("nfet", "Mna", 0, 150, "car", "nb", "mid", 1.26, note="carrier nfet, three times minimum: its threshold mismatch sets the spread of the gate rise")
u.fet("nfet", "Mnb", 0, 300, "code", "mid", "vss", 0.64, note="bit nfet, static, at vss")
u.fet("pfet", "Mop", 700, 0, "nb", "gate", "vdd", 0.84, note="output pfet: gate rise at slow cold corners")
u.fet("nfet", "Mon", 700, 150, "nb", "gate", "vss", 0.64, note="output nfet, above minimum for the spread of the gate fall")
u.wire("Cw_gate", 1000, 150, "gate", "1f", note="gate wire to the switch below, estimated until drawn")
u.write(f"{out}/predriver_unit.sch")

sym = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -70 50 -70 {}
L 4 50 -70 50 70 {}
L 4 50 70 -50 70 {}
L 4 -50 70 -50 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 4 0 -90 0 -70 {}
T {vdd} 5 -70 0 0 0.15 0.15 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
L 4 0 90 0 70 {}
T {vss} 5 60 0 0 0.15 0.15 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=car dir=in}
L 4 -70 -40 -50 -40 {}
T {car} -45 -45 0 0 0.15 0.15 {}
B 5 -72.5 37.5 -67.5 42.5 {name=code dir=in}
L 4 -70 40 -50 40 {}
T {code} -45 35 0 0 0.15 0.15 {}
B 5 67.5 -2.5 72.5 2.5 {name=gate dir=out}
L 4 50 0 70 0 {}
T {gate} 45 -5 0 1 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
"""
open(f"{out}/predriver_unit.sym", "w").write(sym)

# ---------------- PREDRIVER ----------------
p = Sheet()
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "car"), ("ipin", "code0"), ("ipin", "code1"), ("ipin", "code2"),
         ("ipin", "code3"), ("ipin", "en"), ("opin", "damp")] + \
        [("opin", g) for g in "g0_0 g1_0 g1_1 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7".split()]
for i, (s_, lab) in enumerate(ports):
    p.lines.append(f"C {{{s_}.sym}} -2000 {-300 + 40 * i} 0 0 {{name=p{i + 1} lab={lab}}}")

p.text("CARRIER PATH AND TRUNK", -300, -420)
p.text("car_b = NAND(car, en): the carrier that the bound times, ungated by the bound; en low holds it high, so nothing toggles", -300, -390)
p.text("car_buf = NOR(car_b, fired) = carrier AND en AND NOT fired = carrier AND NOT damp: the trunk to the 15 units", -300, -365)
p.fet("pfet", "Mp1", -300, -300, "car", "car_b", "vdd", 1.26, note="keeps the car input small while driving the NOR and the timer")
p.fet("pfet", "Mp1e", -300, -200, "en", "car_b", "vdd", 0.42, note="holds car_b high while en is low, static")
p.fet("nfet", "Mn1", -300, -100, "car", "car_b", "n1", 1.26, note="as Mp1, in series")
p.fet("nfet", "Mn1e", -300, 0, "en", "n1", "vss", 1.26, note="static, at vss")
p.fet("pfet", "Mp2d", 300, -300, "fired", "p2", "vdd", 8.4, note="header at vdd, static in normal operation")
p.fet("pfet", "Mp2", 300, -200, "car_b", "car_buf", "p2", 8.4, note="drives the trunk's rise: a sharp edge keeps threshold mismatch in the units from turning into skew")
p.fet("nfet", "Mn2", 300, -100, "car_b", "car_buf", "vss", 3.0, note="drives the trunk's fall, wide enough to bring the gate duty back to 50 %")
p.fet("nfet", "Mn2d", 300, 0, "fired", "car_buf", "vss", 1.0, note="ends a bounded pulse and holds the trunk low")

p.text("PULSE BOUND", 1000, -420)
p.text("tn charges through Rt while the ungated carrier is high and resets through Mnt while it is low. A high half longer", 1000, -390)
p.text("than the bound takes tn over the detector's threshold: fired rises and ends the trunk's pulse, and damp rises for the soft cap.", 1000, -365)
p.fet("pfet", "Mpt", 1000, -300, "car_b", "t_top", "vdd", 1.0, note="on while the carrier is high, small against Rt")
p.res("Rt", 1000, -150, "t_top", "tn", 0.35, 108, note="res_high_po, about 108 kohm: the bound's time constant with Ct")
p.fet("pfet", "Ct", 1300, -150, "tn", "vdd", "vdd", 3, 1.0, note="pfet gate capacitance, inverted over tn's swing: its corners spread far less than a MIM's (18 %)")
p.fet("nfet", "Mnt", 1000, 0, "car_b", "tn", "vss", 0.42, note="resets tn within the low half")
p.fet("pfet", "Mpdet", 1600, -300, "tn", "bound_b", "vdd", 0.42, note="detector, threshold below half supply")
p.fet("nfet", "Mndet", 1600, -150, "tn", "bound_b", "vss", 0.84)
p.fet("pfet", "Mpfi", 1900, -300, "bound_b", "fired", "vdd", 1.26, note="fired: gates the trunk's NOR, fast")
p.fet("nfet", "Mnfi", 1900, -150, "bound_b", "fired", "vss", 0.64)
p.text("damp = NAND(en, bound_b) = en_b OR bound fired: the soft cap's damping switch", 1600, -60)
p.fet("pfet", "Mpda", 2200, -300, "en", "damp", "vdd", 0.84)
p.fet("pfet", "Mpdb", 2500, -300, "bound_b", "damp", "vdd", 0.84)
p.fet("nfet", "Mnda", 2200, -150, "bound_b", "damp", "nd", 0.84)
p.fet("nfet", "Mndb", 2200, 0, "en", "nd", "vss", 0.84)

p.text("CLEAR AND LATCH CLOCKS", 3000, -420)
p.text("en_b clears the eight head latches at once. The clocks come from the gated trunk, so nothing toggles while en is low.", 3000, -390)
p.text("clk_m (masters open, carrier high) and clk_s (slaves open, carrier low) are cross-coupled NORs: neither rises until the other has fallen.", 3000, -365)
p.fet("pfet", "Mpen", 3000, -300, "en", "en_b", "vdd", 0.42, note="drives the eight clears")
p.fet("nfet", "Mnen", 3000, -150, "en", "en_b", "vss", 0.42)
p.fet("pfet", "Mpcb", 3300, -300, "car_buf", "cbn", "vdd", 0.84)
p.fet("nfet", "Mncb", 3300, -150, "car_buf", "cbn", "vss", 0.42)
p.fet("pfet", "Mpm1", 3600, -300, "clk_s", "pm", "vdd", 1.26, note="clk_m = NOR(cbn, clk_s)")
p.fet("pfet", "Mpm2", 3600, -200, "cbn", "clk_m", "pm", 1.26)
p.fet("nfet", "Mnm1", 3600, -100, "cbn", "clk_m", "vss", 0.42)
p.fet("nfet", "Mnm2", 3600, 0, "clk_s", "clk_m", "vss", 0.42)
p.fet("pfet", "Mps1", 3900, -300, "clk_m", "ps", "vdd", 1.26, note="clk_s = NOR(car_buf, clk_m)")
p.fet("pfet", "Mps2", 3900, -200, "car_buf", "clk_s", "ps", 1.26)
p.fet("nfet", "Mns1", 3900, -100, "car_buf", "clk_s", "vss", 0.42)
p.fet("nfet", "Mns2", 3900, 0, "clk_m", "clk_s", "vss", 0.42)

p.text("HEAD LATCHES: a master per bit, open while the trunk is high, and a slave, open while it is low, so the bits run along", -700, -1700)
p.text("the row as static wires that change only in a low half of the carrier at a code step. Each is written by pull-downs only.", -700, -1670)
buf = {0: (0.84, 0.42), 1: (0.84, 0.42), 2: (1.26, 0.64), 3: (2.52, 1.26)}
for bit in range(4):
    x0 = -700 + bit * 2400
    y = -1400
    c, m, s_ = f"code{bit}", f"master{bit}", f"slave{bit}"
    p.fet("pfet", f"Mip{bit}", x0, y, c, f"{c}_b", "vdd", 0.42, note="minimum")
    p.fet("nfet", f"Min{bit}", x0, y + 150, c, f"{c}_b", "vss", 0.42)
    p.fet("nfet", f"Mset{bit}", x0 + 200, y + 150, c, f"{m}_b", f"{m}_write", 0.84, note="master write, with Mclk beats the keeper")
    p.fet("nfet", f"Mreset{bit}", x0 + 400, y + 150, f"{c}_b", m, f"{m}_write", 0.84)
    p.fet("nfet", f"Mclk{bit}", x0 + 300, y + 300, "clk_m", f"{m}_write", "vss", 0.84)
    p.fet("pfet", f"Mkp{bit}", x0 + 600, y, m, f"{m}_b", "vdd", 0.42)
    p.fet("nfet", f"Mkn{bit}", x0 + 600, y + 150, m, f"{m}_b", "vss", 0.42)
    p.fet("pfet", f"Mfp{bit}", x0 + 800, y, f"{m}_b", m, "vdd", 0.42)
    p.fet("nfet", f"Mfn{bit}", x0 + 800, y + 150, f"{m}_b", m, "vss", 0.42)
    p.fet("nfet", f"Mclr{bit}", x0 + 800, y + 300, "en_b", m, "vss", 0.42, note="clear")
    p.fet("nfet", f"Msset{bit}", x0 + 1000, y + 150, m, f"{s_}_b", f"{s_}_write", 0.84, note="slave write")
    p.fet("nfet", f"Msreset{bit}", x0 + 1200, y + 150, f"{m}_b", s_, f"{s_}_write", 0.84)
    p.fet("nfet", f"Msclk{bit}", x0 + 1100, y + 300, "clk_s", f"{s_}_write", "vss", 0.84)
    p.fet("pfet", f"Mskp{bit}", x0 + 1400, y, s_, f"{s_}_b", "vdd", 0.42)
    p.fet("nfet", f"Mskn{bit}", x0 + 1400, y + 150, s_, f"{s_}_b", "vss", 0.42)
    p.fet("pfet", f"Msfp{bit}", x0 + 1600, y, f"{s_}_b", s_, "vdd", 0.42)
    p.fet("nfet", f"Msfn{bit}", x0 + 1600, y + 150, f"{s_}_b", s_, "vss", 0.42)
    p.fet("nfet", f"Msclr{bit}", x0 + 1600, y + 300, "en_b", s_, "vss", 0.42, note="clear")
    wp, wn = buf[bit]
    p.fet("pfet", f"Mbp{bit}", x0 + 1900, y, f"{s_}_b", f"{c}_buf", "vdd", wp, note=f"code buffer for {2**bit} unit input{'s' if bit else ''} and wire")
    p.fet("nfet", f"Mbn{bit}", x0 + 1900, y + 150, f"{s_}_b", f"{c}_buf", "vss", wn)

p.text("UNITS: 15 identical NAND and inverter pairs, one per switch unit, grouped 1, 2, 4 and 8 by bit", -300, 330)
units = [("x0", 0, "g0_0"), ("x1", 1, "g1_0"), ("x2", 1, "g1_1")] + [(f"x{3 + i}", 2, f"g2_{i}") for i in range(4)] + \
        [(f"x{7 + i}", 3, f"g3_{i}") for i in range(8)]
for k, (name, bit, g) in enumerate(units):
    x = -300 + 250 * k
    p.lines.append(f"C {{predriver_unit.sym}} {x} 500 0 0 {{name={name}}}")
    p.lab(x, 410, "vdd")
    p.lab(x, 590, "vss")
    p.lab(x - 70, 460, "car_buf")
    p.lab(x - 70, 540, f"code{bit}_buf")
    p.lab(x + 70, 500, g)
p.text("WIRE LOADS, ESTIMATED UNTIL DRAWN: 17 slices at a 3 um pitch, metal 2 trunks at about 0.5 fF/um with their taps", -300, 700)
p.wire("Cw_car_buf", -300, 800, "car_buf", "25f", note="carrier trunk, whole row and its feed")
p.wire("Cw_code3", 0, 800, "code3_buf", "25f", note="bit 3, whole row")
p.wire("Cw_code2", 300, 800, "code2_buf", "20f", note="bit 2")
p.wire("Cw_code1", 600, 800, "code1_buf", "13f", note="bit 1")
p.wire("Cw_code0", 900, 800, "code0_buf", "4f", note="bit 0, centre")
p.wire("Cw_car", 1200, 800, "car", "2f", note="carrier input")
p.wire("Cw_damp", 1500, 800, "damp", "5f", note="damp to the soft cap")
p.text("Generated by tools/predriver_sch.py, which also writes predriver_unit.sch and .sym", -300, 650)
p.write(f"{out}/predriver.sch")
