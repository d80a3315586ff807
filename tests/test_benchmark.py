# Tool against ngspice report

import math

import pytest

from bocsizer import agreement, benchmark


def row(point="twdriver", corner="tt", gain=(13.0, 13.1), bandwidth=(150.0, 145.0), peaking=(0.5, 0.4),
        times=(0.05, 10.0), code=(0, 0)):
    return benchmark.Row(point, corner, *code, gain[0], gain[1], bandwidth[0], bandwidth[1], peaking[0], peaking[1],
                         *times)


# Errors

def test_errors_keep_their_sense():
    found = row(gain=(13.0, 13.5), bandwidth=(150.0, 120.0), peaking=(0.2, 0.7))
    print(f"gain {found.gain_error_db:+.3f} dB, bandwidth {found.bw_error_pct:+.2f} %, peaking {found.peaking_error_db:+.3f} dB")
    assert found.gain_error_db == pytest.approx(-0.5)
    assert found.bw_error_pct == pytest.approx(25.0)
    assert found.peaking_error_db == pytest.approx(-0.5)


@pytest.mark.parametrize("changes, miss", [
    ({"gain": (14.11, 13.1)}, "gain +1.01 dB"),
    ({"gain": (12.09, 13.1)}, "gain -1.01 dB"),
    ({"bandwidth": (159.6, 145.0)}, "bandwidth +10.1 %"),
    ({"bandwidth": (130.4, 145.0)}, "bandwidth -10.1 %"),
    ({"peaking": (1.41, 0.4)}, "peaking +1.01 dB"),
    ({"peaking": (0.0, 2.99)}, "peaking -2.99 dB"),
])
def test_just_past_each_bound_misses(changes, miss):
    found = row(**changes).misses()
    print(f"{changes}: {found}")
    assert found == [miss]


@pytest.mark.parametrize("changes", [
    {"gain": (14.09, 13.1)},
    {"bandwidth": (159.4, 145.0)},
    {"bandwidth": (130.6, 145.0)},
    {"peaking": (1.39, 0.4)},
    {"peaking": (9.0, 3.0)},
])
def test_just_inside_each_bound_passes(changes):
    print(f"{changes}: {row(**changes).misses()}")
    assert row(**changes).misses() == []


def test_figure_that_is_not_finite_misses():
    assert row(bandwidth=(math.nan, 145.0)).misses() == ["a figure that is not finite"]


# Report

def test_worst_picks_the_largest_magnitude_in_both_orders():
    small = row(point="small", gain=(13.0, 13.2))
    large = row(point="large", gain=(13.0, 12.5))
    for rows in ([small, large], [large, small]):
        assert benchmark.worst(rows, lambda r: r.gain_error_db).point == "large"


def test_report_names_the_worst_points_and_the_ratio():
    rows = [row(point="a", bandwidth=(150.0, 145.0)), row(point="b", corner="slow_hot", code=(0, 31),
                                                           gain=(12.0, 12.3), bandwidth=(85.0, 84.0), times=(0.05, 50.0))]
    text, within = benchmark.report(rows)
    print(text)
    lines = text.splitlines()
    assert within
    assert lines[-3] == ("worst gain error -0.30 dB (b slow_hot ccode 0 rcode 31), "
                         "worst bandwidth error +3.4 % (a tt ccode 0 rcode 0)")
    assert lines[-1] == "2 of 2 within 1 dB and 10 %; tool 0.10 s, ngspice 60.0 s, ratio 600"


def test_report_lists_each_miss():
    text, within = benchmark.report([row(), row(point="far", bandwidth=(170.0, 145.0))])
    print(text)
    assert not within
    assert "miss: far tt ccode 0 rcode 0: bandwidth +17.2 %" in text.splitlines()
    assert text.splitlines()[-1].startswith("1 of 2 within")


@pytest.mark.parametrize("spice_s, fast", [(9.9, False), (10.1, True)])
def test_report_holds_the_tool_to_a_hundred_times_ngspice(spice_s, fast):
    text, within = benchmark.report([row(times=(0.05, spice_s / 2)), row(point="b", times=(0.05, spice_s / 2))])
    print(text)
    assert within == fast
    assert ("miss: ngspice took 99.0 times the tool's time, under 100" in text.splitlines()) == (not fast)


def test_report_refuses_a_zero_time():
    with pytest.raises(agreement.AgreementError, match="reads zero"):
        benchmark.report([row(times=(0.0, 10.0))])


def test_report_refuses_no_rows():
    with pytest.raises(agreement.AgreementError):
        benchmark.report([])
