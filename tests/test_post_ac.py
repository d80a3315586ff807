# Amplifier bench figures

import math

import pytest

from bocsizer import bench, post

SUPPLY = 1.2
GAIN = 4.0
CORNER_HZ = 70e9


def point(record, ccode=16, rcode=16, currents=None, cascodes=None):
    """The operating point row as the ac bench writes it, with the gates of the code."""
    stages = record.amplifier.stages
    values = {"ccode": ccode, "rcode": rcode, "supply": SUPPLY, "power_w": 0.27}
    units = ccode >> 1
    values.update({f"gate_g{k}": SUPPLY * (record.cbank.fill_order.index(k) < units) for k in range(15)})
    values["gate_g15"] = SUPPLY * (ccode & 1)
    values.update({f"gate_r{k}": SUPPLY * (rcode >> k & 1) for k in range(5)})
    halves = [(k, side) for k in range(1, stages + 1) for side in bench.SIDES]
    currents = currents or [6.0] * len(halves)
    cascodes = cascodes or [1.35] * len(halves)
    for (k, side), current, vce in zip(halves, currents, cascodes):
        values[f"stage_{side}_{k}_ma"] = current
        values[f"q1_vce_{side}_{k}"] = vce
    return values


def sweep(response, points=bench.SWEEP[2]):
    """Rows of a logarithmic sweep of a response function, as the bench runs it."""
    start, stop, _ = bench.SWEEP
    count = int(round(math.log10(stop / start) * points)) + 1
    rows = []
    for n in range(count):
        hz = start * 10 ** (n / points)
        rows.append({"hz": hz, "response": response(hz)})
    return rows


def single_pole(hz, gain=GAIN, corner=CORNER_HZ):
    return gain / math.sqrt(1 + (hz / corner) ** 2)


def figures(record, point_row=None, rows=None):
    point_row = point_row or point(record)
    rows = rows or sweep(single_pole)
    return dict(post.ac_figures([point_row], rows, record))


def write(folder, record, point_row=None, rows=None):
    point_row = point_row or point(record)
    rows = rows or sweep(single_pole)
    columns = bench.ac_point_columns(record)
    (folder / bench.AC_POINT_DATA).write_text(
        " ".join(["ccode", *columns]) + "\n" + " ".join(f"{point_row[c]:.8e}" for c in ["ccode", *columns]) + "\n")
    lines = ["hz hz response"] + [f"{r['hz']:.8e} {r['hz']:.8e} {r['response']:.8e}" for r in rows]
    (folder / bench.AC_DATA).write_text("\n".join(lines) + "\n")
    return folder / bench.AC_DATA


# Clean runs

def test_single_pole_against_hand_calculation(real_design):
    values = figures(real_design)
    print(values)

    # Solve the pole for the level 3 dB below its 2 GHz value, which is 0.0035 dB below GAIN
    midband = single_pole(bench.MIDBAND_HZ)
    level = midband / math.sqrt(2)
    expected = CORNER_HZ * math.sqrt((GAIN / level) ** 2 - 1)
    assert values["gain_db"] == pytest.approx(20 * math.log10(midband))
    assert values["bw_ghz"] == pytest.approx(expected / 1e9, rel=0.002)
    assert values["bw_ghz"] == pytest.approx(70.0, rel=0.01)
    assert values["power_w"] == pytest.approx(0.27)
    assert (values["applied_ccode"], values["applied_rcode"]) == (16, 16)


@pytest.mark.parametrize("first, last", [((5.5, 1.40), (6.5, 1.30)), ((6.5, 1.30), (5.5, 1.40))])
def test_stage_figures_in_both_orders(real_design, first, last):
    count = 2 * real_design.amplifier.stages
    currents = [6.0] * count
    cascodes = [1.35] * count
    (currents[0], cascodes[0]), (currents[-1], cascodes[-1]) = first, last
    values = figures(real_design, point(real_design, currents=currents, cascodes=cascodes))
    print(values)
    assert values["stage_ma"] == pytest.approx(6.0)
    assert values["stage_over_iref"] == pytest.approx(6.0 / real_design.amplifier.iref_ma)
    assert (values["stage_min_ma"], values["stage_max_ma"]) == (5.5, 6.5)
    assert (values["q1_vce_min_v"], values["q1_vce_max_v"]) == (1.30, 1.40)


def test_peaking_reads_the_first_fall_above_midband(real_design):
    # A bump of 2 dB at 40 GHz on two poles at 80 GHz
    def peaked(hz):
        bump = 1 + 0.26 * math.exp(-((math.log(hz / 40e9)) ** 2) / 0.3)
        return GAIN * bump / (1 + (hz / 80e9) ** 2)

    values = figures(real_design, rows=sweep(peaked))
    print(values)
    assert 60 < values["bw_ghz"] < 120

    # The bump's top against its 2 GHz value, read off the same function
    top = max(peaked(row["hz"]) for row in sweep(peaked) if row["hz"] <= values["bw_ghz"] * 1e9)
    assert values["peaking_db"] == pytest.approx(20 * math.log10(top / peaked(bench.MIDBAND_HZ)))
    assert 0.3 < values["peaking_db"] < 0.6


def test_a_falling_response_has_no_peaking(real_design):
    assert figures(real_design)["peaking_db"] == 0.0


def test_peaking_past_the_corner_is_not_counted(real_design):
    # Fall through 3 dB at 30 GHz, then rise 6 dB above midband at 150 GHz
    def late(hz):
        return GAIN * (1 / math.sqrt(1 + (hz / 30e9) ** 2) + 2 * math.exp(-((math.log(hz / 150e9)) ** 2) / 0.01))

    values = figures(real_design, rows=sweep(late))
    print(values)
    assert values["bw_ghz"] < 40
    assert values["peaking_db"] == 0.0


# The 3-dB level, just inside and just past

def dip(depth_db):
    """A flat response with one notch of depth_db at 50 GHz."""
    def response(hz):
        notch = depth_db * math.exp(-((math.log(hz / 50e9)) ** 2) / 0.02)
        return GAIN * 10 ** (-notch / 20)
    return response


def test_a_dip_just_past_3_db_is_the_corner(real_design):
    values = figures(real_design, rows=sweep(dip(3.05)))
    print(values)
    assert values["bw_ghz"] < 50


def test_a_dip_just_inside_3_db_is_no_corner(real_design):
    with pytest.raises(post.BenchError, match="stays within 3 dB of its midband value up to"):
        figures(real_design, rows=sweep(dip(2.95)))


# Code readback

def test_a_wrong_code_withholds_every_figure(real_design):
    row = point(real_design, ccode=16, rcode=16)
    row["ccode"] = 0
    with pytest.raises(post.Withheld, match="the code under test is ccode 0 rcode 16"):
        figures(real_design, row)


def test_a_gate_between_levels_withholds(real_design):
    row = point(real_design, ccode=31, rcode=31)
    row["gate_r3"] = 0.5 * SUPPLY
    with pytest.raises(post.Withheld, match="the gates apply no code"):
        figures(real_design, row)


# Inputs that cannot be read

def test_two_operating_points_fail(real_design):
    with pytest.raises(post.BenchError, match="holds 2 rows, not 1"):
        post.ac_figures([point(real_design)] * 2, sweep(single_pole), real_design)


def test_sweep_above_midband_fails(real_design):
    rows = sweep(single_pole)[1:]
    with pytest.raises(post.BenchError, match="not at the midband frequency"):
        figures(real_design, rows=rows)


def test_sweep_below_midband_fails(real_design):
    rows = [{"hz": 1.9e9, "response": GAIN}] + sweep(single_pole)
    with pytest.raises(post.BenchError, match="starts at 1.9e\\+09 Hz, not at the midband frequency"):
        figures(real_design, rows=rows)


def test_falling_frequencies_fail(real_design):
    rows = sweep(single_pole)
    rows[5], rows[6] = rows[6], rows[5]
    with pytest.raises(post.BenchError, match="do not rise"):
        figures(real_design, rows=rows)


def test_zero_response_fails(real_design):
    rows = sweep(single_pole)
    rows[0]["response"] = 0.0
    with pytest.raises(post.BenchError, match="response is not positive"):
        figures(real_design, rows=rows)


def test_main_prints_figures(real_design, tmp_path, capsys):
    data = write(tmp_path, real_design)
    assert post.main(["ac", "--data", str(data)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "gain_db = 12.0377" in printed
    assert "bw_ghz = 70.0" in printed


def test_main_without_operating_point_fails(real_design, tmp_path, capsys):
    data = write(tmp_path, real_design)
    (tmp_path / bench.AC_POINT_DATA).unlink()
    assert post.main(["ac", "--data", str(data)]) == 2
    assert "ac_point.dat is missing" in capsys.readouterr().err


def test_main_with_garbled_sweep_fails(real_design, tmp_path, capsys):
    data = write(tmp_path, real_design)
    data.write_text(data.read_text().replace("e+09", "e+0x", 1))
    assert post.main(["ac", "--data", str(data)]) == 2
    assert "does not parse" in capsys.readouterr().err


def test_main_withholds_a_wrong_code(real_design, tmp_path, capsys):
    row = point(real_design, ccode=31, rcode=0)
    row["rcode"] = 31
    data = write(tmp_path, real_design, row)
    assert post.main(["ac", "--data", str(data)]) == 1
    assert capsys.readouterr().out == ""
