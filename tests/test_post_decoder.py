# Decoder comparison of the C bank bench

import pytest

from test_post import SUPPLY, rising, set_window, write

from bocsizer import banks, post

HIGH = post.GATE_HIGH * SUPPLY
LOW = post.GATE_LOW * SUPPLY
NUDGE = 1e-3


def figures(rows, record):
    values, failures, slowest = post.decoder_figures(rows, record)
    return dict(values), failures, slowest


# Clean runs

def test_all_codes_agree(real_design):
    values, failures, _ = figures(rising(real_design), real_design)
    print(values)
    assert failures == []
    assert values["decoder_mismatches"] == 0
    assert values["decoder_outputs_checked"] == 512
    assert values["decoder_rbank_outputs_checked"] == 160


def test_fewer_codes_than_32_check_fewer_than_512_outputs(real_design):
    values, _, _ = figures(rising(real_design, range(31)), real_design)
    print(f"31 codes: {values['decoder_outputs_checked']} outputs")
    assert values["decoder_outputs_checked"] == 496
    assert values["decoder_mismatches"] == 0


# Faults of the drawn decoder

def test_a_stuck_line_is_a_mismatch_wherever_it_should_be_high(real_design):
    rows = rising(real_design)
    line = f"g{real_design.cbank.fill_order[0]}"
    for values in rows:
        set_window(values, line, 0.0)
    result, failures, _ = figures(rows, real_design)
    high = [code for code in banks.CCODES if banks.gate_levels(real_design, code)[int(line[1:])]]
    print(f"{line} stuck low: {len(failures)} mismatches, first: {failures[0]}")
    assert result["decoder_mismatches"] == len(high) == 30
    assert failures[0].startswith(f"ccode 2 rcode 16, {line}: the drawn decoder reads 0.000 V to 0.000 V (low)")


def test_a_stuck_r_line_is_counted(real_design):
    rows = rising(real_design)
    for values in rows:
        set_window(values, "r4", 0.0)
    result, _, _ = figures(rows, real_design)
    assert result["decoder_mismatches"] == 32


@pytest.mark.parametrize("column, level, mismatch", [
    ("least_g0", HIGH + NUDGE, False),
    ("least_g0", HIGH - NUDGE, True),
    ("greatest_g1", LOW - NUDGE, False),
    ("greatest_g1", LOW + NUDGE, True),
    ("ref_least_g0", HIGH + NUDGE, False),
    ("ref_least_g0", HIGH - NUDGE, True),
    ("ref_greatest_g1", LOW - NUDGE, False),
    ("ref_greatest_g1", LOW + NUDGE, True),
])
def test_levels_beside_each_threshold(real_design, column, level, mismatch):
    rows = rising(real_design)
    assert banks.gate_levels(real_design, 3)[:2] == (1, 0)
    rows[3][column] = level
    result, failures, _ = figures(rows, real_design)
    print(f"{column} at {level:.4f} V: {failures}")
    assert result["decoder_mismatches"] == int(mismatch)
    if mismatch:
        assert "neither high nor low" in failures[0]


def test_drawn_and_reference_agreeing_against_the_table_is_a_mismatch(real_design):
    rows = rising(real_design)
    set_window(rows[3], "g1", SUPPLY)
    set_window(rows[3], "g1", SUPPLY, "ref_")
    _, failures, _ = figures(rows, real_design)
    assert failures == ["ccode 3 rcode 16, g1: the drawn decoder reads 1.200 V to 1.200 V (high), "
                        "the XSPICE decoder 1.200 V to 1.200 V (high), the table 0"]


def test_reference_against_the_drawn_decoder_is_a_mismatch(real_design):
    rows = rising(real_design)
    set_window(rows[3], "g0", 0.0, "ref_")
    _, failures, _ = figures(rows, real_design)
    assert len(failures) == 1 and failures[0].startswith("ccode 3 rcode 16, g0:")


# Settling

@pytest.mark.parametrize("first, second", [(1.2, 2.5), (2.5, 1.2)])
def test_slowest_line_in_both_orders(real_design, first, second):
    rows = rising(real_design)
    rows[4]["settle_g3_ns"] = first
    rows[9]["settle_r0_ns"] = second
    values, _, slowest = figures(rows, real_design)
    assert values["settle_max_ns"] == 2.5
    assert slowest == ((2.5, "g3", 4) if first > second else (2.5, "r0", 9))


def test_lines_that_never_cross_settle_at_zero(real_design):
    rows = rising(real_design)
    for values in rows:
        for gate in ("g0", "r4"):
            values[f"settle_{gate}_ns"] = -0.0
    values, _, _ = figures(rows, real_design)
    assert str(values["settle_max_ns"]) == "0.0"
