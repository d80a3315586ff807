# C bank bench figures

import pytest

from bocsizer import banks, bench, post

SUPPLY = 1.2
ENGAGED = 0.04
OPEN = 0.5


def row(record, ccode, c_low, c_high, rcode=16, supply=SUPPLY):
    """One code as the bench writes it, with gates and plates as the code map gives them."""
    values = {"ccode": ccode, "rcode": rcode, "c_low_ff": c_low, "c_high_ff": c_high, "supply": supply}
    levels = banks.gate_levels(record, ccode) + tuple(rcode >> k & 1 for k in range(5))
    for gate, bit in zip(bench.cbank_gates(record), levels):
        values[f"held_{gate}"] = supply * bit
        for prefix in ("", "ref_"):
            values[f"{prefix}least_{gate}"] = values[f"{prefix}greatest_{gate}"] = supply * bit
        values[f"settle_{gate}_ns"] = 0.0
    engaged = banks.code_map(record, ccode)
    values.update({f"plate_cb{k}": ENGAGED if k in engaged else OPEN for k in range(16)})
    return values


def rising(record, codes=range(32)):
    return [row(record, code, 40 + 1.1 * code, 39 + 0.8 * code) for code in codes]


def figures(rows, record):
    values, errors = post.cbank_figures(rows, record)
    return dict(values), errors


def write(path, rows, record, columns=None):
    columns = columns or bench.cbank_columns(record)
    lines = [" ".join(["index", *columns])]
    lines += [" ".join([str(n), *(f"{r[c]:.8e}" for c in columns)]) for n, r in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


# Clean runs

def test_all_codes_rising_pass(real_design):
    values, errors = figures(rising(real_design), real_design)
    print(values)
    assert errors == []
    assert values["monotonic_errors"] == 0
    assert values["steps_checked"] == 31
    assert values["cbank_min_ff"] == pytest.approx(40)
    assert values["cbank_max_ff"] == pytest.approx(40 + 1.1 * 31)
    assert values["step_07_ff"] == pytest.approx(1.1)
    assert values["high_step_31_ff"] == pytest.approx(0.8)


def test_gaps_in_the_codes_are_not_counted_as_steps(real_design):
    values, _ = figures(rising(real_design, [0, 1, 2, 5, 6]), real_design)
    assert values["steps_checked"] == 3
    assert "step_05_ff" not in values


# Rise check

@pytest.mark.parametrize("column", ["c_low_ff", "c_high_ff"])
def test_a_flat_step_is_an_error(real_design, column):
    rows = rising(real_design)
    rows[9][column] = rows[8][column]
    values, errors = figures(rows, real_design)
    assert errors == [9]
    assert values["monotonic_errors"] == 1


@pytest.mark.parametrize("column", ["c_low_ff", "c_high_ff"])
def test_a_small_rise_is_not_an_error(real_design, column):
    rows = rising(real_design)
    rows[9][column] = rows[8][column] + 1e-6
    _, errors = figures(rows, real_design)
    assert errors == []


def test_a_fall_is_an_error(real_design):
    rows = rising(real_design)
    rows[20]["c_low_ff"] = rows[19]["c_low_ff"] - 0.5
    _, errors = figures(rows, real_design)
    assert errors == [20]


# Least and greatest

@pytest.mark.parametrize("levels, least, greatest", [
    ([30.0, 35.0, 32.0], -3.0, 5.0),
    ([32.0, 35.0, 30.0], -5.0, 3.0),
])
def test_extremes_in_both_orders(real_design, levels, least, greatest):
    rows = rising(real_design, [0, 1, 2])
    for r, value in zip(rows, levels):
        r["c_low_ff"] = value
    values, _ = figures(rows, real_design)
    assert values["cbank_min_ff"] == 30.0
    assert values["cbank_max_ff"] == 35.0
    assert values["least_step_ff"] == least
    assert values["greatest_step_ff"] == greatest


# Branch check

def test_swapped_branches_are_an_error_though_the_total_rises(real_design):
    rows = rising(real_design)
    rows[8]["plate_cb3"], rows[8]["plate_cb4"] = OPEN, ENGAGED
    values, errors = figures(rows, real_design)
    assert errors == [8]
    assert values["monotonic_errors"] == 1


@pytest.mark.parametrize("share, wrong", [(post.PLATE_ENGAGED, False), (post.PLATE_ENGAGED + 0.01, True)])
def test_engaged_plate_threshold(real_design, share, wrong):
    rows = rising(real_design)
    assert 0 in banks.code_map(real_design, 4)
    rows[4]["plate_cb0"] = share
    _, errors = figures(rows, real_design)
    assert errors == ([4] if wrong else [])


@pytest.mark.parametrize("share, wrong", [(post.PLATE_OPEN, False), (post.PLATE_OPEN - 0.01, True)])
def test_open_plate_threshold(real_design, share, wrong):
    rows = rising(real_design)
    assert 5 not in banks.code_map(real_design, 4)
    rows[4]["plate_cb5"] = share
    _, errors = figures(rows, real_design)
    assert errors == ([4] if wrong else [])


def test_an_open_plate_where_the_map_engages_is_an_error(real_design):
    rows = rising(real_design)
    rows[0]["plate_cb15"] = ENGAGED
    _, errors = figures(rows, real_design)
    assert errors == [0]


# Code readback

def set_window(values, gate, level, prefix=""):
    values[f"{prefix}least_{gate}"] = values[f"{prefix}greatest_{gate}"] = level


def test_a_wrong_code_withholds_every_figure(real_design):
    rows = rising(real_design)
    set_window(rows[5], "g15", 0.0)
    with pytest.raises(post.Withheld, match="window 5: the gates apply ccode 4 rcode 16"):
        post.cbank_figures(rows, real_design)


def test_a_wrong_rcode_withholds_every_figure(real_design):
    rows = rising(real_design)
    set_window(rows[0], "r4", 0.0)
    with pytest.raises(post.Withheld, match="ccode 0 rcode 0"):
        post.cbank_figures(rows, real_design)


def test_a_wrong_code_at_the_operating_point_withholds_every_figure(real_design):
    rows = rising(real_design)
    rows[7]["held_g15"] = 0.0
    with pytest.raises(post.Withheld, match="window 7: the gates held for the AC analysis apply ccode 6 rcode 16"):
        post.cbank_figures(rows, real_design)


@pytest.mark.parametrize("column, level, withheld", [
    ("least_g0", post.GATE_HIGH * SUPPLY, False),
    ("least_g0", (post.GATE_HIGH - 0.01) * SUPPLY, True),
    ("greatest_g1", post.GATE_LOW * SUPPLY, False),
    ("greatest_g1", (post.GATE_LOW + 0.01) * SUPPLY, True),
    ("held_g0", post.GATE_HIGH * SUPPLY, False),
    ("held_g0", (post.GATE_HIGH - 0.01) * SUPPLY, True),
    ("held_g1", post.GATE_LOW * SUPPLY, False),
    ("held_g1", (post.GATE_LOW + 0.01) * SUPPLY, True),
])
def test_gate_thresholds(real_design, column, level, withheld):
    rows = rising(real_design)
    assert banks.gate_levels(real_design, 3)[:2] == (1, 0)
    rows[3][column] = level
    if withheld:
        with pytest.raises(post.Withheld, match="window 3: the gates .*apply no code"):
            post.cbank_figures(rows, real_design)
    else:
        post.cbank_figures(rows, real_design)


def test_withheld_run_prints_the_decoder_figures_only(real_design, tmp_path, capsys):
    rows = rising(real_design)
    set_window(rows[31], "g0", 0.0)
    data = write(tmp_path / "cbank.dat", rows, real_design)
    assert post.main(["cbank", "--data", str(data)]) == 1
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert "decoder_mismatches = 1\n" in captured.out
    assert "monotonic_errors" not in captured.out
    assert "withheld" in captured.err


# Files

def test_main_prints_figures(real_design, tmp_path, capsys):
    data = write(tmp_path / "cbank.dat", rising(real_design), real_design)
    assert post.main(["cbank", "--data", str(data)]) == 0
    out = capsys.readouterr().out
    assert "monotonic_errors = 0\n" in out
    assert "steps_checked = 31\n" in out
    assert "decoder_mismatches = 0\n" in out
    assert "decoder_outputs_checked = 512\n" in out
    assert "decoder_rbank_outputs_checked = 160\n" in out


def test_main_reads_the_run_folder(real_design, tmp_path, capsys, monkeypatch):
    write(tmp_path / "cbank.dat", rising(real_design), real_design)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["cbank"]) == 0
    assert "steps_checked = 31" in capsys.readouterr().out


def test_no_folder_and_no_data_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["cbank"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert post.main(["cbank", "--data", str(tmp_path / "cbank.dat")]) == 2
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["plate_cb7", "ref_greatest_r2", "settle_g4_ns"])
def test_missing_column_fails(real_design, tmp_path, capsys, missing):
    columns = [c for c in bench.cbank_columns(real_design) if c != missing]
    data = write(tmp_path / "cbank.dat", rising(real_design), real_design, columns)
    assert post.main(["cbank", "--data", str(data)]) == 2
    assert missing in capsys.readouterr().err


def test_garbled_line_fails_before_any_figure(real_design, tmp_path, capsys):
    data = write(tmp_path / "cbank.dat", rising(real_design), real_design)
    lines = data.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    data.write_text("\n".join(lines) + "\n")
    assert post.main(["cbank", "--data", str(data)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "line 4 does not parse" in captured.err


def test_short_line_fails(real_design, tmp_path, capsys):
    data = write(tmp_path / "cbank.dat", rising(real_design), real_design)
    lines = data.read_text().splitlines()
    lines[2] = lines[2].rsplit(" ", 1)[0]
    data.write_text("\n".join(lines) + "\n")
    assert post.main(["cbank", "--data", str(data)]) == 2
    assert "line 3 has" in capsys.readouterr().err


def test_header_only_fails(real_design, tmp_path, capsys):
    data = write(tmp_path / "cbank.dat", [], real_design)
    assert post.main(["cbank", "--data", str(data)]) == 2
    assert "no data rows" in capsys.readouterr().err


@pytest.mark.parametrize("column, value, message", [
    ("ccode", 2.5, "not a whole number"),
    ("c_low_ff", float("nan"), "not finite"),
    ("supply", 0.0, "VDDD reads"),
])
def test_bad_values_fail(real_design, tmp_path, capsys, column, value, message):
    rows = rising(real_design)
    rows[2][column] = value
    data = write(tmp_path / "cbank.dat", rows, real_design)
    assert post.main(["cbank", "--data", str(data)]) == 2
    assert message in capsys.readouterr().err
