# C bank layout

from bocsizer import banks
from bocsizer.layout.kit import Canvas, Switch, tap

PLATE_SPACE = 0.46
SWITCH_TOP = 4.0
GND_BUS = (2.6, 3.0)
STACK_Y = SWITCH_TOP + 0.35
MIM_BOTTOM = SWITCH_TOP + 1.2
MIM_PLATE_MARGIN = 0.6
TOP_PLATE_PATCH = 1.64
GATE_LABEL_Y = -1.0
DRAIN_OFFSET = 0.66


def draw(design, layout=None):
    canvas = Canvas("twd_cbank", layout)
    units = banks.cbank_units(design)

    # Order the slots as the decoder fills them
    slots = [units[k] for k in design.cbank.fill_order] + [units[banks.SMALL_UNIT]]
    largest = max(u.side_um for u in slots)
    pitch = largest + 2 * MIM_PLATE_MARGIN + PLATE_SPACE
    plates = []
    for slot, unit in enumerate(slots):
        cx = slot * pitch
        k = unit.index

        # Place the switch with its drain strip under the column centre
        switch = Switch(canvas, cx - DRAIN_OFFSET, SWITCH_TOP - unit.switch_w_um, unit.switch_w_um, unit.switch_l_um, 1)
        if abs(switch.drains[0].center().x - cx) > 1e-6:
            raise RuntimeError("the nmos PCell drew its drain strip elsewhere than DRAIN_OFFSET")
        switch.tap_strips(switch.sources, sum(GND_BUS) / 2)
        tap(canvas, switch.active.left - 0.8, sum(GND_BUS) / 2)
        switch.gate(GATE_LABEL_Y - 0.2)
        canvas.label("Metal2", f"g{k}", switch.gates[0].center().x, GATE_LABEL_Y)

        # Stack the drain up to the bottom plate
        drain = switch.drains[0]
        canvas.box("Metal1", drain.left, drain.top - 0.1, drain.right, STACK_Y)
        canvas.stack(cx, STACK_Y, "Metal1", "Metal5", 0.32, 0.32)

        # Place the MIM unit and join its bottom plate to the stack
        side = unit.side_um
        mim = canvas.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, cx - side / 2, MIM_BOTTOM)
        canvas.box("Metal5", cx - 0.3, STACK_Y - 0.19, cx + 0.3, MIM_BOTTOM - MIM_PLATE_MARGIN + 0.1)
        canvas.label("Metal5", f"cb{k}", cx, MIM_BOTTOM - MIM_PLATE_MARGIN + 0.3)
        plates.append(mim.bbox("TopMetal1"))

    # Join the top plates with one TopMetal1 bar over every plate the PCells drew
    left = min(p.left for p in plates)
    right = max(p.right for p in plates)
    bottom = min(min(p.bottom for p in plates), MIM_BOTTOM)
    top = max(max(p.top for p in plates), MIM_BOTTOM + TOP_PLATE_PATCH, MIM_BOTTOM + largest)
    canvas.box("TopMetal1", left, bottom, right, top)
    canvas.label("TopMetal1", "top", (left + right) / 2, (bottom + top) / 2)

    # Run the ground bus over every source and tap
    bus_left = -pitch / 2 - 0.2
    bus_right = (len(slots) - 1) * pitch + 0.6
    canvas.box("Metal2", bus_left, GND_BUS[0], bus_right, GND_BUS[1])
    canvas.label("Metal2", "gnd", bus_left + 0.3, sum(GND_BUS) / 2)
    return canvas
