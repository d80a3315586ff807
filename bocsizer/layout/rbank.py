# R bank layout

from bocsizer import banks
from bocsizer.layout.kit import VIA_ENDCAP, Canvas, Switch, tap

SWITCH_TOP = 4.0
GND_BUS = (2.1, 3.0)
DRAIN_Y = 3.6
RPPD_BOTTOM = 5.8
GATE_LABEL_Y = -1.0
TAP_ROOM = 1.2
COLUMN_GAP = 1.4
TOP_BUS_HEIGHT = 2.0


def terminals(canvas, resistor):
    """Fill both Metal1 terminals of an rppd with Via1; return them bottom first."""
    bottom, top = sorted(resistor.boxes("Metal1"), key=lambda b: b.bottom)
    for t in (bottom, top):
        canvas.via_array("Via1", t.left + VIA_ENDCAP, t.bottom + VIA_ENDCAP, t.right - VIA_ENDCAP, t.top - VIA_ENDCAP)
    return bottom, top


def draw(design, layout=None):
    canvas = Canvas("twd_rbank", layout)
    r = design.rbank
    x = 0.0
    rppd_top = RPPD_BOTTOM + r.branch_l_um

    # Draw one switched branch a bit
    for branch in banks.rbank_branches(design):
        k = branch.bit
        finger = branch.switch_w_um / branch.fingers
        switch = Switch(canvas, x + TAP_ROOM, SWITCH_TOP - finger, branch.switch_w_um, branch.switch_l_um, branch.fingers)
        switch.tap_strips(switch.sources, sum(GND_BUS) / 2)
        switch.tap_strips(switch.drains, DRAIN_Y)
        tap(canvas, x + 0.4, sum(GND_BUS) / 2)
        gate_x = switch.gate(GATE_LABEL_Y - 0.2)
        canvas.label("Metal2", f"r{k}", gate_x, GATE_LABEL_Y)

        # Place the resistor above its switch
        left = x + TAP_ROOM
        resistor = canvas.pcell("rppd", {"w": f"{branch.rppd_w_um}u", "l": f"{branch.rppd_l_um}u"}, left, RPPD_BOTTOM)
        lower, upper = terminals(canvas, resistor)
        drain_left = min(switch.drains[0].left - 0.1, lower.left)
        drain_right = max(switch.drains[-1].right + 0.1, lower.right)
        canvas.box("Metal2", drain_left, DRAIN_Y - 0.2, drain_right, lower.top)
        canvas.label("Metal2", f"rb{k}", (drain_left + drain_right) / 2, lower.center().y)
        top_bus = upper
        x = max(drain_right, switch.active.right) + COLUMN_GAP

    # Place the fixed resistor with its top terminal on the top bus
    left = x + TAP_ROOM
    fixed_bottom = rppd_top - r.fixed_l_um
    fixed = canvas.pcell("rppd", {"w": f"{r.fixed_w_um}u", "l": f"{r.fixed_l_um}u"}, left, fixed_bottom)
    lower, upper = terminals(canvas, fixed)
    right = lower.right
    canvas.box("Metal2", lower.left, GND_BUS[0], lower.right, lower.top)
    tap(canvas, left + 0.4, sum(GND_BUS) / 2)

    # Run the ground and top buses
    canvas.box("Metal2", 0.0, GND_BUS[0], right, GND_BUS[1])
    canvas.label("Metal2", "gnd", 0.3, sum(GND_BUS) / 2)
    canvas.box("Metal2", TAP_ROOM, top_bus.bottom, right, top_bus.bottom + TOP_BUS_HEIGHT)
    canvas.label("Metal2", "top", right - 0.5, top_bus.bottom + TOP_BUS_HEIGHT / 2)
    return canvas
