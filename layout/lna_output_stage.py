# Output stage layout: sizes come from build/xschem/lna_output_stage.spice
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import METALS, Block, netlist_path, snap  # noqa: E402

NETLIST, GDS = netlist_path("lna_output_stage")
block = Block("lna_output_stage", NETLIST)
GAP = 0.6


def layer_box(device, layer):
    """Outline of one drawing layer of a placed device."""
    layout = device.cell.layout()
    index = layout.find_layer(layer, 0)
    region = pya.Region(device.cell.begin_shapes_rec(index))
    return region.bbox().to_dtype(layout.dbu).transformed(device.trans)


def plate(device):
    return layer_box(device, METALS["TopMetal1"])


def bottom_plate(device):
    return layer_box(device, METALS["Metal5"])


def ties(x1, y1, x2, y2):
    """Substrate ties filling a box on the VSS Metal1."""
    cell = block.pcell("ptap1", {})
    size = cell.dbbox()
    pitch = 1.4
    columns = max(1, int((x2 - x1 - size.width()) // pitch) + 1)
    rows = max(1, int((y2 - y1 - size.height()) // pitch) + 1)
    left = x1 + (x2 - x1 - (columns - 1) * pitch - size.width()) / 2 - size.left
    bottom = y1 + (y2 - y1 - (rows - 1) * pitch - size.height()) / 2 - size.bottom
    for column in range(columns):
        for row in range(rows):
            place = pya.DTrans(snap(left + column * pitch), snap(bottom + row * pitch))
            block.top.insert(pya.DCellInstArray(cell.cell_index(), place))
    block.rect("Metal1", x1, y1, x2, y2)


# Q3 over RE3, Q4 stacked on Q3
q3 = block.place("Q3", left=0.0, bottom=0.0)
base_3, collector_3 = q3.pins("Metal1")
emitter_3 = q3.pins("Metal2")[0]
q4 = block.place("Q4", center_x=q3.box.center().x, bottom=q3.box.top + GAP)
base_4, collector_4 = q4.pins("Metal1")
emitter_4 = q4.pins("Metal2")[0]
re3 = block.place("RE3", center_x=emitter_3.center().x, top=q3.box.bottom - GAP)
foot_3, head_3 = re3.pins("Metal1")

# base bars widened downwards, where the PCell has no metal
b3_bar = block.rect("Metal1", base_3.left, base_3.bottom - 0.9, base_3.right, base_3.top)
vcas2_bar = block.rect("Metal1", base_4.left, base_4.bottom - 0.9, base_4.right, base_4.top)

# E3: emitter bar straight down to RE3 on Metal2
e3_pad = block.rect("Metal1", head_3.left, head_3.bottom, head_3.right, b3_bar.bottom - 0.25)
e3_sheet = block.rect("Metal2", emitter_3.left, e3_pad.bottom, emitter_3.right, emitter_3.top)
block.via_fill(e3_pad & e3_sheet, "Metal1", "Metal2")
block.text("e3", "Metal1", e3_pad.center().x, e3_pad.center().y)

# C3: Q3's collector up to Q4's emitter on Metal2
c3_pad = block.rect("Metal1", collector_3.left, collector_3.bottom, collector_3.right, vcas2_bar.bottom - 0.25)
block.rect("Metal2", collector_3.left, collector_3.bottom, collector_3.right, c3_pad.top)
block.rect("Metal2", emitter_4.left, c3_pad.top - 0.5, emitter_4.right, emitter_4.top)
block.via_fill(c3_pad, "Metal1", "Metal2")

# VCAS2 leaves Q4's base bar to the left
vcas2 = block.rect("Metal1", q3.box.left + 0.3, vcas2_bar.bottom, vcas2_bar.left + 0.3, vcas2_bar.top)
block.rect("Metal1", vcas2.left, vcas2.bottom, vcas2.left + 1.6, q4.box.top - 0.5)
block.label("VCAS2", "Metal1", vcas2.left + 0.8, q4.box.top - 1.0, size=0.4)

# OUT: Q4's collector pad with its stack to COUT, RF2 and RL2 on top
out_stack = pya.DBox(collector_4.left, emitter_4.top + 0.5, collector_4.right, q4.box.top + 2.7)
out = block.rect("Metal1", collector_4.left, collector_4.bottom, collector_4.right, out_stack.top + 0.6)
block.via_fill(out_stack, "Metal1", "TopMetal1")
block.text("out", "Metal1", out.center().x, out.top - 0.3)
rf2 = block.place("RF2", left=out.left, bottom=out.top - 0.48)
rl2 = block.place("RL2", right=out.right, bottom=out.top - 0.48)
cout = block.place("COUT", left=q3.box.right + 7.0, center_y=out_stack.center().y)
block.rect("TopMetal1", out_stack.left, out_stack.bottom, plate(cout).left + 2.0, out_stack.top)
rfout_tab = block.rect("Metal5", cout.box.right - 1.0, cout.box.center().y - 2.0, cout.box.right + 3.0,
                       cout.box.center().y + 2.0)
block.label("RFOUT", "Metal5", rfout_tab.right - 1.0, rfout_tab.center().y)

# F2: RF2's far end to CF2's bottom plate on Metal5
f2 = rf2.pins("Metal1")[1]
f2_stack = pya.DBox(f2.right - 7.5, f2.bottom, f2.right, f2.bottom + 4.2)
f2_pad = block.rect("Metal1", f2_stack.left, f2_stack.bottom, f2_stack.right, f2_stack.top)
block.via_fill(f2_stack, "Metal1", "Metal5")
block.text("f2", "Metal1", f2_pad.center().x, f2_pad.center().y)
cf2 = block.place("CF2", right=f2_stack.left - 1.5, bottom=f2_stack.bottom - 2.0)
block.rect("Metal5", bottom_plate(cf2).right - 1.0, f2_stack.bottom, f2_stack.right, f2_stack.top)
block.label("FBO", "TopMetal1", plate(cf2).center().x, plate(cf2).center().y, size=1.0)

# Q2 on the left of Q3, mirrored so that its base faces up and its collector down
re2_width = block.pcell(*block.params("RE2")).dbbox().width()
q2 = block.place("Q2", mirror=True, right=q3.box.left - re2_width - 2 * GAP, bottom=q3.box.bottom)
# pins() keeps the PCell's own order, which the mirror turns upside down
collector_2, base_2 = sorted(q2.pins("Metal1"), key=lambda box: box.bottom)
emitter_2 = q2.pins("Metal2")[0]

# B3: Q2's emitter over to Q3's base bar, RE2 hanging from it
b3_pad = block.rect("Metal1", base_2.right + 0.25, b3_bar.bottom, q3.box.left + 2.0, collector_3.bottom - 0.25)
block.rect("Metal1", b3_pad.right - 0.5, b3_bar.bottom, b3_bar.left + 0.5, b3_bar.top)
block.rect("Metal2", emitter_2.right - 0.5, emitter_2.bottom, b3_pad.right, emitter_2.top)
b3_sheet = block.rect("Metal2", b3_pad.left, b3_pad.bottom, b3_pad.right, emitter_2.top)
block.via_fill(b3_pad & b3_sheet, "Metal1", "Metal2")
block.text("b3", "Metal1", b3_pad.center().x, b3_pad.bottom + 0.3)
re2 = block.place("RE2", left=q2.box.right + GAP, top=b3_pad.bottom + 0.6)
foot_2, head_2 = re2.pins("Metal1")

# FBI: Q2's base up to a stack, CC12's top plate strapped in on TopMetal1
fbi_stack = pya.DBox(base_2.left, q2.box.top + 0.3, base_2.right, q2.box.top + 5.3)
fbi = block.rect("Metal1", base_2.left, base_2.bottom, base_2.right, fbi_stack.top)
block.via_fill(fbi_stack, "Metal1", "TopMetal1")
cc12 = block.place("CC12", right=q2.box.left - 7.0, top=cf2.box.bottom - 2.0)
block.rect("TopMetal1", plate(cc12).right - 2.0, fbi_stack.bottom, fbi_stack.right, fbi_stack.top)
in_tab = block.rect("Metal5", cc12.box.left - 3.0, cc12.box.center().y - 2.0, cc12.box.left + 1.0,
                    cc12.box.center().y + 2.0)
block.label("IN", "Metal5", in_tab.left + 1.0, in_tab.center().y)
block.label("FBI", "Metal1", fbi.center().x, fbi_stack.top - 0.3, size=0.4)

# RB2 and RC2 in a column left of Q2, beside a VSS strip with its ties
column_x = q2.box.left - 2.0
rb2 = block.place("RB2", center_x=column_x, bottom=q2.box.top + GAP)
fbi_end, vb2 = rb2.pins("Metal1")
block.rect("Metal1", fbi_end.left, fbi_end.bottom, fbi.left + 0.5, fbi_end.top)
block.label("VB2", "Metal1", vb2.center().x, vb2.center().y, size=0.2)

# C2: Q2's collector down to a stack, CC2 below it, RC2 fed from the left
c2_stack = pya.DBox(collector_2.left, q2.box.bottom - 5.5, collector_2.right, collector_2.bottom - 0.3)
c2 = block.rect("Metal1", collector_2.left, c2_stack.bottom, collector_2.right, collector_2.top)
block.via_fill(c2_stack, "Metal1", "TopMetal1")
block.text("c2", "Metal1", c2.center().x, c2.bottom + 0.3)
rc2 = block.place("RC2", center_x=column_x, top=q2.box.bottom - GAP)
vcca_2, c2_end = rc2.pins("Metal1")
block.rect("Metal1", c2_end.left, c2_end.bottom, c2.left + 0.5, c2_end.top)

# VSS: plane under RE3 and RE2, CC2's bottom plate stacked onto it, ties beside every resistor
vss_bottom = min(foot_2.bottom, foot_3.bottom) - 6.0
block.rect("Metal1", re2.box.left, vss_bottom, re3.box.right + 6.0, foot_3.top)
block.rect("Metal1", re2.box.left, vss_bottom, re2.box.right, foot_2.top)
strip = block.rect("Metal1", column_x - 2.6, vss_bottom, re2.box.left, vss_bottom + 2.0)
ties(strip.left, strip.top + 0.4, strip.left + 1.2, rb2.box.top)
block.rect("Metal1", strip.left, strip.bottom, strip.left + 1.2, rb2.box.top)
ties(c2.right + 0.6, strip.top + 0.4, re2.box.left - 0.4, q2.box.bottom - GAP)
block.rect("Metal1", c2.right + 0.6, strip.top, re2.box.left, q2.box.bottom - GAP)
ties(re2.box.right + 0.4, vss_bottom + 4.0, re3.box.right, foot_3.bottom - 1.0)
ties(re3.box.right + 0.4, re3.box.bottom, re3.box.right + 1.4, re3.box.top - 0.2)
ties(re2.box.right + 0.4, re3.box.bottom, re3.box.left - 0.4, re3.box.top - 0.2)
cc2 = block.place("CC2", left=c2.left - 2.0, top=vss_bottom - 2.0)
block.rect("TopMetal1", c2_stack.left, plate(cc2).top - 2.0, c2_stack.right, c2_stack.top)
vss_stack = pya.DBox(re2.box.right + 0.5, vss_bottom, re3.box.right, foot_3.bottom - 0.3)
block.via_fill(vss_stack, "Metal1", "Metal5")
block.rect("Metal5", vss_stack.left, bottom_plate(cc2).top - 1.0, vss_stack.right, vss_stack.top)
block.label("VSS", "Metal1", re3.box.right + 3.0, foot_3.top - 1.0)

# VSS spine up the right side to the top resistors
spine = pya.DBox(q3.box.right + GAP, vss_bottom, q3.box.right + GAP + 5.0, rl2.box.top + 3.0)
block.rect("Metal1", spine.left, spine.bottom, spine.right, spine.top)
block.rect("Metal2", spine.left, spine.bottom, spine.right, spine.top)
block.via_fill(spine, "Metal1", "Metal2")
ties(rl2.box.right + GAP, out.top + 0.3, spine.left, rl2.box.top)
ties(rf2.box.right + GAP, out.top + 0.3, rl2.box.left - GAP, rl2.box.top)
top_rail = block.rect("Metal1", rf2.box.right + GAP, rl2.box.top + 1.5, spine.right, spine.top)
block.rect("Metal1", rf2.box.right + GAP, out.top + 0.3, rl2.box.left - GAP, top_rail.top)

# VCCA: RL2's far end, and RC2's on Metal4 round the left
vcca_4 = rl2.pins("Metal1")[1]
vcca_pad = block.rect("Metal1", vcca_4.left, vcca_4.bottom, vcca_4.right, vcca_4.top + 0.6)
block.label("VCCA", "Metal1", vcca_pad.center().x, vcca_pad.center().y)
block.via_fill(vcca_pad, "Metal1", "Metal4")
vcca_low_pad = block.rect("Metal1", column_x - 1.0, vcca_2.bottom - 2.4, column_x + 1.0, vcca_2.top)
block.via_fill(vcca_low_pad, "Metal1", "Metal4")
route_x = cc12.box.right + 0.8
route_y = fbi_stack.top + 1.0
jog_x = vcas2.left + 2.6
jog_y = out_stack.top + 0.4
block.rect("Metal4", route_x, vcca_low_pad.bottom, vcca_low_pad.right, vcca_low_pad.top)
block.rect("Metal4", route_x, vcca_low_pad.bottom, route_x + 1.5, route_y + 1.5)
block.rect("Metal4", route_x, route_y, jog_x + 1.5, route_y + 1.5)
block.rect("Metal4", jog_x, route_y, jog_x + 1.5, jog_y + 1.5)
block.rect("Metal4", jog_x, jog_y, vcca_pad.right, jog_y + 1.5)
block.rect("Metal4", vcca_pad.left, jog_y, vcca_pad.right, vcca_pad.top)

block.write(GDS)
