# Unit cell layout

import klayout.db as db

from bocsizer.layout import cbank, rbank
from bocsizer.layout.kit import LAYERS, Canvas, Placed, snap
from bocsizer.netlist import HALVES

# Floorplan of the upper half, which the lower half mirrors about y = 0
BANK_GAP = 1.0
DEVICE_GAP = 0.6
NPN_GAP = 0.4
EDGE_MARGIN = 0.6
SPINE_WIDTH = 2.0
SPINE_GAP = 1.0
AXIS_OVERLAP = 0.5
PORT_INSET = 0.5

# Spacings kept here, some above the rules' minimum
METAL_SPACE = 0.6
WIDE_METAL_SPACE = 0.24
TOP_METAL_SPACE = 1.64
MIM_CLEAR = 0.7
OVERLAP = 0.05

# Wiring
EMITTER_LANDING = 2.5
VIA_ROW_DROP = 0.145
BASE_PAD_HEIGHT = 0.42
INPUT_GAP = 0.8
INPUT_WIDTH = 0.8
STACK_SIDE = 2.4
STUB_HALF_WIDTH = 0.15
TAP_HALF = 0.31
TAP_REACH = 0.42
TAP_CENTRE = 0.39
TAP_OFFSET = 1.0


def variant(layout, device, params):
    cell = layout.create_cell(device, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise RuntimeError(f"the SG13_dev library has no PCell {device}")
    return cell


def place(canvas, cell, x, y):
    trans = db.DCplxTrans(1, 0, False, db.DVector(snap(x), snap(y)))
    canvas.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return Placed(canvas, cell, trans)


def boxes(layout, cell, name, trans=None):
    """Every box of a cell and its children on one layer, in the parent's microns when trans is given."""
    number, datatype = LAYERS[name]
    trans = trans or db.DCplxTrans()
    found = [it.shape().dbbox().transformed(it.dtrans()).transformed(trans)
             for it in cell.begin_shapes_rec(layout.layer(number, datatype))]
    if not found:
        raise RuntimeError(f"{cell.name} draws nothing on {name}")
    return found


def extent(found):
    box = db.DBox()
    for b in found:
        box += b
    return box


def strip_labels(canvas):
    """Erase the text shapes of a child cell and return their positions by text."""
    found = {}
    for index in canvas.layout.layer_indexes():
        shapes = canvas.top.shapes(index)
        texts = [shape for shape in shapes.each() if shape.is_text()]
        for shape in texts:
            text = shape.dtext
            found[text.string] = db.DPoint(text.x, text.y)
            shapes.erase(shape)
    return found


def shape_under(canvas, name, point):
    """The largest box of a cell's own shapes on one layer that holds a point."""
    best = None
    for shape in canvas.top.shapes(canvas.layer(name)).each():
        box = shape.dbbox()
        if box.contains(point) and (best is None or box.area() > best.area()):
            best = box
    if best is None:
        raise RuntimeError(f"{canvas.top.name} has no {name} shape under ({point.x:.3f}, {point.y:.3f})")
    return best


def widest(canvas, device):
    """The bounding box of a cell's widest instance of one PCell."""
    found = [inst.dbbox() for inst in canvas.top.each_inst() if inst.cell.basic_name() == device]
    if not found:
        raise RuntimeError(f"{canvas.top.name} holds no {device}")
    return max(found, key=lambda b: b.width())


def strips(placed):
    """Collector and base Metal1 strips of a placed npn13G2."""
    found = [b for b in placed.boxes("Metal1") if b.width() > 3 * b.height()]
    if len(found) != 2:
        raise RuntimeError(f"npn13G2 drew {len(found)} Metal1 strips, not a collector and a base")
    base, collector = sorted(found, key=lambda b: b.bottom)
    return collector, base


def clear_of(edge, mims, direction):
    """Move a TopMetal1 edge (direction +1 right, -1 left) until it keeps MIM_CLEAR from every MIM."""
    moved = True
    while moved:
        moved = False
        for mim in mims:
            if mim.left - MIM_CLEAR < edge < mim.right + MIM_CLEAR:
                edge = mim.right + MIM_CLEAR if direction > 0 else mim.left - MIM_CLEAR
                moved = True
    return snap(edge)


def apart(first, second, space, what):
    gap = max(second.left - first.right, first.left - second.right, second.bottom - first.top, first.bottom - second.top)
    if gap < space - 1e-9:
        raise RuntimeError(f"{what} are {gap:.3f} um apart, less than {space:g} um")


def draw_half(design, c):
    layout = c.layout
    cell = design.cell
    nets = {}

    # Draw the banks and take their texts off
    cb = cbank.draw(design, layout)
    rb = rbank.draw(design, layout)
    c_texts = strip_labels(cb)
    r_texts = strip_labels(rb)

    # Raise the C bank so that its gate stubs end on the axis
    c_trans = db.DCplxTrans(1, 0, False, db.DVector(0, -shape_under(cb, "Metal2", c_texts["g0"]).bottom))
    c.top.insert(db.DCellInstArray(cb.top.cell_index(), c_trans))
    c_box = cb.top.dbbox().transformed(c_trans)

    # Turn the R bank over in x so that its fixed resistor faces the C bank
    r_native = rb.top.dbbox()
    r_shift = db.DVector(snap(c_box.right + BANK_GAP + r_native.right), -shape_under(rb, "Metal2", r_texts["r0"]).bottom)
    r_trans = db.DCplxTrans(1, 180, True, r_shift)
    c.top.insert(db.DCellInstArray(rb.top.cell_index(), r_trans))
    r_box = r_native.transformed(r_trans)

    # Find the bank shapes to join
    c_bar = shape_under(cb, "TopMetal1", c_texts["top"]).transformed(c_trans)
    c_ground = shape_under(cb, "Metal2", c_texts["gnd"]).transformed(c_trans)
    r_bus = shape_under(rb, "Metal2", r_texts["top"]).transformed(r_trans)
    r_ground = shape_under(rb, "Metal2", r_texts["gnd"]).transformed(r_trans)
    r_fixed = widest(rb, "rppd").transformed(r_trans)
    c_mims = boxes(layout, cb.top, "MIM", c_trans)
    c_metal5_top = extent(boxes(layout, cb.top, "Metal5", c_trans)).top
    stubs = {}
    for texts, trans in ((c_texts, c_trans), (r_texts, r_trans)):
        for name, point in texts.items():
            if name[0] in "gr" and name[1:].isdigit():
                stubs[name] = trans.trans(point).x

    # Place Q2 beside the R bank with its emitter level with the top bus
    q2_cell = variant(layout, "npn13G2", {"Nx": cell.q2_nx})
    q2_emitter = extent(boxes(layout, q2_cell, "Metal2"))
    q2 = place(c, q2_cell, r_box.left - DEVICE_GAP - q2_cell.dbbox().right, r_bus.center().y - q2_emitter.center().y)
    q2_box = q2_cell.dbbox().transformed(q2.trans)
    e2 = q2.bbox("Metal2")
    c2, b2 = strips(q2)

    # Place Q1 over Q2
    q1_cell = variant(layout, "npn13G2", {"Nx": cell.q1_nx})
    q1 = place(c, q1_cell, q2.trans.disp.x, q2_box.top + NPN_GAP - q1_cell.dbbox().bottom)
    q1_box = q1_cell.dbbox().transformed(q1.trans)
    e1 = q1.bbox("Metal2")
    c1, b1 = strips(q1)

    # Join Q2's collector to Q1's emitter with one Metal2 plate
    middle = c.box("Metal2", max(c2.left, e1.left), c2.center().y - VIA_ROW_DROP, min(c2.right, e1.right), e1.top)
    apart(middle, e2, WIDE_METAL_SPACE, "Q2's collector plate and emitter strap")
    c.cut("Metal1", c2, middle)
    nets["m"] = middle.center()

    # Join the emitter to the R bank's top bus on Metal3 to Metal5
    joint = db.DBox(e2.left, min(r_bus.bottom, e2.bottom), r_bus.left + EMITTER_LANDING, max(r_bus.top, e2.top))
    if joint.top > middle.bottom:
        raise RuntimeError("the emitter joint would run under Q2's collector plate")
    for name in ("Metal3", "Metal4", "Metal5"):
        c.box(name, joint.left, joint.bottom, joint.right, joint.top)
    c.cut("Metal2", e2, joint)
    c.cut("Metal3", joint)
    c.cut("Metal4", joint)
    nets["e"] = e2.center()

    # Join the emitter strap straight to the top bus on Metal2 as well
    c.box("Metal2", e2.right - OVERLAP, e2.bottom, r_bus.left + OVERLAP, e2.top)

    # Double the top bus with Metal3 along its whole length
    c.box("Metal3", r_bus.left, r_bus.bottom, r_bus.right, r_bus.top)
    c.cut("Metal2", r_bus)

    # Drop a TopMetal1 strap from the emitter onto the C bank's top-plate bar
    drop = c.box("Metal5", e2.left, c_metal5_top + METAL_SPACE, e2.right, joint.top)
    strap = c.box("TopMetal1", clear_of(e2.left, c_mims, +1), c_bar.bottom, clear_of(e2.right, c_mims, -1), joint.top)
    if strap.width() < TOP_METAL_SPACE:
        raise RuntimeError(f"the emitter's TopMetal1 strap is only {strap.width():.3f} um wide")
    c.cut("Metal5", drop, strap)

    # Bring Q2's base out left of the devices
    input_left = e2.left - INPUT_GAP - INPUT_WIDTH
    base_pad = c.box("Metal1", input_left, b2.top - BASE_PAD_HEIGHT, b2.left + OVERLAP, b2.top)

    # Stack Q1's base up to Metal5 left of the input strap
    right = input_left - METAL_SPACE
    pad = c.plates("Metal1", "Metal5", right - STACK_SIDE, b1.center().y - STACK_SIDE / 2, right, b1.center().y + STACK_SIDE / 2)
    c.box("Metal1", pad.right - OVERLAP, b1.bottom, b1.left + OVERLAP, b1.top)
    nets["b"] = pad.center()

    # Place the decoupling MIM left of the stack, clear of the C bank's bar
    side = f"{cell.decoupling_side_um:g}u"
    mim_cell = variant(layout, "cmim", {"w": side, "l": side})
    mim_plate = extent(boxes(layout, mim_cell, "Metal5"))
    bottom = max(c_bar.top + TOP_METAL_SPACE, c_metal5_top + METAL_SPACE)
    mim = place(c, mim_cell, pad.left - METAL_SPACE - mim_plate.right, bottom - mim_plate.bottom)
    plate = mim.bbox("Metal5")

    # Cover the whole bottom plate with TopMetal1, because a TopMetal1 edge must keep 0.6 um from the MIM (MIM.e)
    c.box("TopMetal1", plate.left, plate.bottom, plate.right, plate.top)
    arm = c.box("TopMetal1", plate.right - OVERLAP, pad.bottom, pad.right, pad.top)
    c.cut("Metal5", pad, arm)
    apart(arm, strap, TOP_METAL_SPACE, "Q1's base arm and the emitter strap")
    apart(plate, strap, TOP_METAL_SPACE, "the decoupling plate and the emitter strap")

    # Stack the base net down again left of the MIM
    right = plate.left - METAL_SPACE
    middle_y = plate.center().y
    left_pad = c.plates("Metal1", "Metal5", right - STACK_SIDE, middle_y - STACK_SIDE / 2, right, middle_y + STACK_SIDE / 2)
    left_arm = c.box("TopMetal1", left_pad.left, left_pad.bottom, plate.left + OVERLAP, left_pad.top)
    c.cut("Metal5", left_pad, left_arm)

    # Place the damping resistor with its upper terminal level with that stack
    damp_cell = variant(layout, "rppd", {"w": f"{cell.damp_w_um:g}u", "l": f"{cell.damp_l_um:g}u"})
    lower, upper = sorted(boxes(layout, damp_cell, "Metal1"), key=lambda b: b.bottom)
    damp = place(c, damp_cell, left_pad.left - DEVICE_GAP - damp_cell.dbbox().right, left_pad.center().y - upper.center().y)
    lower, upper = (b.transformed(damp.trans) for b in (lower, upper))
    c.box("Metal1", upper.right - OVERLAP, upper.bottom, left_pad.left + OVERLAP, upper.top)

    # Tie each npn's substrate beside it to the MIM's bottom plate
    tap_cell = variant(layout, "ptap1", {})
    tap_x = q2_box.left - DEVICE_GAP - TAP_REACH
    for y in (q2_box.bottom + TAP_OFFSET, q1_box.top - TAP_OFFSET):
        place(c, tap_cell, tap_x - TAP_CENTRE, y - TAP_CENTRE)
        tap = c.plates("Metal1", "Metal5", tap_x - TAP_HALF, y - TAP_HALF, tap_x + TAP_HALF, y + TAP_HALF)
        c.box("Metal5", plate.right - OVERLAP, tap.bottom, tap.right, tap.top)
        apart(tap, pad, METAL_SPACE, "a substrate tap and Q1's base stack")

    # Set the outer edge above everything
    edge = snap(max(plate.top, q1_box.top, extent([damp.cell.dbbox().transformed(damp.trans)]).top) + EDGE_MARGIN)

    # Run the spines from across the axis to the outer edge: gnd on Metal4 at both ends, vcas on Metal3 outside
    gnd_left = c_box.left - EDGE_MARGIN - SPINE_WIDTH
    spines = {
        "gnd": c.box("Metal4", gnd_left, -AXIS_OVERLAP, gnd_left + SPINE_WIDTH, edge),
        "gnd_right": c.box("Metal4", r_box.right + EDGE_MARGIN, -AXIS_OVERLAP, r_box.right + EDGE_MARGIN + SPINE_WIDTH, edge),
        "vcas": c.box("Metal3", gnd_left - SPINE_GAP - SPINE_WIDTH, -AXIS_OVERLAP, gnd_left - SPINE_GAP, edge),
    }

    # Run the output plate and the input strap to the outer edge
    output = c.box("Metal2", c1.left, c1.center().y - VIA_ROW_DROP, c1.right, edge)
    apart(output, e1, WIDE_METAL_SPACE, "Q1's collector plate and emitter strap")
    c.cut("Metal1", c1, output)
    strap_in = c.box("Metal2", input_left, base_pad.bottom, input_left + INPUT_WIDTH, edge)
    c.cut("Metal1", base_pad, strap_in)
    for other, what in ((middle, "Q2's collector plate"), (output, "Q1's collector plate"), (pad, "Q1's base stack")):
        apart(strap_in, other, METAL_SPACE, f"the input strap and {what}")

    # Tie the MIM's bottom plate to the left gnd spine on Metal5
    ground_bar = c.box("Metal5", spines["gnd"].left, plate.top - SPINE_WIDTH, plate.left + OVERLAP, plate.top)
    c.cut("Metal4", spines["gnd"], ground_bar)
    apart(ground_bar, left_pad, METAL_SPACE, "the MIM's ground bar and the resistor's base stack")

    # Run vcas from the resistor's lower terminal to its spine on Metal2
    feed = c.box("Metal2", spines["vcas"].left, lower.bottom - 0.1, lower.right, lower.top + 0.1)
    c.cut("Metal1", lower, feed)
    c.cut("Metal2", feed, spines["vcas"])

    # Join the banks' ground buses and tie them to a Metal4 strap along the axis
    bridge = c.box("Metal2", c_ground.right - OVERLAP, max(c_ground.bottom, r_ground.bottom),
                   r_ground.left + OVERLAP, min(c_ground.top, r_ground.top))
    if bridge.height() < 0.2:
        raise RuntimeError("the banks' ground buses do not overlap in height")
    axis_top = max(c_ground.top, r_ground.top) + OVERLAP
    axis = c.box("Metal4", spines["gnd"].left, -AXIS_OVERLAP, spines["gnd_right"].right, axis_top)
    for bus in (c_ground, r_ground):
        c.box("Metal3", bus.left, bus.bottom, bus.right, bus.top)
        c.cut("Metal2", bus)
        c.cut("Metal3", bus, axis)

    # Join each gate stub to its mirror image across the axis
    for x in stubs.values():
        c.box("Metal2", x - STUB_HALF_WIDTH, -AXIS_OVERLAP, x + STUB_HALF_WIDTH, AXIS_OVERLAP)

    ports = {
        "base": (strap_in.center().x, edge - PORT_INSET),
        "collector": (output.center().x, edge - PORT_INSET),
        "vcas": (spines["vcas"].center().x, edge - PORT_INSET),
        "gnd": (r_fixed.center().x, 0),
    }
    return {"nets": nets, "ports": ports, "stubs": stubs}


def draw(design, layout=None):
    canvas = Canvas("twd_cell", layout)
    half = Canvas("twd_cell_half", canvas.layout)
    drawn = draw_half(design, half)

    # Instance the half twice, the lower one mirrored about the axis
    canvas.top.insert(db.DCellInstArray(half.top.cell_index(), db.DCplxTrans()))
    canvas.top.insert(db.DCellInstArray(half.top.cell_index(), db.DCplxTrans(1, 0, True, db.DVector(0, 0))))

    # Label the ports and inner nets of each half
    for sign, (base, collector, suffix) in zip((1, -1), HALVES):
        for name, role in ((base, "base"), (collector, "collector")):
            x, y = drawn["ports"][role]
            canvas.label("Metal2", name, x, sign * y)
        for net, layer in (("e", "Metal2"), ("m", "Metal2"), ("b", "TopMetal1")):
            point = drawn["nets"][net]
            canvas.label(layer, f"{net}{suffix}", point.x, sign * point.y)

    # Label the shared ports
    x, y = drawn["ports"]["vcas"]
    canvas.label("Metal3", "vcas", x, y)
    for name, x in sorted(drawn["stubs"].items()):
        canvas.label("Metal2", name, x, 0)

    # Put gnd on the axis strap between the fixed resistors, because the extracted netlist takes its ground
    # node at the label and most of the emitter current returns there
    x, y = drawn["ports"]["gnd"]
    canvas.label("Metal4", "gnd", x, y)
    return canvas
