# Drive bench

import pytest

from bocsizer import logic
from bocsizer.benches import common, drive

SUPPLY = 1.08
TIMES = [k * 1e-10 for k in range(12)]


def ramp(start, length):
    """A line that rises linearly from 0 at start (in steps of 0.1 ns) over length steps."""
    return [SUPPLY * min(1.0, max(0.0, (k - start) / length)) for k in range(len(TIMES))]


def rows(record, lengths):
    _, outputs = logic.decoder_ports(record)
    waves = {name: ramp(1, lengths.get(name, 2)) for name in outputs}
    return [dict(time=t, vddd=SUPPLY, **{name: waves[name][k] for name in outputs}) for k, t in enumerate(TIMES)]


def figures(record, table):
    return dict(drive.figures(table, record))


def test_every_line_is_read(real_design):
    found = figures(real_design, rows(real_design, {}))
    print(found)
    assert found["lines_checked"] == 21
    assert found["rise_g0_ns"] == pytest.approx(0.16)
    assert found["rise_max_ns"] == pytest.approx(0.16)


@pytest.mark.parametrize("slow, fast", [("g3", "r4"), ("r4", "g3")])
def test_slowest_line_wins_in_either_order(real_design, slow, fast):
    found = figures(real_design, rows(real_design, {slow: 8, fast: 4}))
    print(f"{slow} over 8 steps, {fast} over 4: {found['rise_max_ns']:.3f} ns on {found['slowest_line']}")
    assert found["slowest_line"] == slow
    assert found["rise_max_ns"] == pytest.approx(0.64)


def test_a_line_that_stays_low_fails_with_its_name(real_design):
    table = rows(real_design, {})
    for row in table:
        row["r2"] = 0.05
    with pytest.raises(common.BenchError, match="r2: the line ends at 0.050 V"):
        drive.figures(table, real_design)


def test_a_line_just_under_90_percent_fails(real_design):
    table = rows(real_design, {})
    for row in table:
        row["g9"] = min(row["g9"], 0.9 * SUPPLY - 1e-3)
    with pytest.raises(common.BenchError, match="g9: the line ends at 0.971 V, below 0.972 V"):
        drive.figures(table, real_design)


def test_no_supply_fails(real_design):
    table = rows(real_design, {})
    table[-1]["vddd"] = 0.0
    with pytest.raises(common.BenchError, match="VDDD reads 0.0 V"):
        drive.figures(table, real_design)


def test_missing_line_column_fails(real_design, tmp_path):
    _, outputs = logic.decoder_ports(real_design)
    path = tmp_path / drive.DATA
    header = ["time", "vddd"] + outputs[:-1]
    path.write_text(" ".join(header) + "\n" + " ".join("0" for _ in header) + "\n")
    with pytest.raises(common.BenchError, match="lacks the columns r4"):
        drive.report(path, real_design)


def test_garbled_line_fails(real_design, tmp_path):
    _, outputs = logic.decoder_ports(real_design)
    path = tmp_path / drive.DATA
    header = ["time", "vddd"] + outputs
    path.write_text(" ".join(header) + "\n" + " ".join(["0"] * (len(header) - 1) + ["1.0V"]) + "\n")
    with pytest.raises(common.BenchError, match="line 2 does not parse"):
        drive.report(path, real_design)


def test_deck_loads_every_line_and_steps_every_input(real_design):
    deck = drive.deck(real_design)
    inputs, outputs = logic.decoder_ports(real_design)
    for name in outputs:
        assert f"Xload_{name} 0 {name} 0 0 sg13_lv_nmos" in deck
        assert f"Cbus_{name} {name} 0 200f" in deck
    for name in inputs:
        assert f"V{name} {name} 0 pwl(" in deck
    assert "Xload_r4 0 r4 0 0 sg13_lv_nmos w=32u l=0.13u ng=8 m=16" in deck
    assert "Xload_g15 0 g15 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=12" in deck
    assert "Vvcc vcc 0 {vdd}" in deck


# Rise time reading

def test_rise_of_a_ramp():
    times = [0, 1e-9, 2e-9, 3e-9]
    assert drive.rise_ns(times, [0, 0, 1.0, 1.0], 1.0) == pytest.approx(0.8)


def test_rise_takes_the_last_edge():
    times = [k * 1e-10 for k in range(8)]
    levels = [0, 0.5, 0, 0, 0.2, 0.6, 1.0, 1.0]
    assert drive.rise_ns(times, levels, 1.0) == pytest.approx(0.575 - 0.35)


@pytest.mark.parametrize("levels, message", [
    ([0, 0.5, 0.89, 0.89], "ends at 0.890 V"),
    ([0, 1.0, 1.0, 0.0], "ends at 0.000 V"),
    ([1.0, 1.0, 1.0, 1.0], "never rises through 0.100 V"),
    ([0, 1.0, 1.0], "4 times against 3 levels"),
])
def test_rise_of_a_line_that_does_not_settle_high_fails(levels, message):
    with pytest.raises(common.BenchError, match=message):
        drive.rise_ns([0, 1e-9, 2e-9, 3e-9], levels, 1.0)
