# Common-mode kick bench

from pathlib import Path

from bocsizer import netlist
from bocsizer.benches import ac
from bocsizer.benches.common import (BenchError, bias_devices, check_point_code, number, read_table, show,
                                     whole)

DATA = "kick.dat"
POINT_DATA = "kick_point.dat"

# Kick both inputs together, so that only the common mode and the bias loop ring
KICK_V = 0.1
KICK_AT = 1e-9
KICK_EDGE = 10e-12
KICK_TOP = 20e-12
MAX_STEP = 20e-12
STOP = 40e-9

# Windows of the reference node's swing, in seconds
EARLY = (3e-9, 8e-9)
MIDDLE = (18e-9, 23e-9)
LATE = (35e-9, 40e-9)

# Read a late swing under the floor, twice ngspice's vntol, as settled. The kick must leave at least
# the least early swing on the reference node, or the bench is reading a node that the loop does not move.
FLOOR_V = 2e-6
EARLY_MIN_V = 1e-3
WINDOW_SAMPLES_MIN = 100


# Deck

def deck(design):
    """The kick bench: the ac bench's amplifier with a short common-mode pulse on both inputs."""
    pulse = (f"pulse(0 {number(KICK_V)} {number(KICK_AT)} {number(KICK_EDGE)} {number(KICK_EDGE)} "
             f"{number(KICK_TOP)} 1)")
    sources = [f"Vsource_p source_p 0 {pulse}", f"Vsource_n source_n 0 {pulse}"]
    lines = ac.circuit(design, "kick", sources)
    lines += [".options klu", ".control", "set num_threads=1", *analyses(design), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def point_columns(design):
    """Columns of the operating point file, in the order the deck writes them."""
    gates = netlist.gate_ports(design)
    return (["ccode", "rcode", "supply"] + [f"gate_{g}" for g in gates]
            + [f"vce_{name}" for name in bias_devices(design)])


def analyses(design):
    """One transient from the operating point, whose first sample gives the code and the bias devices' Vce."""
    gates = netlist.gate_ports(design)
    devices = bias_devices(design)
    nodes = sorted({"reference", "bias", "out_p", "out_n", "vddd", "ccode_value", "rcode_value", *gates,
                    *[node for pair in devices.values() for node in pair]})
    point = point_columns(design)
    lines = [
        "save " + " ".join(f"v({node})" for node in nodes),
        f"tran {number(MAX_STEP)} {number(STOP)} 0 {number(MAX_STEP)}",
        "let ccode = v(ccode_value)[0]",
        "let rcode = v(rcode_value)[0]",
        "let supply = v(vddd)[0]",
    ]
    lines += [f"let gate_{g} = v({g})[0]" for g in gates]
    lines += [f"let vce_{name} = v({collector})[0] - v({emitter})[0]"
              for name, (collector, emitter) in devices.items()]
    lines += [
        "let reference = v(reference)",
        "let common = (v(out_p) + v(out_n)) / 2",
        "setplot new",
        *[f"let {name} = tran1.{name}" for name in point],
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {POINT_DATA} {' '.join(point)}",
        "setplot tran1",
        f"wrdata {DATA} reference common",
    ]
    return lines


# Figures

def swing(rows, column, window):
    """Peak-to-peak of a column over the samples inside a window."""
    start, end = window
    values = [row[column] for row in rows if start <= row["time"] <= end]
    if len(values) < WINDOW_SAMPLES_MIN:
        raise BenchError(f"{len(values)} samples lie between {start * 1e9:g} ns and {end * 1e9:g} ns, "
                         f"fewer than {WINDOW_SAMPLES_MIN}")
    return max(values) - min(values)


def decay(middle, late):
    """The late swing over the middle one, 0 where the late swing is under the floor (settled)."""
    if late < FLOOR_V:
        return 0.0
    return late / max(middle, FLOOR_V)


def figures(point_rows, wave_rows, record):
    """Figures of the kick bench, after the code readback."""
    if len(point_rows) != 1:
        raise BenchError(f"the operating point file holds {len(point_rows)} rows, not 1")
    check_point_code(point_rows)
    row = point_rows[0]

    # Check that the run covers every window in rising time
    times = [r["time"] for r in wave_rows]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise BenchError("the transient's times do not rise")
    if times[-1] < LATE[1] * (1 - 1e-9):
        raise BenchError(f"the transient ends at {times[-1] * 1e9:g} ns, before {LATE[1] * 1e9:g} ns")

    early = swing(wave_rows, "reference", EARLY)
    if early < EARLY_MIN_V:
        raise BenchError(f"the kick moves the reference node by {early * 1e3:.4g} mV between "
                         f"{EARLY[0] * 1e9:g} ns and {EARLY[1] * 1e9:g} ns, under {EARLY_MIN_V * 1e3:g} mV")
    middle = swing(wave_rows, "reference", MIDDLE)
    late = swing(wave_rows, "reference", LATE)
    vce = [row[f"vce_{name}"] for name in bias_devices(record)]
    return [
        ("applied_ccode", whole(row["ccode"], "ccode")),
        ("applied_rcode", whole(row["rcode"], "rcode")),
        ("reference_early_mv", early * 1e3),
        ("reference_middle_mv", middle * 1e3),
        ("reference_late_mv", late * 1e3),
        ("decay", decay(middle, late)),
        ("common_late_mv", swing(wave_rows, "common", LATE) * 1e3),
        ("bias_vce_min_v", min(vce)),
        ("bias_vce_max_v", max(vce)),
    ]


def read_figures(data, record):
    """Figures from the waveform file and the operating point file beside it."""
    data = Path(data)
    point_rows = read_table(data.parent / POINT_DATA, point_columns(record))
    wave_rows = read_table(data, ["time", "reference", "common"])
    return figures(point_rows, wave_rows, record)


def report(data, record):
    for name, value in read_figures(data, record):
        show(name, value)
