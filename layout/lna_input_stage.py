# Input stage layout: sizes come from build/xschem/lna_input_stage.spice
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import Block, netlist_path, snap  # noqa: E402

NETLIST, GDS = netlist_path("lna_input_stage")
block = Block("lna_input_stage", NETLIST)
GAP = 0.45
LOWER = ("Metal1", "Metal2", "Metal3", "Metal4")


def box(x1, y1, x2, y2):
    return pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def plate(metals, x1, y1, x2, y2):
    for metal in metals:
        block.rect(metal, x1, y1, x2, y2)
    return box(x1, y1, x2, y2)


def fill(x1, y1, x2, y2, bottom, top):
    return block.via_fill(box(x1, y1, x2, y2), bottom, top)


def taps(x1, y1, x2, y2):
    """A substrate tie strip filling a box, with Metal1 over the box."""
    width, height = snap(x2 - x1 - 0.06), snap(y2 - y1 - 0.06)
    block.put("ptap1", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"}, left=x1, bottom=y1)
    return block.rect("Metal1", x1, y1, x2, y2)


# input pair, mirrored about the base plate at y = 0
q1b = block.place("Q1B", left=0.0, bottom=GAP)
q1a = block.place("Q1A", mirror=True, left=0.0, top=-GAP)
base_b, collector_b = q1b.pins("Metal1")
base_a, collector_a = q1a.pins("Metal1")
emitter_b, emitter_a = q1b.pins("Metal2")[0], q1a.pins("Metal2")[0]
x_start, x_end = base_b.left, base_b.right

# base plate between the base bars, filled with vias up to TopMetal1
block.rect("Metal1", x_start, base_a.bottom, x_end, base_b.top)
fill(x_start + 0.3, -2.3, x_end - 0.3, 2.3, "Metal1", "Metal5")
fbi_strap = fill(x_start + 0.3, -2.3, x_end - 1.4, 2.3, "Metal5", "TopMetal1")
block.label("FBI", "Metal1", (x_start + x_end) / 2, 0.0, size=0.3)

# emitter bars doubled on Metal3
for emitter in (emitter_b, emitter_a):
    block.rect("Metal3", emitter.left, emitter.bottom, emitter.right, emitter.top)
    fill(emitter.left + 0.5, emitter.bottom, emitter.right - 0.5, emitter.top, "Metal2", "Metal3")

# C1: both collectors and Q1C's emitter on Metal3, closed on the left
q1c = block.place("Q1C", left=0.0, bottom=q1b.box.top + 0.6)
base_c, collector_c = q1c.pins("Metal1")
emitter_c = q1c.pins("Metal2")[0]
c1_left = x_start - 2.8
top_b = block.rect("Metal1", collector_b.left, collector_b.bottom, collector_b.right, collector_b.top + 1.6)
bottom_a = block.rect("Metal1", collector_a.left, collector_a.bottom - 1.6, collector_a.right, collector_a.top)
for strap, bottom in ((top_b, "Metal1"), (bottom_a, "Metal1"), (emitter_c, "Metal2")):
    y = strap.center().y
    block.rect("Metal3", c1_left, y - 0.7, strap.right - 0.6, y + 0.7)
    fill(strap.left + 0.6, y - 0.7, strap.right - 0.6, y + 0.7, bottom, "Metal3")
block.rect("Metal3", c1_left, bottom_a.center().y - 0.7, c1_left + 1.5, emitter_c.center().y + 0.7)

# VCAS1 leaves Q1C's base bar to the left
block.rect("Metal1", c1_left + 1.8, base_c.bottom - 0.3, base_c.left + 0.2, base_c.top)
block.label("VCAS1", "Metal1", c1_left + 2.2, base_c.center().y - 0.15, size=0.3)

# E1: the emitter bars joined on the right, RE1 straight beside them
e1_left = x_end + 0.25
e1_pad_left = x_end + 0.45
re1 = block.place("RE1", angle=90, left=e1_pad_left + 2.8, center_y=0.0)
e1_contact, foot = sorted(re1.pins("Metal1"), key=lambda contact: contact.left)
for emitter in (emitter_b, emitter_a):
    plate(("Metal2", "Metal3"), emitter.right - 0.6, emitter.bottom, e1_left + 0.5, emitter.top)
block.rect("Metal2", e1_left, emitter_a.bottom, e1_pad_left + 0.5, emitter_b.top)
e1_pad = plate(("Metal1", "Metal2"), e1_pad_left, e1_contact.bottom, e1_contact.right, e1_contact.top)
fill(e1_pad.left, e1_pad.bottom, e1_pad.right, e1_pad.top, "Metal1", "Metal2")
e1_stack = fill(e1_pad.left, e1_pad.bottom, foot.left - 0.4, e1_pad.top, "Metal2", "TopMetal1")
block.text("E1", "Metal2", e1_left + 0.5, 0.0)

# VSS trunk from RE1's foot to Metal5, with ties along RE1's foot and under its body
CLEAR = 0.35
trunk_left = foot.right + 0.6
trunk = box(foot.left, -13.0, trunk_left + 3.6, 20.5)
block.rect("Metal1", foot.left, trunk.bottom, trunk.right, trunk.top)
plate(LOWER[1:] + ("Metal5",), trunk_left + 1.2, trunk.bottom, trunk.right, trunk.top)
vss_stack = fill(trunk_left + 1.2, trunk.bottom, trunk.right, trunk.top, "Metal1", "Metal5")
taps(re1.box.right + CLEAR, re1.box.bottom, trunk_left + 1.0, re1.box.top)
taps(e1_pad.right + 0.3, re1.box.bottom - CLEAR - 0.9, foot.left + 0.5, re1.box.bottom - CLEAR)
block.label("VSS", "Metal1", trunk_left + 2.4, 0.0)

# CE1 beyond the trunk: top plate back to E1 on TopMetal1, bottom plate onto the trunk's Metal5
ce1 = block.place("CE1", left=trunk.right + 0.3, center_y=0.0)
ce1_plate = ce1.box.enlarged(-1.11, -1.11)
block.rect("TopMetal1", e1_stack.left, e1_stack.bottom, ce1_plate.left + 2.0, e1_stack.top)
block.rect("Metal5", vss_stack.left, ce1.box.bottom, ce1.box.left + 1.0, ce1.box.top)

# RISO above RE1, fed from the E1 pad on Metal2, ties on both sides joined to the trunk above it
riso = block.place("RISO", left=e1_contact.right + 1.0, bottom=re1.box.top + 0.5)
riso_e1, riso_isense = riso.pins("Metal1")
block.rect("Metal2", e1_pad.right - 1.0, e1_pad.top - 1.0, riso_e1.right, riso_e1.top)
fill(riso_e1.left, riso_e1.bottom, riso_e1.right, riso_e1.top, "Metal1", "Metal2")
block.label("ISENSE", "Metal1", riso_isense.center().x, riso_isense.center().y, size=0.2)
riso_bar = block.rect("Metal1", riso.box.left - CLEAR - 0.9, riso.box.top + 0.4, trunk.right, riso.box.top + 1.4)
taps(riso.box.left - CLEAR - 0.9, riso.box.bottom, riso.box.left - CLEAR, riso_bar.top)
taps(riso.box.right + CLEAR, riso.box.bottom, riso.box.right + CLEAR + 0.9, riso_bar.top)

# bottom VSS bus under Q1A, with ties along it
bus = plate(LOWER, -4.4, trunk.bottom, trunk.right, trunk.bottom + 4.0)
taps(0.0, bus.top - 0.9, q1a.box.right, bus.top)
fill(bus.left, bus.bottom, trunk_left + 1.0, bus.top - 1.1, "Metal1", "Metal4")

# RB1 left of the pair: FBI at its top to the base plate, VB1 at its foot, ties on both sides
rb1 = block.place("RB1", right=-2.0, bottom=bus.top + 1.0)
vb1, rb1_fbi = rb1.pins("Metal1")
block.rect("Metal1", rb1_fbi.left, -0.3, x_start + 0.3, 0.3)
block.rect("Metal1", rb1_fbi.left, rb1_fbi.bottom, rb1_fbi.right, 0.3)
block.label("VB1", "Metal1", vb1.center().x, vb1.center().y, size=0.2)
rb1_taps = taps(rb1.box.left - CLEAR - 1.2, bus.top - 0.5, rb1.box.left - CLEAR, rb1.box.top)
plate(LOWER[1:], rb1_taps.left - 0.4, bus.top - 0.5, rb1_taps.right, rb1_taps.top)
fill(rb1_taps.left - 0.4, bus.top - 0.5, rb1_taps.right, rb1_taps.top, "Metal1", "Metal4")
taps(rb1.box.right + CLEAR, bus.top - 0.5, rb1.box.right + CLEAR + 0.9, rb1_fbi.bottom - 0.3)

# CIN on the left, its top plate strapped straight onto the base plate
cin = block.place("CIN", right=rb1_taps.left - 1.0, center_y=0.0)
cin_plate = cin.box.enlarged(-1.11, -1.11)
block.rect("TopMetal1", cin_plate.right - 2.0, emitter_a.bottom, fbi_strap.right, emitter_b.top)
rfin_tab = block.rect("Metal5", cin.box.left - 3.0, -5.0, cin.box.left + 1.0, 5.0)
block.label("RFIN", "Metal5", rfin_tab.left + 0.8, 0.0)

# OUT: Q1C's collector, RF1 and RC1 above it with ties between them
out = block.rect("Metal1", collector_c.left, collector_c.bottom, collector_c.right, collector_c.top + 1.0)
rf1 = block.place("RF1", left=out.left, bottom=q1c.box.top + 0.6)
rc1 = block.place("RC1", left=rf1.box.right + 2 * CLEAR + 0.9, bottom=q1c.box.top + 0.6)
for resistor in (rc1, rf1):
    low = resistor.pins("Metal1")[0]
    block.rect("Metal1", low.left, out.top - 0.3, low.right, low.top)
block.label("OUT", "Metal1", out.right - 1.0, out.center().y)
vcca = rc1.pins("Metal1")[1]
vcca_pad = block.rect("Metal1", vcca.left, vcca.bottom, vcca.right, vcca.top + 1.0)
block.label("VCCA", "Metal1", vcca_pad.center().x, vcca_pad.top - 0.4)

# the ties beside RF1 and RC1 are bridged over the resistors on Metal2 to a plate that runs to the trunk
top_plate = plate(LOWER, rc1.box.right + CLEAR, rc1.box.bottom, trunk.right, rc1.box.top)
taps(top_plate.left, top_plate.bottom, top_plate.left + 0.9, top_plate.top)
fill(top_plate.left + 1.1, top_plate.bottom, trunk_left + 0.8, top_plate.top, "Metal1", "Metal4")
bridge_y = rf1.box.center().y
tie_rows = []
for left in (rf1.box.left - CLEAR - 0.9, rf1.box.right + CLEAR):
    tie = taps(left, rf1.box.bottom, left + 0.9, rf1.box.top)
    fill(tie.left, bridge_y - 0.6, tie.right, bridge_y + 0.6, "Metal1", "Metal2")
block.rect("Metal2", rf1.box.left - CLEAR - 0.9, bridge_y - 0.6, top_plate.left + 1.0, bridge_y + 0.6)

# CF1 above RF1, its bottom plate (F1) reached through a filled stack
f1 = rf1.pins("Metal1")[1]
block.rect("Metal1", f1.left, f1.bottom, f1.right, rf1.box.top + 0.5)
f1_pad = block.rect("Metal1", f1.left - 3.0, rf1.box.top + 0.3, f1.right + 1.2, rf1.box.top + 6.3)
f1_stack = fill(f1_pad.left, f1_pad.bottom, f1_pad.right, f1_pad.top, "Metal1", "Metal5")
cf1 = block.place("CF1", left=f1_pad.left, bottom=f1_stack.top - 0.6)
cf1_plate = cf1.box.enlarged(-1.11, -1.11)
block.label("FBO", "TopMetal1", cf1_plate.center().x, cf1_plate.center().y, size=1.0)

block.write(GDS)
