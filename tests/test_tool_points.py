# Sizing tool at other design points

import time

import pytest
from conftest import CASES, ROOT

from bocsizer import amplifier, benchmark, design, device, netlist

POINTS = CASES / "points"
SCHEMATIC_CELLS = ("twd_cbank", "twd_rbank", "twd_cell")

# One design point a corner, each at the code where the extracted cell's bandwidth error was largest
RUNS = [
    ("eight_stages_low_z", "tt", 0, 31),
    ("five_stages", "slow_hot", 0, 31),
    ("seven_stages", "fast_cold", 0, 31),
]


@pytest.mark.parametrize("point, corner_name, ccode, rcode", RUNS)
def test_tool_follows_the_schematic_bench(tmp_path, point, corner_name, ccode, rcode):
    record = design.load(POINTS / f"{point}.toml")
    corner = next(c for c in device.read_corners(ROOT / device.LIMITS) if c.name == corner_name)

    # Simulate the ac bench on the schematic cells
    cells = tmp_path / "cells"
    netlist.write_cells(record, cells, SCHEMATIC_CELLS)
    included = tmp_path / "schematic.spice"
    included.write_text("".join(f".include {cells / name}.spice\n" for name in SCHEMATIC_CELLS))
    print(f"{point} at {corner_name}, ccode {ccode} rcode {rcode}: running the ac bench")
    figures, spice_s = benchmark.simulate((str(record.path), corner, ccode, rcode, str(included), str(tmp_path / "bench")))

    # Predict the same amplifier with no parasitics
    started = time.perf_counter()
    predicted = amplifier.predict(record, corner, device.corner_header(corner), ccode, rcode, tmp_path / "tool")
    tool_s = time.perf_counter() - started
    gain_error = predicted.gain_db - figures["gain_db"]
    bandwidth_error = (predicted.bw_ghz / figures["bw_ghz"] - 1) * 100
    print(f"gain {predicted.gain_db:.2f} dB against {figures['gain_db']:.2f} dB ({gain_error:+.2f} dB), "
          f"bandwidth {predicted.bw_ghz:.1f} GHz against {figures['bw_ghz']:.1f} GHz ({bandwidth_error:+.1f} %), "
          f"tool {tool_s:.1f} s, ngspice {spice_s:.1f} s")
    assert abs(gain_error) <= benchmark.GAIN_BOUND_DB
    assert abs(bandwidth_error) <= benchmark.BANDWIDTH_BOUND_PCT
