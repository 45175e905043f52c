# Output stage layout: sizes come from build/xschem/lna_output_stage.spice
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import Block, netlist_path  # noqa: E402

NETLIST, GDS = netlist_path("lna_output_stage")
block = Block("lna_output_stage", NETLIST)

# Q3 with its cascode Q4 straight above it
q3 = block.place("Q3", left=0.0, bottom=0.0)
q4 = block.place("Q4", left=0.0, bottom=q3.box.top + 0.6)
base_3, collector_3 = q3.pins("Metal1")
base_4, collector_4 = q4.pins("Metal1")
emitter_3, emitter_4 = q3.pins("Metal2")[0], q4.pins("Metal2")[0]
x_end = base_3.right

# C3 on Metal3, closed on the right
c3_right = x_end + 2.6
top_3 = block.rect("Metal1", collector_3.left, collector_3.bottom, collector_3.right, collector_3.top + 1.6)
for strap, bottom in ((top_3, "Metal1"), (emitter_4, "Metal2")):
    y = strap.center().y
    block.rect("Metal3", strap.left + 0.6, y - 0.7, c3_right, y + 0.7)
    block.vias(strap.left + 1.0, strap.right - 1.2, y, bottom, "Metal3", pitch=3.0)
block.rect("Metal3", c3_right - 1.5, top_3.center().y - 0.7, c3_right, emitter_4.center().y + 0.7)

# E3 down the right side on Metal2 to RE3 under Q3
re3_left = q3.box.left + 4.0
re3 = block.place("RE3", left=re3_left, top=q3.box.bottom - 0.6)
vss_3, e3 = re3.pins("Metal1")
e3_pad = block.rect("Metal1", e3.left, e3.bottom, e3.right, e3.top + 0.6)
e3_x = max(emitter_3.right, e3_pad.right - 0.5) + 0.3
block.rect("Metal2", emitter_3.right - 0.6, emitter_3.bottom, e3_x, emitter_3.top)
block.rect("Metal2", e3_x - 1.2, e3_pad.center().y - 0.4, e3_x, emitter_3.top)
block.rect("Metal2", e3_pad.left + 1.0, e3_pad.center().y - 0.4, e3_x, e3_pad.center().y + 0.4)
block.vias(e3_pad.left + 1.5, e3_pad.right - 1.5, e3_pad.center().y, "Metal1", "Metal2", pitch=2.5)

# Q2 beside Q3, B3 from its emitter bar to Q3's base bar and down to RE2
q2 = block.place("Q2", right=q3.box.left - 0.75, bottom=q3.box.bottom)
base_2, collector_2 = q2.pins("Metal1")
emitter_2 = q2.pins("Metal2")[0]
b3_x = base_3.left - 1.4
re2 = block.place("RE2", right=re3_left - 1.0, top=q3.box.bottom - 0.6)
vss_2, b3_low = re2.pins("Metal1")
block.rect("Metal2", emitter_2.right - 0.6, -0.6 + emitter_2.center().y, b3_x + 0.35, 0.6 + emitter_2.center().y)
block.via(b3_x, emitter_2.center().y, "Metal1", "Metal2")
block.rect("Metal1", b3_x - 0.35, b3_low.bottom, base_3.left + 0.2, emitter_2.center().y + 0.3)
block.rect("Metal1", b3_low.left, b3_low.bottom, b3_x, b3_low.top)

# VSS: both resistor feet, a plate under RE3 and the substrate ties
vss_y = vss_2.center().y
block.rect("Metal1", vss_2.left, vss_y - 1.0, vss_3.right, vss_y + 0.2)
block.rect("Metal1", vss_3.left, vss_y - 1.0, vss_3.right, vss_3.top)
block.ptaps(vss_2.left, vss_3.right, vss_y - 1.8)
block.rect("Metal1", vss_2.left, vss_y - 2.2, vss_3.right, vss_y - 0.9)
block.label("VSS", "Metal1", vss_3.center().x, vss_y - 0.5)

# FBI line left from Q2's base bar to CC12's top plate
cc12 = block.place("CC12", right=q2.box.left - 4.0, center_y=base_2.center().y)
cc12_plate = cc12.box.enlarged(-1.11, -1.11)
fbi_via_x = cc12.box.right + 1.6
fbi_y = base_2.center().y - 0.13
block.rect("TopMetal1", cc12_plate.right - 2.0, fbi_y - 0.82, fbi_via_x + 0.82, fbi_y + 0.82)
block.via(fbi_via_x, fbi_y, "Metal1", "TopMetal1")
block.rect("Metal1", fbi_via_x - 0.35, base_2.bottom - 0.26, base_2.left + 0.3, base_2.top)
block.label("FBI", "Metal1", fbi_via_x + 1.2, base_2.bottom - 0.01, size=0.2)
in_tab = block.rect("Metal5", cc12.box.left - 3.0, fbi_y - 1.0, cc12.box.left + 1.0, fbi_y + 1.0)
block.label("IN", "Metal5", in_tab.left + 0.8, fbi_y)

# RB2 hangs from the FBI line, VB2 at its foot
rb2 = block.place("RB2", center_x=fbi_via_x + 1.2, top=base_2.top + 0.1)
vb2 = rb2.pins("Metal1")[0]
block.label("VB2", "Metal1", vb2.center().x, vb2.center().y, size=0.2)

# C2: Q2's collector, RC2 above it and CC2 under the resistors on TopMetal1
c2 = block.rect("Metal1", collector_2.left, collector_2.bottom, collector_2.right, collector_2.top + 1.2)
rc2 = block.place("RC2", left=collector_2.left + 1.0, bottom=q2.box.top + 0.6)
c2_low, vcca_2 = rc2.pins("Metal1")
block.rect("Metal1", c2_low.left, c2.top - 0.3, c2_low.right, c2_low.top)
c2_via = (c2.right - 1.2, c2.top - 0.1)
block.rect("Metal1", c2_via[0] - 0.4, c2.top - 0.3, c2_via[0] + 0.4, c2_via[1] + 0.4)
block.via(c2_via[0], c2_via[1] + 0.3, "Metal1", "TopMetal1")
cc2 = block.place("CC2", right=re3.box.right, top=vss_y - 4.0)
cc2_plate = cc2.box.enlarged(-1.11, -1.11)
block.rect("TopMetal1", c2_via[0] - 0.82, cc2_plate.top - 2.0, c2_via[0] + 0.82, c2_via[1] + 0.3 + 0.82)
vss_tab = block.rect("Metal5", cc2.box.right - 3.0, cc2.box.top - 1.0, cc2.box.right - 1.0, vss_y - 1.5)
block.via(vss_tab.center().x, vss_y - 1.55, "Metal1", "Metal5")

# OUT: Q4's collector, RL2 and RF2 above it, COUT on the right
out = block.rect("Metal1", collector_4.left, collector_4.bottom, collector_4.right, collector_4.top + 1.0)
rl2 = block.place("RL2", center_x=out.center().x + 4.0, bottom=q4.box.top + 0.6)
rf2 = block.place("RF2", left=out.left, bottom=q4.box.top + 0.6)
for resistor in (rl2, rf2):
    low = resistor.pins("Metal1")[0]
    block.rect("Metal1", low.left, out.top - 0.3, low.right, low.top)
out_via = (out.right - 1.2, out.top + 1.0)
block.rect("Metal1", out_via[0] - 0.4, out.top - 0.3, out_via[0] + 0.4, out_via[1] + 0.4)
block.via(*out_via, "Metal1", "TopMetal1")
cout = block.place("COUT", left=q4.box.right + 3.0, bottom=out_via[1] - 10.0)
cout_plate = cout.box.enlarged(-1.11, -1.11)
block.rect("TopMetal1", out_via[0] - 0.82, out_via[1] - 0.82, cout_plate.left + 2.0, out_via[1] + 0.82)
rfout_tab = block.rect("Metal5", cout.box.right - 1.0, cout.box.bottom + 4.0, cout.box.right + 3.0, cout.box.bottom + 6.0)
block.label("RFOUT", "Metal5", rfout_tab.right - 0.8, rfout_tab.center().y)

# VCCA: RL2 and RC2 joined on Metal3 above the feedback pad
vcca_4 = rl2.pins("Metal1")[1]
f2 = rf2.pins("Metal1")[1]
f2_pad = block.rect("Metal1", f2.left, f2.bottom, f2.right, f2.top + 2.0)
f2_via = (f2_pad.center().x, f2_pad.top - 0.9)
vcca_y = f2_via[1] + 3.0
for contact in (vcca_4, vcca_2):
    block.rect("Metal1", contact.left, contact.bottom, contact.right, vcca_y + 0.4)
    block.via(contact.center().x, vcca_y, "Metal1", "Metal3")
block.rect("Metal3", vcca_2.center().x - 0.35, vcca_y - 0.5, vcca_4.center().x + 0.35, vcca_y + 0.5)
block.label("VCCA", "Metal1", vcca_4.center().x, vcca_y - 1.0)

# CF2 up and left, its bottom plate (F2) reached on Metal5 from RF2
block.via(*f2_via, "Metal1", "Metal5")
cf2 = block.place("CF2", right=q2.box.left - 4.0, bottom=max(f2_via[1] - 2.0, cc12.box.top + 3.0))
cf2_plate = cf2.box.enlarged(-1.11, -1.11)
f2_y = cf2_plate.bottom + 1.2
block.rect("Metal5", f2_via[0] - 0.5, f2_via[1] - 0.35, f2_via[0] + 0.5, f2_y + 0.5)
block.rect("Metal5", cf2.box.right - 1.0, f2_y - 0.5, f2_via[0] + 0.5, f2_y + 0.5)
block.label("FBO", "TopMetal1", cf2_plate.left + 3.0, cf2_plate.center().y, size=1.0)

# VCAS2 leaves Q4's base bar to the left
block.rect("Metal1", base_4.left - 1.2, base_4.bottom - 0.3, base_4.left + 0.2, base_4.top)
block.label("VCAS2", "Metal1", base_4.left - 0.8, base_4.center().y - 0.15, size=0.3)

block.write(GDS)
