# Sizing report, proposal and agreement

import math
import re
import tomllib
from types import SimpleNamespace

import pytest
from conftest import ROOT

from bocsizer import agreement, cli, device, sizing

ROWS = sizing.Rows(gain_min_db=10.0, bandwidth_min_ghz=60.0, power_max_w=1.2)


def outcome(gain_db, bw_ghz, power_w=0.25, peaking_db=0.5, stages=6):
    return sizing.Outcome(stages, 1.5, 62.5, 15.0, 25.0, 10.0, gain_db, "here", bw_ghz, "there", peaking_db, power_w)


# Thesis example

def thesis_rows(tmp_path, capsys):
    assert cli.main(["size", "--thesis", "--work", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    print(text)
    rows = {}
    for line in text.splitlines()[1:]:
        words = line.split()
        rows[words[0]] = float(words[1])
    return rows


def test_thesis_example_reproduces_the_cases(tmp_path, capsys, cases):
    rows = thesis_rows(tmp_path, capsys)
    with (cases / "thesis.toml").open("rb") as stream:
        expected = tomllib.load(stream)
    for name, case in expected.items():
        print(f"{name}: {rows[name]:.4g}, thesis {case['value']:g}")
        assert rows[name] == pytest.approx(case["value"], abs=case["tolerance"]), name


def test_thesis_effective_gm_against_hand(tmp_path, capsys):
    rows = thesis_rows(tmp_path, capsys)

    # Resistive degeneration at low frequency: gm / (1 + gm (RE + re)), with the zero and pole far above 2 GHz
    gm = rows["q2_gm_ms"] * 1e-3
    hand = gm / (1 + gm * (15.0 + rows["q2_re_ohm"])) * 1e3
    print(f"effective gm {rows['effective_gm_ms']:.3f} mS, hand {hand:.3f} mS")
    assert rows["effective_gm_ms"] == pytest.approx(hand, rel=0.01)
    assert rows["resistive_gm_ms"] == pytest.approx(hand, rel=0.01)
    assert rows["zero_ghz"] < rows["gm_pole_ghz"]


def test_size_needs_a_record_or_the_thesis(capsys):
    assert cli.main(["size"]) == 2
    assert "needs a design record" in capsys.readouterr().err


def test_size_refuses_an_unknown_corner(record_path, tmp_path, capsys):
    assert cli.main(["size", str(record_path), "--corner", "nokit", "--work", str(tmp_path)]) == 2
    assert "no corner named nokit" in capsys.readouterr().err


def test_size_refuses_garbled_limits(record_path, tmp_path, cases, capsys):
    limits = cases / "corners_garbled.toml"
    assert cli.main(["size", str(record_path), "--limits", str(limits), "--work", str(tmp_path)]) == 2
    print(capsys.readouterr().err)


# Worst picks

@pytest.mark.parametrize("values", [(3.0, 1.0, 2.0), (1.0, 3.0, 2.0), (2.0, 3.0, 1.0)])
def test_least_in_any_order(values):
    assert sizing.least(values, lambda v: v) == 1.0


def test_least_keeps_the_first_of_equals():
    items = [("a", 1.0), ("b", 1.0)]
    assert sizing.least(items, lambda item: item[1]) == ("a", 1.0)


def test_least_of_nothing_fails():
    with pytest.raises(sizing.SizingError):
        sizing.least([], lambda v: v)


def prediction(corner, ccode, rcode, gain_db, bw_ghz):
    hz = [2e9, 50e9, 100e9, 200e9]
    return SimpleNamespace(corner=corner, ccode=ccode, rcode=rcode, gain_db=gain_db, bw_ghz=bw_ghz,
                           bias=SimpleNamespace(stage_ma=6.0), hz=hz, response=[4.0, 4.0, 3.0, 1.0])


@pytest.mark.parametrize("order", [1, -1])
def test_outcome_picks_the_worst_gain_and_bandwidth_in_both_orders(real_design, order):
    corners = device.read_corners(ROOT / device.LIMITS)
    predictions = [prediction("tt", 0, 0, 13.0, 90.0), prediction("slow_hot", 0, 31, 12.0, 95.0),
                   prediction("fast_cold", 31, 0, 14.0, 80.0)][::order]
    result = sizing.outcome(real_design, corners, predictions)
    print(result)
    assert result.gain_db == 12.0 and result.gain_at == "slow_hot ccode 0 rcode 31"
    assert result.bw_ghz == 80.0 and result.bw_at == "fast_cold ccode 31 rcode 0"


def test_peaking_against_hand():
    rising = SimpleNamespace(hz=[2e9, 50e9, 100e9, 150e9], response=[4.0, 4.4, 5.0, 2.0], bw_ghz=120.0)
    flat = SimpleNamespace(hz=[2e9, 50e9, 100e9], response=[4.0, 3.9, 2.0], bw_ghz=80.0)
    assert sizing.peaking_db(rising) == pytest.approx(20 * math.log10(5.0 / 4.0))
    assert sizing.peaking_db(flat) == 0.0


# Proposal

@pytest.mark.parametrize("gain_db, bw_ghz, expected", [
    (11.5, 60.0, True), (11.49, 60.0, False), (11.5, 59.99, False), (14.0, 200.0, True)])
def test_a_candidate_meets_the_margin_and_the_bandwidth_row(gain_db, bw_ghz, expected):
    assert sizing.meets(outcome(gain_db, bw_ghz), ROWS) is expected


GAINS = {1: 3.0, 2: 7.0, 3: 11.49, 4: 11.5, 5: 12.5}


@pytest.mark.parametrize("first", [0, 1, 3, 4])
def test_least_stage_count_just_past_the_floor(first):
    stages, tried = sizing.least_stages(GAINS.get, 11.5, first, last=5)
    print(tried)
    assert stages == 4
    assert tried[-1] == (4, 11.5) and tried[0][0] == max(1, first)


def test_least_stage_count_takes_the_first_that_reaches(capsys):
    # A count above the first that reaches the floor is not tried once a lower one reaches it
    gains = {2: 12.0, 3: 11.0, 4: 13.0}
    assert sizing.least_stages(gains.get, 11.5, 2, last=4)[0] == 2
    assert sizing.least_stages(gains.get, 11.5, 3, last=4)[0] == 4


def test_no_stage_count_reaching_the_floor_fails():
    with pytest.raises(sizing.SizingError, match="no stage count from 1 to 5"):
        sizing.least_stages(GAINS.get, 13.0, 1, last=5)


def test_stage_count_for_a_target():
    # 3.1-1: 11.5 dB with 30 mS at 50 ohm needs 10**(11.5/20) * 2 / (0.03 * 50) = 5.011 stages,
    # and with 30.2 mS, 4.977 stages
    from bocsizer import amplifier
    assert amplifier.stages_for(10.0, 1.5, 0.03, 50.0) == 6
    assert amplifier.stages_for(10.0, 1.5, 0.0302, 50.0) == 5
    assert amplifier.stages_for(10.0, 1.4, 0.03, 50.0) == 5
    assert amplifier.gain_db(5, 0.03, 50.0) == pytest.approx(20 * math.log10(3.75))


def test_rows_from_the_specification():
    rows = sizing.read_rows(ROOT / device.LIMITS)
    assert rows == sizing.Rows(10.0, 60.0, 1.2)


def test_rows_missing_or_garbled_fail(tmp_path, cases):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read_rows(tmp_path / "none.toml")
    with pytest.raises(sizing.SizingError):
        sizing.read_rows(cases / "corners_garbled.toml")


# Agreement bench

@pytest.mark.parametrize("predicted, simulated", [(13.0, 14.0), (14.0, 13.0)])
def test_errors_are_magnitudes_in_both_orders(predicted, simulated):
    gain, bandwidth = agreement.errors(predicted, simulated, 110.0 if predicted > simulated else 90.0, 100.0)
    assert gain == pytest.approx(1.0)
    assert bandwidth == pytest.approx(10.0)


def test_errors_just_past_the_rows():
    gain, bandwidth = agreement.errors(12.0, 13.51, 115.1, 100.0)
    assert gain > 1.5 and bandwidth > 15


@pytest.mark.parametrize("values", [(math.nan, 1.0, 1.0, 1.0), (1.0, 1.0, math.inf, 1.0), (1.0, 1.0, 1.0, 0.0)])
def test_errors_refuse_values_that_cannot_be_compared(values):
    with pytest.raises(agreement.AgreementError):
        agreement.errors(*values)


def test_environment_must_be_complete():
    with pytest.raises(agreement.AgreementError, match="SIGNOFF_NETLIST"):
        agreement.environment(source={name: "x" for name in agreement.NEEDED if name != "SIGNOFF_NETLIST"})


@pytest.mark.parametrize("text, value", [("16", 16), ("16.0", 16)])
def test_code_reads_whole(text, value):
    assert agreement.whole(text, "code") == value


@pytest.mark.parametrize("text", ["16.5", "sixteen"])
def test_code_refuses_garbled(text):
    with pytest.raises(agreement.AgreementError):
        agreement.whole(text, "code")


def test_agreement_without_signoff_fails(monkeypatch, capsys):
    for name in agreement.NEEDED:
        monkeypatch.delenv(name, raising=False)
    assert agreement.main([]) == 2
    assert "signoff did not set" in capsys.readouterr().err


def test_agreement_with_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_VDD": "3.6", "SIGNOFF_TEMP": "27", "SIGNOFF_VDDD": "1.2", "SIGNOFF_CCODE": "16",
              "SIGNOFF_RCODE": "16"}
    (tmp_path / "header.spice").write_text("* tt\n")
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    assert agreement.main([]) == 2
    assert "none.spice is missing" in capsys.readouterr().err


def test_simulation_deck_includes_the_header_and_netlist(real_design, tmp_path):
    deck = agreement.simulation_deck(real_design, tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("* agreement: ac bench on the extracted twd_cell")
    assert lines[1] == f".include {(tmp_path / 'header.spice').resolve()}"
    assert lines[2] == f".include {(tmp_path / 'cells.spice').resolve()}"
    assert "Xstage1 base_p_1 base_n_1" in deck and deck.count("ac dec") == 1


# Report

def test_report_at_one_corner(record_path, tmp_path, capsys):
    assert cli.main(["size", str(record_path), "--corner", "tt", "--no-search", "--work", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    print(text)
    gains = {}
    for line in text.splitlines():
        if "ccode" in line and "rcode" in line and "Q2" in line:
            words = line.split()
            code = (int(words[2]), int(words[4].rstrip(":")))
        if "predicted gain" in line:
            gains[code] = float(line.split()[2])
    assert sorted(gains) == [(0, 0), (0, 31), (31, 0), (31, 31)]

    # A smaller R bank degenerates less, so rcode 31 has the higher gain
    assert gains[(0, 31)] > gains[(0, 0)] + 0.5
    assert "3.1-1 at the least effective gm" in text
    assert "proposal" not in text


def test_report_with_the_emitter_path(record_path, tmp_path, capsys):
    assert cli.main(["size", str(record_path), "--corner", "tt", "--no-search", "--emitter-path",
                     "--work", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    line = next(line for line in text.splitlines() if line.startswith("emitter path"))
    print(line)
    found = re.fullmatch(r"emitter path 28 pH: worst bandwidth (\S+) GHz \(tt ccode \d+ rcode \d+\), where (\S+) GHz "
                         r"without it; worst without it (\S+) GHz \(tt ccode \d+ rcode \d+\)", line)
    assert found, line

    # The inductance lifts the emitter's impedance at high frequency, so the bandwidth falls
    with_path, same_without, worst_without = (float(found.group(k)) for k in (1, 2, 3))
    assert with_path < same_without and with_path < worst_without <= same_without


def test_size_refuses_a_garbled_record(tmp_path, cases, capsys):
    assert cli.main(["size", str(cases / "garbled.toml"), "--work", str(tmp_path)]) == 2
    assert "error:" in capsys.readouterr().err
