# Input stage layout: sizes come from build/xschem/lna_input_stage.spice
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import Block, netlist_path  # noqa: E402

NETLIST, GDS = netlist_path("lna_input_stage")
block = Block("lna_input_stage", NETLIST)
GAP = 0.45

# input pair, mirrored about the FBI line at y = 0
q1b = block.place("Q1B", left=0.0, bottom=GAP)
q1a = block.place("Q1A", mirror=True, left=0.0, top=-GAP)
base_b, collector_b = q1b.pins("Metal1")
base_a, collector_a = q1a.pins("Metal1")
emitter_b, emitter_a = q1b.pins("Metal2")[0], q1a.pins("Metal2")[0]
x_start, x_end = base_b.left, base_b.right

# FBI line and its taps onto both base bars
for x in (x_start + 0.3, (x_start + x_end) / 2, x_end - 0.3):
    block.rect("Metal1", x - 0.3, base_a.bottom, x + 0.3, base_b.top)
block.rect("Metal1", x_start, -0.3, x_end - 0.6, 0.3)

# E1 joins the emitter bars on the right
e1_x = emitter_b.right + 1.5
block.rect("Metal2", emitter_b.right - 0.6, emitter_a.bottom, e1_x, emitter_b.top)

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
    block.vias(strap.left + 1.0, strap.right - 1.2, y, bottom, "Metal3", pitch=3.0)
block.rect("Metal3", c1_left, bottom_a.center().y - 0.7, c1_left + 1.5,
           emitter_c.center().y + 0.7)

# VCAS1 leaves Q1C's base bar to the left
block.rect("Metal1", c1_left + 1.8, base_c.bottom - 0.3, base_c.left + 0.2, base_c.top)
block.label("VCAS1", "Metal1", c1_left + 2.2, base_c.center().y - 0.15, size=0.3)

# OUT: Q1C's collector, RC1 and RF1 above it
out = block.rect("Metal1", collector_c.left, collector_c.bottom, collector_c.right, collector_c.top + 1.0)
rc1 = block.place("RC1", center_x=out.center().x + 4.0, bottom=q1c.box.top + 0.6)
rf1 = block.place("RF1", left=out.left, bottom=q1c.box.top + 0.6)
for resistor in (rc1, rf1):
    low = resistor.pins("Metal1")[0]
    block.rect("Metal1", low.left, out.top - 0.3, low.right, low.top)
block.label("OUT", "Metal1", out.right - 1.0, out.center().y)
vcca = rc1.pins("Metal1")[1]
vcca_pad = block.rect("Metal1", vcca.left, vcca.bottom, vcca.right, vcca.top + 1.0)
block.label("VCCA", "Metal1", vcca_pad.center().x, vcca_pad.top - 0.4)

# CF1 up and left, its bottom plate (F1) reached on Metal5 from RF1
f1 = rf1.pins("Metal1")[1]
f1_pad = block.rect("Metal1", f1.left, f1.bottom, f1.right, f1.top + 2.0)
f1_via = (f1_pad.center().x, f1_pad.top - 0.9)
block.via(*f1_via, "Metal1", "Metal5")
cf1 = block.place("CF1", right=c1_left - 4.0, bottom=f1_via[1] - 2.0)
cf1_plate = cf1.box.enlarged(-1.11, -1.11)
block.rect("Metal5", cf1.box.right - 1.0, f1_via[1] - 0.5, f1_via[0] + 0.35, f1_via[1] + 0.5)
block.label("FBO", "TopMetal1", cf1_plate.left + 3.0, cf1_plate.center().y, size=1.0)

# CIN on the left, its top plate (FBI) fed straight into the input line
cin = block.place("CIN", right=cf1.box.right, top=cf1.box.bottom - 3.0)
cin_plate = cin.box.enlarged(-1.11, -1.11)
fbi_via_x = cin.box.right + 1.6
block.rect("TopMetal1", cin_plate.right - 2.0, -0.82, fbi_via_x + 0.82, 0.82)
block.via(fbi_via_x, 0.0, "Metal1", "TopMetal1")
block.rect("Metal1", fbi_via_x - 0.35, -0.3, x_start + 0.6, 0.3)
block.label("FBI", "Metal1", fbi_via_x + 1.2, 0.0, size=0.3)
rfin_tab = block.rect("Metal5", cin.box.left - 3.0, -1.0, cin.box.left + 1.0, 1.0)
block.label("RFIN", "Metal5", rfin_tab.left + 0.8, 0.0)

# RB1 hangs from the input line, VB1 at its foot
rb1 = block.place("RB1", center_x=fbi_via_x + 1.7, top=0.3 + 0.61 - 0.3)
vb1 = rb1.pins("Metal1")[0]
block.label("VB1", "Metal1", vb1.center().x, vb1.center().y, size=0.2)

# RE1 to VSS and RISO to ISENSE on the right of E1
re1 = block.place("RE1", angle=90, left=q1b.box.right + 6.0, center_y=0.0)
e1_contact, vss_contact = sorted(re1.pins("Metal1"), key=lambda box: box.left)
e1_pad = block.rect("Metal1", e1_contact.left - 1.2, e1_contact.bottom, e1_contact.right, e1_contact.top)
block.rect("Metal2", e1_x - 0.5, -1.5, e1_pad.right, 1.5)
block.via(e1_pad.left + 0.5, -0.8, "Metal1", "Metal2")
block.via(e1_pad.left + 0.5, 0.8, "Metal1", "Metal2")
riso = block.place("RISO", angle=90, right=e1_pad.left - 1.0, top=-2.5)
riso_e1, riso_isense = sorted(riso.pins("Metal1"), key=lambda box: -box.left)
riso_pad = block.rect("Metal1", riso_e1.left, riso_e1.bottom, riso_e1.right + 0.8, -1.0)
block.via(riso_pad.right - 0.4, -1.0 - 0.45, "Metal1", "Metal2")
block.rect("Metal2", riso_pad.right - 0.75, -1.9, riso_pad.right, -1.0)
block.label("ISENSE", "Metal1", riso_isense.center().x, riso_isense.center().y, size=0.2)

# VSS bar with the substrate ties
vss_pad = block.rect("Metal1", vss_contact.left, vss_contact.bottom, vss_contact.right + 1.0, vss_contact.top)
block.rect("Metal1", vss_pad.right - 0.2, vss_pad.bottom, vss_pad.right + 1.4, vss_pad.top)
for y in range(-4, 5, 2):
    block.ptaps(vss_pad.right + 0.5, vss_pad.right + 1.4, y)
block.label("VSS", "Metal1", vss_pad.center().x, vss_pad.center().y)

# CE1 right of the ties: bottom plate to VSS on Metal5, top plate back to E1 on TopMetal1
ce1 = block.place("CE1", left=vss_pad.right + 4.0, center_y=0.0)
ce1_plate = ce1.box.enlarged(-1.11, -1.11)
vss_tie_x = vss_pad.right + 2.6
block.rect("Metal1", vss_pad.right - 0.2, -1.0, vss_tie_x + 0.6, 1.0)
block.via(vss_tie_x, 0.0, "Metal1", "Metal5")
block.rect("Metal5", vss_tie_x - 0.6, -1.0, ce1.box.left + 1.0, 1.0)
block.via(e1_x, 0.0, "Metal2", "TopMetal1")
block.rect("TopMetal1", e1_x - 0.82, -0.82, ce1_plate.left + 2.0, 0.82)

block.write(GDS)
