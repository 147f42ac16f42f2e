#!/usr/bin/env python3
"""Types out errtank_var.sch: two mirror halves of two varactor segments, wired, plus the gate bias and the VTUNE filter."""
from pathlib import Path

GEOMETRY = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

# SEGMENTS: model, width, fingers, MIM side, gate bias, well
SEGMENTS = [("A", "pfet_01v8_lvt", 118.8, 12, 12.6, "VSS", "VTUNE"),
            ("C", "pfet_01v8_lvt", 83.16, 12, 16.25, "BC", "VDD")]
LENGTH = 0.5
GATE_R_L = 9.85

NOTES = [
    ("INVERSION-MODE LVT PFET VARACTORS, TWO SEGMENTS A SIDE", 0, -560, 0.4),
    ("Source and drain on VTUNE; each gate AC-coupled to the tank by a MIM, so\n"
     "it swings about half of the tank. A's MIM is the smaller (1.3 um2 per um of\n"
     "width against C's 3.2): at VTUNE 1.6 V its gate's low peak sets the oxide\n"
     "margin, which must hold at enable too.\n"
     "2.3 kOhm of high-po holds each gate. Its noise is the gate network's FM\n"
     "term; the Q it leaves, 4 to 25 from depletion to inversion, costs the\n"
     "tank little next to the spiral's Q of 4 to 6", 0, -520, 0.25),
    ("A: gate at VSS, well on VTUNE: the step from 0.2 to 0.9 V\n"
     "C: gate at 0.3 VDD, well on VDD: the body effect and the\n"
     "   higher gate move its step to 0.8 to 1.6 V, and the well\n"
     "   stays above the gate's peak, so it never accumulates.\n"
     "C is 0.7 of A, which keeps the slope flattest over corners", 1400, -520, 0.25),
    ("GATE BIAS", 0, 300, 0.4),
    ("3.6 kOhm from VDD, 0.5 mA: 0.3 VDD on BC. BC moves segment C on both\n"
     "sides at once, so its noise must stay under the gate resistors'", 0, 340, 0.25),
    ("VTUNE FILTER", 900, 300, 0.4),
    ("20 pF on chip: with the loop filter's 10 kOhm and 20 pF\n"
     "the pin's noise falls 3 dB more at 1 MHz", 900, 340, 0.25),
    ("This schematic is written by errtank_var.py.", 1400, 300, 0.25),
]

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def text(body, x, y, size):
    lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")


def wire(x1, y1, x2, y2):
    lines.append(f"N {x1} {y1} {x2} {y2} {{}}")


def label(x, y, net, rotation=0, flip=0, counter=[0]):
    counter[0] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} {rotation} {flip} {{name=l{counter[0]} sig_type=std_logic lab={net}}}")


def mos(name, model, x, y, width, fingers, length):
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} W={width} nf={fingers} mult=1 "
                 f"model={model} spiceprefix=X\n{GEOMETRY}}}")


def mim(name, x, y, side):
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={side} L={side} "
                 f"MF=1 spiceprefix=X}}")


def resistor(name, x, y, width, length):
    lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={width} L={length} "
                 f"model=res_high_po spiceprefix=X mult=1}}")


for body, x, y, size in NOTES:
    text(body, x, y, size)

# PORTS
for index, port in enumerate(["VDD", "TP", "TN", "VTUNE", "VSS"]):
    lines.append(f"C {{iopin.sym}} -380 {-340 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")

# TWO HALVES
for side, (tank, origin) in enumerate((("TP", 0), ("TN", 1400)), start=1):
    rail_y, tune_y = -300, 60
    right = origin + len(SEGMENTS) * 360 - 80
    label(origin - 40, rail_y, tank)
    wire(origin - 40, rail_y, right, rail_y)
    label(origin - 40, tune_y, "VTUNE")
    wire(origin - 40, tune_y, right, tune_y)
    for index, (segment, model, width, fingers, side_um, bias, well) in enumerate(SEGMENTS):
        x = origin + 360 * index + 60
        gate = f"G{segment}{side}"
        mim(f"C{segment}{side}", x, -220, side_um)
        wire(x, -250, x, rail_y)
        wire(x, -190, x, -120)
        mos(f"M{segment}{side}", model, x + 20, -120, width, fingers, LENGTH)
        # drain down to VTUNE, source across and down
        wire(x + 40, -90, x + 40, tune_y)
        wire(x + 40, -150, x + 120, -150)
        wire(x + 120, -150, x + 120, tune_y)
        if well == "VTUNE":
            wire(x + 40, -120, x + 80, -120)
            wire(x + 80, -120, x + 80, tune_y)
        else:
            wire(x + 40, -120, x + 80, -120)
            label(x + 80, -120, well, 2, 0)
        # gate resistor to its bias
        wire(x, -120, x - 40, -120)
        label(x - 40, -120, gate, 2, 0)
        wire(x - 40, -120, x - 40, -90)
        resistor(f"R{segment}{side}", x - 40, -60, 1.41, GATE_R_L)
        label(x - 40, -30, bias, 3, 0)
        label(x - 60, -60, "VSS", 2, 0)

# GATE BIAS
x, top = 100, 420
label(x, top, "VDD", 3, 0)
resistor("R1", x, top + 30, 1.41, 10.9)
label(x - 20, top + 30, "VSS", 2, 0)
wire(x, top + 60, x, top + 120)
wire(x, top + 90, x + 160, top + 90)
label(x + 160, top + 90, "BC", 0, 0)
mim("CDBC", x + 160, top + 120, 30)
label(x + 160, top + 150, "VSS", 3, 0)
resistor("R2", x, top + 150, 1.41, 4.7)
label(x - 20, top + 150, "VSS", 2, 0)
label(x, top + 180, "VSS", 3, 0)

# VTUNE FILTER
mim("CT", 1000, 450, 50)
lines[-1] = lines[-1].replace("MF=1", "MF=4").replace("spiceprefix=X}", "spiceprefix=X m=4}")
label(1000, 420, "VTUNE", 1, 0)
label(1000, 480, "VSS", 3, 0)

Path(__file__).with_suffix(".sch").write_text("\n".join(lines) + "\n")
