# Drive bench

import re
import time

import pytest
from conftest import pwl_level, pwl_sources

from test_decoder import slow_hot

from bocsizer import banks, device, logic, netlist
from bocsizer.benches import common, drive

SUPPLY = 1.08
TIMES = [k * 1e-10 for k in range(31)]
HIGH = common.GATE_HIGH * SUPPLY
LOW = common.GATE_LOW * SUPPLY
NUDGE = 1e-3
SAMPLE = 1e-10

# ngspice's meas and the reader see the same samples, so they agree to well within 1 mV
MEASURE_MV = 1.0


def ramp(start, length):
    """A line that rises linearly from 0 at start (in steps of 0.1 ns) over length steps."""
    return [SUPPLY * min(1.0, max(0.0, (k - start) / length)) for k in range(len(TIMES))]


def rows(record, lengths):
    _, outputs = logic.decoder_ports(record)
    waves = {name: ramp(1, lengths.get(name, 2)) for name in outputs}
    return [dict(time=t, vddd=SUPPLY, **{name: waves[name][k] for name in outputs}) for k, t in enumerate(TIMES)]


def figures(record, table):
    return dict(drive.rise_figures(table, record))


def segments():
    """Each segment of the update run as its start, end and ccode."""
    timing = drive.TIMING
    starts = [0.0] + [timing.update_start(index) for index in range(len(drive.UPDATES))]
    codes = [drive.UPDATES[0][0]] + [after for _, after in drive.UPDATES]
    return list(zip(starts, starts[1:] + [timing.stop], codes))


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
        drive.rise_figures(table, real_design)


def test_a_line_just_under_90_percent_fails(real_design):
    table = rows(real_design, {})
    for row in table:
        row["g9"] = min(row["g9"], 0.9 * SUPPLY - 1e-3)
    with pytest.raises(common.BenchError, match="g9: the line ends at 0.971 V, below 0.972 V"):
        drive.rise_figures(table, real_design)


def test_no_supply_fails(real_design):
    table = rows(real_design, {})
    table[-1]["vddd"] = 0.0
    with pytest.raises(common.BenchError, match="VDDD reads 0.0 V"):
        drive.rise_figures(table, real_design)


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


def test_rise_data_that_stops_early_fails(real_design):
    timing = drive.TIMING
    table = rows(real_design, {})
    table[-1]["time"] = timing.rise_end - timing.rise_max_step
    print(f"rise data to {table[-1]['time'] * 1e9:g} ns: {figures(real_design, table)['rise_max_ns']:.3f} ns")
    table[-1]["time"] -= 1e-13
    with pytest.raises(common.BenchError, match="the rise run's data ends at 2.995 ns, before its end at 3.000 ns"):
        drive.rise_figures(table, real_design)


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


def control(deck):
    return deck[deck.index(".control\n"):].splitlines()


def update_sources(deck):
    """Each input's PWL points in the update run, from the control section, with supply read as SUPPLY."""
    found = {}
    for line in control(deck):
        composed = re.match(r"compose update_(\w+) values (.+)$", line)
        if composed:
            words = composed.group(2).split()
            found[composed.group(1)] = [(float(moment), SUPPLY if level == "supply" else float(level))
                                        for moment, level in zip(words[::2], words[1::2])]
    return found


def check_edges(points, name):
    """Check that every edge takes 20 ps."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            assert t1 - t0 == pytest.approx(drive.TIMING.edge), name


def test_deck_steps_every_input_high_in_the_rise_run(real_design):
    sources = pwl_sources(drive.deck(real_design), SUPPLY)
    inputs, _ = logic.decoder_ports(real_design)
    assert sorted(sources) == sorted(f"V{name}" for name in inputs)
    for name in inputs:
        points = sources[f"V{name}"]
        assert points == [(0.0, 0.0), (1e-10, 0.0), (1.2e-10, SUPPLY)], name
        check_edges(points, name)


def test_deck_sets_each_code_in_the_update_run(real_design):
    deck = drive.deck(real_design)
    inputs, _ = logic.decoder_ports(real_design)
    sources = update_sources(deck)
    print(f"rcode {drive.RCODE}, "
          + ", ".join(f"ccode {ccode} from {start * 1e9:g} ns" for start, _, ccode in segments()))
    assert [ccode for _, _, ccode in segments()] == [15, 16, 15] and drive.RCODE == 16
    assert sorted(sources) == sorted(inputs)
    for name in inputs:
        points = sources[name]
        assert points[0][0] == 0.0
        for start, end, ccode in segments():
            assert pwl_level(points, (start + end) / 2) == SUPPLY * banks.code_bits(ccode, drive.RCODE)[name], name
        check_edges(points, name)
        assert f"alter @v{name}[pwl] = update_{name}" in control(deck)


def test_deck_runs_the_rise_at_5_ps_then_the_updates(real_design):
    timing = drive.TIMING
    lines = control(drive.deck(real_design))
    runs = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    writes = [k for k, line in enumerate(lines) if line.startswith("wrdata ")]
    alters = [k for k, line in enumerate(lines) if line.startswith(("let supply", "compose ", "alter "))]
    print("\n".join(lines[k] for k in runs))
    step = common.number(timing.update_max_step)
    assert [lines[k] for k in runs] == ["tran 5e-12 3e-09 0 5e-12", f"tran {step} 7.5e-09 0 {step}"]
    assert [lines[k].split()[1] for k in writes] == [drive.DATA, drive.UPDATE_DATA]
    assert runs[0] < writes[0] < min(alters) and max(alters) < runs[1] < writes[1]
    assert timing.rise_end == 3e-9 and timing.rise_max_step == 5e-12
    assert timing.update_settle == 3.5e-9 and timing.rise_max_step < timing.update_max_step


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


# Rows of the update run

def code_levels(record, ccode):
    """Each line's level at a ccode and the bench's rcode, by the decoder's table."""
    _, outputs = logic.decoder_ports(record)
    bits = banks.gate_levels(record, ccode) + tuple(drive.RCODE >> k & 1 for k in range(record.rbank.bits))
    return {name: SUPPLY * bit for name, bit in zip(outputs, bits)}


def run_rows(record):
    """Rows of the update run, a sample every 0.1 ns: the lines start at ccode 15, and both updates follow.
    A line moves halfway at a segment's second sample and wholly at its third."""
    timing = drive.TIMING
    _, outputs = logic.decoder_ports(record)
    table = []
    old = code_levels(record, drive.UPDATES[0][0])
    for start, end, ccode in segments():
        new = code_levels(record, ccode)
        for j in range(round((end - start) / SAMPLE)):
            share = min(j, 2) / 2
            table.append(dict(time=start + j * SAMPLE, vddd=SUPPLY,
                              **{name: old[name] + share * (new[name] - old[name]) for name in outputs}))
        old = new
    table.append(dict(time=timing.stop, vddd=SUPPLY, **old))
    return table


def span(table, index):
    """The rows of one update's span, from its input edge on."""
    start = drive.TIMING.update_start(index)
    return [row for row in table if start <= row["time"] < start + drive.TIMING.update_settle]


def update_figures(record, table):
    values, notes = drive.update_figures(table, record)
    print("\n".join(notes))
    return dict(values), notes


def write_table(path, table, columns):
    lines = [" ".join(columns)] + [" ".join(f"{row[name]:.10e}" for name in columns) for row in table]
    path.write_text("\n".join(lines) + "\n")


def holding(record, line, level):
    """Whether a line holds level (1 high, 0 low) through both updates."""
    return all(code_levels(record, ccode)[line] == SUPPLY * level for ccode in (15, 16))


# Update figures

def test_a_clean_run_settles_without_hold_errors(real_design):
    found, notes = update_figures(real_design, run_rows(real_design))
    assert found["hold_errors"] == 0
    assert found["hold_pairs_checked"] == 38
    assert found["hold_high_min_v"] == SUPPLY
    assert found["hold_low_max_v"] == 0.0
    assert found["settle_15_16_g7_ns"] == pytest.approx(0.18)
    assert found["settle_16_15_g15_ns"] == pytest.approx(0.18)
    assert found["settle_15_16_g3_ns"] == 0.0
    assert found["settle_16_15_r4_ns"] == 0.0
    assert found["update_settle_max_ns"] == pytest.approx(0.18)
    assert len([name for name in found if name.startswith("settle_")]) == 42


def test_report_reads_each_run_from_its_own_file(real_design, tmp_path, capsys):
    _, outputs = logic.decoder_ports(real_design)
    columns = ["time", "vddd"] + outputs
    write_table(tmp_path / drive.DATA, rows(real_design, {"g7": 4}), columns)
    table = run_rows(real_design)
    span(table, 1)[12]["g7"] = 0.5 * SUPPLY
    write_table(tmp_path / drive.UPDATE_DATA, table, columns)
    drive.report(tmp_path / drive.DATA, real_design)
    out = capsys.readouterr().out
    print(out)

    # g7 rises over four samples in the rise run, and falls late after the second update
    assert "rise_max_ns = 0.32\n" in out
    assert "drive: the slowest line is g7\n" in out
    assert "settle_16_15_g7_ns = 1.28\n" in out
    assert "update_settle_max_ns = 1.28\n" in out


@pytest.mark.parametrize("level, errors", [(HIGH - NUDGE, 1), (HIGH + NUDGE, 0)])
def test_a_line_holding_high_beside_90_percent(real_design, level, errors):
    assert holding(real_design, "g3", 1)
    table = run_rows(real_design)
    span(table, 0)[5]["g3"] = level
    found, notes = update_figures(real_design, table)
    print(f"g3 at {level:.4f} V against {HIGH:.4f} V: {found['hold_errors']} errors")
    assert found["hold_errors"] == errors
    assert found["hold_high_min_v"] == level
    assert found["hold_15_16_g3_v"] == level
    assert found["hold_16_15_g3_v"] == SUPPLY
    assert notes[0] == (f"the deepest excursion is on g3, which holds high through the update 15 to 16 "
                        f"and reaches {level:.3f} V")
    assert (found["settle_15_16_g3_ns"] > 0) == bool(errors)


@pytest.mark.parametrize("line, level, errors", [
    ("g10", LOW + NUDGE, 1), ("g10", LOW - NUDGE, 0), ("r2", LOW + NUDGE, 1), ("r2", LOW - NUDGE, 0),
])
def test_a_line_holding_low_beside_10_percent(real_design, line, level, errors):
    assert holding(real_design, line, 0)
    table = run_rows(real_design)
    span(table, 1)[8][line] = level
    found, notes = update_figures(real_design, table)
    print(f"{line} at {level:.4f} V against {LOW:.4f} V: {found['hold_errors']} errors")
    assert found["hold_errors"] == errors
    assert found["hold_low_max_v"] == level
    assert found[f"hold_16_15_{line}_v"] == level
    assert found[f"hold_15_16_{line}_v"] == 0.0
    assert notes[0].startswith(f"the deepest excursion is on {line}, which holds low through the update 16 to 15")
    assert (found[f"settle_16_15_{line}_ns"] > 0) == bool(errors)


@pytest.mark.parametrize("deep, shallow", [("g2", "g5"), ("g5", "g2")])
def test_the_deeper_dip_is_named_in_either_order(real_design, deep, shallow):
    table = run_rows(real_design)
    span(table, 1)[6][deep] = 0.3
    span(table, 1)[4][shallow] = 0.6
    found, notes = update_figures(real_design, table)
    assert found["hold_errors"] == 2
    assert found["hold_high_min_v"] == 0.3
    assert notes[0] == (f"the deepest excursion is on {deep}, which holds high through the update 16 to 15 "
                        "and reaches 0.300 V")


@pytest.mark.parametrize("high_level, low_level, named", [(0.7, 0.5, "r1"), (0.5, 0.3, "g2")])
def test_the_deeper_excursion_is_named_whether_high_or_low(real_design, high_level, low_level, named):
    table = run_rows(real_design)
    span(table, 0)[6]["g2"] = high_level
    span(table, 0)[9]["r1"] = low_level
    found, notes = update_figures(real_design, table)
    print(f"g2 down to {high_level} V, r1 up to {low_level} V")
    assert found["hold_errors"] == 2
    assert notes[0].startswith(f"the deepest excursion is on {named}, ")


def test_settling_takes_the_last_exit_from_the_band(real_design):
    table = run_rows(real_design)
    span(table, 0)[3]["g7"] = 0.5 * SUPPLY
    span(table, 0)[4]["g15"] = 0.5 * SUPPLY
    found, notes = update_figures(real_design, table)
    assert found["settle_15_16_g7_ns"] == pytest.approx(0.38)
    assert found["settle_15_16_g15_ns"] == pytest.approx(0.48)
    assert found["hold_errors"] == 0


@pytest.mark.parametrize("slow, fast", [("g7", "g15"), ("g15", "g7")])
def test_the_slowest_line_is_named_in_either_order(real_design, slow, fast):
    table = run_rows(real_design)
    span(table, 0)[6][slow] = 0.5 * SUPPLY
    span(table, 0)[3][fast] = 0.5 * SUPPLY
    found, notes = update_figures(real_design, table)
    assert found["update_settle_max_ns"] == pytest.approx(0.68)
    assert notes[1] == f"the slowest line after the update 15 to 16 is {slow}, settled 0.680 ns after the input edge"
    assert notes[2].startswith("the slowest line after the update 16 to 15 is ")


def test_flipping_lines_are_not_counted_as_holding(real_design):
    before, after = banks.gate_levels(real_design, 15), banks.gate_levels(real_design, 16)
    flips = {f"g{k}" for k in range(16) if before[k] != after[k]}
    print(f"lines that flip between ccode 15 and 16: {sorted(flips)}")
    assert flips == {f"g{real_design.cbank.fill_order[7]}", f"g{banks.SMALL_UNIT}"}
    settles, holds = drive.update_readings(run_rows(real_design), real_design)
    assert len(settles) == 42
    assert not flips & {hold.line for hold in holds}
    assert len(holds) == 2 * (21 - len(flips))
    assert not any(hold.leaves_band(SUPPLY) for hold in holds)


def test_holding_lines_follow_the_fill_order(changed_design):
    order = list(range(15))
    order[7], order[9] = 9, 7
    record = changed_design(("cbank", "fill_order", order))
    table = run_rows(record)
    assert holding(record, "g7", 0) and not holding(record, "g9", 0)

    # Let g7 rise where the record has it hold low
    span(table, 0)[5]["g7"] = 0.5
    found, notes = update_figures(record, table)
    assert found["hold_errors"] == 1
    assert found["settle_15_16_g9_ns"] == pytest.approx(0.18)
    assert notes[0].startswith("the deepest excursion is on g7, which holds low")


def test_a_line_that_never_settles_fails_with_its_name(real_design):
    table = run_rows(real_design)
    for row in span(table, 1)[1:] + [table[-1]]:
        row["g15"] = 0.5 * SUPPLY
    with pytest.raises(common.BenchError, match="g15 after the update 16 to 15: the line never settles, "
                                                "it ends at 0.540 V, below 0.972 V"):
        drive.update_figures(table, real_design)


@pytest.mark.parametrize("level, settles", [(LOW - NUDGE, True), (LOW + NUDGE, False)])
def test_a_falling_line_beside_its_low_band(real_design, level, settles):
    assert code_levels(real_design, 16)["g7"] == SUPPLY and code_levels(real_design, 15)["g7"] == 0.0
    table = run_rows(real_design)
    for row in table:
        if row["time"] >= drive.TIMING.update_start(1) + 2 * SAMPLE:
            row["g7"] = level
    if settles:
        found, _ = update_figures(real_design, table)
        assert found["settle_16_15_g7_ns"] == pytest.approx(0.2, abs=0.001)
    else:
        with pytest.raises(common.BenchError, match="g7 after the update 16 to 15: the line never settles, "
                                                    "it ends at 0.109 V, above 0.108 V"):
            drive.update_figures(table, real_design)


def test_no_supply_fails_the_update_figures(real_design):
    table = run_rows(real_design)
    table[-1]["vddd"] = 0.0
    with pytest.raises(common.BenchError, match="VDDD reads 0.0 V"):
        drive.update_figures(table, real_design)


def test_update_data_that_stops_early_fails(real_design):
    timing = drive.TIMING
    table = [row for row in run_rows(real_design) if row["time"] < timing.update_start(1) + 1e-9]
    with pytest.raises(common.BenchError, match="the update run's data ends at 4.900 ns, before its end at "
                                                "7.500 ns"):
        drive.update_figures(table, real_design)


@pytest.mark.parametrize("short, fails", [(0.0, False), (1e-13, True)])
def test_update_data_beside_its_end(real_design, short, fails):
    timing = drive.TIMING
    table = run_rows(real_design)
    table[-1]["time"] = timing.stop - timing.update_max_step - short
    print(f"update data to {table[-1]['time'] * 1e9:.4f} ns against {timing.stop * 1e9:g} ns")
    if fails:
        with pytest.raises(common.BenchError, match="the update run's data ends at "):
            drive.update_figures(table, real_design)
    else:
        assert update_figures(real_design, table)[0]["hold_errors"] == 0


@pytest.mark.parametrize("times, levels, message", [
    ([0, 1e-9], [1.0, 1.0, 0.5], "2 times against 3 levels"),
    ([0], [1.0], "1 times against 1 levels"),
])
def test_settle_of_too_few_or_unequal_samples_fails(times, levels, message):
    with pytest.raises(common.BenchError, match=message):
        drive.settle_ns(times, levels, 1.0, True, 0.0)


def write_runs(folder, record, columns):
    write_table(folder / drive.DATA, rows(record, {}), columns)
    write_table(folder / drive.UPDATE_DATA, run_rows(record), columns)


def test_report_prints_every_figure(real_design, tmp_path, capsys):
    _, outputs = logic.decoder_ports(real_design)
    write_runs(tmp_path, real_design, ["time", "vddd"] + outputs)
    drive.report(tmp_path / drive.DATA, real_design)
    out = capsys.readouterr().out
    print(out)
    assert "rise_max_ns = 0.16\n" in out
    assert "hold_errors = 0\n" in out
    assert "hold_pairs_checked = 38\n" in out
    assert "settle_16_15_g15_ns = 0.18\n" in out
    assert "drive: the deepest excursion is on " in out
    assert "drive: the slowest line after the update 15 to 16 is " in out


@pytest.mark.parametrize("file", [drive.DATA, drive.UPDATE_DATA])
@pytest.mark.parametrize("column", ["g7", "vddd", "time"])
def test_a_run_without_a_column_fails(real_design, tmp_path, file, column):
    _, outputs = logic.decoder_ports(real_design)
    columns = ["time", "vddd"] + outputs
    write_runs(tmp_path, real_design, columns)
    table = common.read_table(tmp_path / file, columns)
    write_table(tmp_path / file, table, [name for name in columns if name != column])
    with pytest.raises(common.BenchError, match=f"{file} lacks the columns {column}$"):
        drive.report(tmp_path / drive.DATA, real_design)


@pytest.mark.parametrize("file", [drive.DATA, drive.UPDATE_DATA])
def test_a_missing_run_fails(real_design, tmp_path, file):
    _, outputs = logic.decoder_ports(real_design)
    write_runs(tmp_path, real_design, ["time", "vddd"] + outputs)
    (tmp_path / file).unlink()
    with pytest.raises(common.BenchError, match=f"{file} is missing"):
        drive.report(tmp_path / drive.DATA, real_design)


def test_a_garbled_update_run_fails(real_design, tmp_path):
    _, outputs = logic.decoder_ports(real_design)
    write_runs(tmp_path, real_design, ["time", "vddd"] + outputs)
    path = tmp_path / drive.UPDATE_DATA
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(common.BenchError, match=f"{drive.UPDATE_DATA} line 8 does not parse"):
        drive.report(tmp_path / drive.DATA, real_design)


# Update on the schematic

def test_deepest_dip_agrees_with_ngspice_on_the_schematic(real_design, tmp_path, ngspice):
    corner = slow_hot()
    timing = drive.TIMING
    _, outputs = logic.decoder_ports(real_design)

    # Measure each holding line's extreme over each update's span in the same run
    measures = []
    for index, (before, after) in enumerate(drive.UPDATES):
        start = timing.update_start(index)
        was, becomes = code_levels(real_design, before), code_levels(real_design, after)
        for name in outputs:
            if was[name] == becomes[name]:
                kind = "min" if becomes[name] else "max"
                measures += [f"meas tran hold_{index}_{name} {kind} v({name}) from={common.number(start)} "
                             f"to={common.number(start + timing.update_settle)}",
                             f'echo "extreme {index} {name} $&hold_{index}_{name}"']
    deck = drive.deck(real_design).splitlines()
    tran = max(k for k, line in enumerate(deck) if line.startswith("tran "))
    deck = [deck[0], device.corner_header(corner).strip(), ".include twd_decoder.spice", *deck[1:tran + 1],
            *measures, *deck[tran + 1:]]
    (tmp_path / "twd_decoder.spice").write_text(netlist.twd_decoder(real_design))
    began = time.monotonic()
    output = ngspice(tmp_path, "\n".join(deck) + "\n")
    print(f"rise run of {timing.rise_end * 1e9:g} ns and update run of {timing.stop * 1e9:g} ns "
          f"in {time.monotonic() - began:.1f} s")
    measured = {(int(index), name): float(value)
                for index, name, value in re.findall(r"^extreme (\d) (\w+) (\S+)$", output, re.MULTILINE)}

    # Read the same spans from the update run's file
    rows = common.read_table(tmp_path / drive.UPDATE_DATA, ["time", "vddd"] + outputs)
    _, holds = drive.update_readings(rows, real_design)
    assert len(measured) == len(holds) == 38
    for hold in holds:
        index = drive.UPDATES.index((hold.before, hold.after))
        assert abs(hold.level - measured[(index, hold.line)]) * 1e3 <= MEASURE_MV, hold

    # Compare the deepest dip of a line holding high
    dip = min((hold for hold in holds if hold.high), key=lambda hold: hold.level)
    index = drive.UPDATES.index((dip.before, dip.after))
    print(f"deepest dip: {dip.line} in the update {dip.before} to {dip.after}, reader {dip.level:.6f} V, "
          f"ngspice {measured[(index, dip.line)]:.6f} V, VDDD {corner.vddd:g} V")
    bump = max((hold for hold in holds if not hold.high), key=lambda hold: hold.level)
    index = drive.UPDATES.index((bump.before, bump.after))
    print(f"highest line holding low: {bump.line} in the update {bump.before} to {bump.after}, "
          f"reader {bump.level:.6f} V, ngspice {measured[(index, bump.line)]:.6f} V")
    values, notes = drive.update_figures(rows, real_design)
    print("\n".join(notes + [f"hold_errors = {dict(values)['hold_errors']}"]))
    assert dict(values)["hold_high_min_v"] == dip.level
