# Design record tests

import re
from pathlib import Path

import pytest

from bocsizer import design, line

UNITS = list(range(15))


def fails(raw, message):
    with pytest.raises(design.DesignError, match=re.escape(message)):
        design.parse(raw, Path("<changed record>"))


# Whole record

def test_real_record_loads(real_design, record_path):
    assert real_design.path == record_path
    assert real_design.kit == "ihp-sg13g2"
    assert real_design.cbank.units == 15
    assert real_design.cbank.fill_order == UNITS
    assert real_design.rbank.bits == 5
    assert real_design.rbank.span_ohm == [12.0, 16.0]


def test_integer_for_a_float_is_accepted(changed_design):
    record = changed_design(("rbank", "fixed_l_um", 1))
    assert type(record.rbank.fixed_l_um) is float


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(design.DesignError, match=re.escape(f"{path}: no such design record")):
        design.load(path)


def test_garbled_file_fails(cases):
    path = cases / "garbled.toml"
    with pytest.raises(design.DesignError, match=re.escape(f"{path}: not a readable TOML record")):
        design.load(path)


def test_nokit_file_fails(cases):
    path = cases / "nokit.toml"
    with pytest.raises(design.DesignError, match=re.escape("kit nokit is not supported; only ihp-sg13g2 is")):
        design.load(path)


# Unknown, missing and mistyped entries

def test_unknown_key_at_top_level_fails(raw_record):
    raw_record["colour"] = "blue"
    fails(raw_record, "unknown key colour at the top level")


def test_empty_key_at_top_level_fails(raw_record):
    raw_record[""] = 1
    fails(raw_record, "unknown key  at the top level")


SECTIONS = ["cbank", "rbank", "devices", "cell", "amplifier", "logic", "line"]


@pytest.mark.parametrize("section", SECTIONS)
def test_unknown_key_in_section_fails(raw_record, section):
    raw_record[section]["colour"] = "blue"
    fails(raw_record, f"unknown key colour in [{section}]")


@pytest.mark.parametrize("section", SECTIONS)
def test_missing_section_fails(raw_record, section):
    del raw_record[section]
    fails(raw_record, f"[{section}] is missing")


def test_section_that_is_not_a_table_fails(raw_record):
    raw_record["cbank"] = 15
    fails(raw_record, "[cbank] must be a table")


@pytest.mark.parametrize(
    "section, key",
    [(section, key) for section, keys in design.SCHEMA.items() for key in keys],
    ids=lambda item: item or "top")
def test_missing_key_fails(raw_record, section, key):
    table = raw_record if section == "" else raw_record[section]
    del table[key]
    where = "the top level" if section == "" else f"[{section}]"
    fails(raw_record, f"{where} has no {key}")


@pytest.mark.parametrize("section, key, value, message", [
    (None, "kit", 1, "the top level kit must be str, not int"),
    ("cbank", "units", 15.0, "[cbank] units must be int, not float"),
    ("cbank", "units", True, "[cbank] units must be int, not bool"),
    ("cbank", "unit_side_um", "1.64", "[cbank] unit_side_um must be float, not str"),
    ("cbank", "fill_order", "0 1 2", "[cbank] fill_order must be list, not str"),
    ("rbank", "span_ohm", 12.0, "[rbank] span_ohm must be list, not float"),
    ("rbank", "fixed_w_um", float("inf"), "[rbank] fixed_w_um must be finite"),
    ("devices", "switch_on_ohm_um", float("nan"), "[devices] switch_on_ohm_um must be finite"),
])
def test_wrong_type_fails(changed_record, section, key, value, message):
    fails(changed_record((section, key, value)), message)


def test_nokit_fails(changed_record):
    fails(changed_record((None, "kit", "nokit")), "kit nokit is not supported; only ihp-sg13g2 is")


# Limits just past, which fail

def past(name, changes, message, miss=None):
    marks = [pytest.mark.xfail(strict=True, reason=miss)] if miss else []
    return pytest.param(changes, message, id=name, marks=marks)


PAST_LIMITS = [
    past("units 14", [("cbank", "units", 14)], "[cbank] units is 14; the 4-to-15 decoder needs 15"),
    past("units 16", [("cbank", "units", 16)], "[cbank] units is 16; the 4-to-15 decoder needs 15"),
    past("fill_order short", [("cbank", "fill_order", UNITS[:-1])], "fill_order must hold each unit 0 to 14 once"),
    past("fill_order long", [("cbank", "fill_order", UNITS + [15])], "fill_order must hold each unit 0 to 14 once"),
    past("fill_order repeat", [("cbank", "fill_order", [0] + UNITS[:-1])], "fill_order must hold each unit 0 to 14 once"),
    past("fill_order 15", [("cbank", "fill_order", UNITS[:-1] + [15])], "fill_order must hold each unit 0 to 14 once"),
    past("fill_order float", [("cbank", "fill_order", [0, 1.0] + UNITS[2:])], "fill_order must hold each unit 0 to 14 once"),
    past("fill_order bool", [("cbank", "fill_order", [0, True] + UNITS[2:])], "fill_order must hold each unit 0 to 14 once"),
    past("unit side 1.139", [("cbank", "unit_side_um", 1.139)], "[cbank] unit_side_um is 1.139, below the minimum of 1.14"),
    past("small side 1.139", [("cbank", "small_side_um", 1.139)], "[cbank] small_side_um is 1.139, below the minimum of 1.14"),
    past("small side area", [("cbank", "small_side_um", 1.14)],
         "[cbank] the area of a small_side_um square is 1.2996, below the minimum of 1.3"),
    past("unit side 75.01", [("cbank", "unit_side_um", 75.01)], "[cbank] unit_side_um is 75.01, above the maximum of 75"),
    past("small side 75.01", [("cbank", "small_side_um", 75.01)], "[cbank] small_side_um is 75.01, above the maximum of 75"),
    past("cbank switch w", [("cbank", "switch_w_um", 0.145), ("cbank", "small_switch_w_um", 0.0725)],
         "[cbank] switch_w_um is 0.145, below the minimum of 0.15"),
    past("cbank small switch w", [("cbank", "switch_w_um", 0.29), ("cbank", "small_switch_w_um", 0.145)],
         "[cbank] small_switch_w_um is 0.145, below the minimum of 0.15"),
    past("cbank switch l", [("cbank", "switch_l_um", 0.129)], "[cbank] switch_l_um is 0.129, below the minimum of 0.13"),
    past("small switch wide", [("cbank", "small_switch_w_um", 2.01)], "small_switch_w_um must be half of switch_w_um"),
    past("small switch narrow", [("cbank", "small_switch_w_um", 1.99)], "small_switch_w_um must be half of switch_w_um"),
    past("unit target low", [("cbank", "unit_target_ff", 4.21)], "more than 2% from unit_target_ff 4.21"),
    past("unit target high", [("cbank", "unit_target_ff", 4.39)], "more than 2% from unit_target_ff 4.39"),
    past("small side step", [("cbank", "small_side_um", 1.475)], "both must be positive"),
    past("bits 4", [("rbank", "bits", 4)], "[rbank] bits is 4; rcode has 5 bits"),
    past("bits 6", [("rbank", "bits", 6)], "[rbank] bits is 6; rcode has 5 bits"),
    past("fixed w", [("rbank", "fixed_w_um", 0.49)], "[rbank] fixed_w_um is 0.49, below the minimum of 0.5"),
    past("fixed l", [("rbank", "fixed_l_um", 0.49)], "[rbank] fixed_l_um is 0.49, below the minimum of 0.5"),
    past("branch w", [("rbank", "branch_w_um", 0.49)], "[rbank] branch_w_um is 0.49, below the minimum of 0.5"),
    past("branch l", [("rbank", "branch_l_um", 0.49)], "[rbank] branch_l_um is 0.49, below the minimum of 0.5"),
    past("rbank switch w", [("rbank", "switch_w_um", 0.145)], "[rbank] switch_w_um is 0.145, below the minimum of 0.15"),
    past("rbank switch l", [("rbank", "switch_l_um", 0.129)], "[rbank] switch_l_um is 0.129, below the minimum of 0.13"),
    past("finger w", [("rbank", "finger_w_um", 0.145)], "[rbank] finger_w_um is 0.145, below the minimum of 0.15"),
    past("span one", [("rbank", "span_ohm", [12.0])], "span_ohm must be two numbers"),
    past("span three", [("rbank", "span_ohm", [12.0, 14.0, 16.0])], "span_ohm must be two numbers"),
    past("span text", [("rbank", "span_ohm", ["12", 16.0])], "span_ohm must be two numbers"),
    past("span falling", [("rbank", "span_ohm", [16.0, 12.0])], "span_ohm must rise"),
    past("span flat", [("rbank", "span_ohm", [16.0, 16.0])], "span_ohm must rise"),
    past("span zero", [("rbank", "span_ohm", [0.0, 16.0])], "span_ohm must rise"),
    past("rcode 31 under", [("rbank", "span_ohm", [12.14, 16.0])], "rcode 31 gives 12.015 ohm, more than 1% from 12.14 ohm"),
    past("rcode 31 over", [("rbank", "span_ohm", [11.89, 16.0])], "rcode 31 gives 12.015 ohm, more than 1% from 11.89 ohm"),
    past("rcode 0 under", [("rbank", "span_ohm", [12.0, 16.16])], "rcode 0 gives 15.997 ohm, more than 1% from 16.16 ohm"),
    past("rcode 0 over", [("rbank", "span_ohm", [12.0, 15.83])], "rcode 0 gives 15.997 ohm, more than 1% from 15.83 ohm"),
    past("off capacitance zero", [("devices", "switch_off_ff_per_um", 0.0)],
         "[devices] switch_off_ff_per_um must be positive"),
    past("on resistance zero", [("devices", "switch_on_ohm_um", 0.0)], "[devices] switch_on_ohm_um must be positive"),
    past("span bool", [("rbank", "span_ohm", [True, 16.0])], "span_ohm must be two numbers"),
    past("q1 nx 0", [("cell", "q1_nx", 0)], "[cell] q1_nx is 0; npn13G2 takes 1 to 10 emitters"),
    past("q2 nx 11", [("cell", "q2_nx", 11)], "[cell] q2_nx is 11; npn13G2 takes 1 to 10 emitters"),
    past("damp w", [("cell", "damp_w_um", 0.49)], "[cell] damp_w_um is 0.49, below the minimum of 0.5"),
    past("damp l", [("cell", "damp_l_um", 0.49)], "[cell] damp_l_um is 0.49, below the minimum of 0.5"),
    past("decoupling small", [("cell", "decoupling_side_um", 1.139)],
         "[cell] decoupling_side_um is 1.139, below the minimum of 1.14"),
    past("decoupling large", [("cell", "decoupling_side_um", 75.01)],
         "[cell] decoupling_side_um is 75.01, above the maximum of 75"),
    past("stages 0", [("amplifier", "stages", 0)], "[amplifier] stages must be at least 1"),
    past("iref 0", [("amplifier", "iref_ma", 0.0)], "[amplifier] iref_ma must be positive"),
    past("replica nx 0", [("amplifier", "replica_nx", 0)], "[amplifier] replica_nx is 0; npn13G2 takes 1 to 10 emitters"),
    past("follower nx 11", [("amplifier", "follower_nx", 11)],
         "[amplifier] follower_nx is 11; npn13G2 takes 1 to 10 emitters"),
    past("replica nx 3", [("amplifier", "replica_nx", 3)], "replica_nx 3 must divide [cell] q2_nx 4"),
    past("vcas drop 0", [("amplifier", "vcas_drop_v", 0.0)], "[amplifier] vcas_drop_v must be positive"),
    past("pulldown 0", [("amplifier", "pulldown_ohm", 0.0)], "[amplifier] pulldown_ohm must be positive"),
    past("logic nmos w", [("logic", "nmos_w_um", 0.149)], "[logic] nmos_w_um is 0.149, below the minimum of 0.15"),
    past("logic pmos w", [("logic", "pmos_w_um", 0.149)], "[logic] pmos_w_um is 0.149, below the minimum of 0.15"),
    past("logic l", [("logic", "l_um", 0.129)], "[logic] l_um is 0.129, below the minimum of 0.13"),
    past("rise target 0", [("logic", "rise_target_ns", 0.0)], "[logic] rise_target_ns must be positive"),
    past("gate capacitance 0", [("logic", "gate_ff_per_um", 0.0)], "[logic] gate_ff_per_um must be positive"),
    past("saturation current 0", [("logic", "pmos_sat_ua_per_um", 0.0)], "[logic] pmos_sat_ua_per_um must be positive"),
    past("wire 0", [("logic", "wire_ff_per_um", 0.0)], "[logic] wire_ff_per_um must be positive"),
    past("bus negative", [("logic", "bus_um", -0.01)], "[logic] bus_um must not be negative"),
    past("taper 1", [("logic", "taper", 1.0)], "[logic] taper must be above 1"),
    past("base l 0", [("line", "base_l_ph", 0.0)], "[line] base_l_ph must be positive"),
    past("coupling 0", [("line", "coupling_pf", 0.0)], "[line] coupling_pf must be positive"),
    past("padding negative", [("line", "padding_ff", -0.01)], "[line] padding_ff must not be negative"),
    past("series negative", [("line", "series_ohm", -0.01)], "[line] series_ohm must not be negative"),
    # 77.3 pH on 28 fF is 52.54 ohm and 63.1 pH is 47.47 ohm, each just over 5% from 50 ohm
    past("base line high", [("line", "base_l_ph", 77.3)],
         "[line] the base line gives 52.54 ohm (77.3 pH on 28 fF), more than 5% from z0_ohm 50"),
    past("base line low", [("line", "base_l_ph", 63.1)],
         "[line] the base line gives 47.47 ohm (63.1 pH on 28 fF), more than 5% from z0_ohm 50"),
    # 70 pH on 11.8 + 13.5 fF is 52.60 ohm, and on 11.8 + 19.3 fF 47.44 ohm
    past("collector line high", [("line", "padding_ff", 13.5)],
         "[line] the collector line gives 52.60 ohm (70 pH on 25.3 fF), more than 5% from z0_ohm 50"),
    past("collector line low", [("line", "padding_ff", 19.3)],
         "[line] the collector line gives 47.44 ohm (70 pH on 31.1 fF), more than 5% from z0_ohm 50"),
    past("z0 low", [("line", "z0_ohm", 47.6)],
         "[line] the base line gives 50.00 ohm (70 pH on 28 fF), more than 5% from z0_ohm 47.6"),
    past("z0 high", [("line", "z0_ohm", 52.7)],
         "[line] the base line gives 50.00 ohm (70 pH on 28 fF), more than 5% from z0_ohm 52.7"),
    past("no tap", [("line", "stage_input_ff", 0.0)], "[line] the base line has no tap capacitance"),
]


@pytest.mark.parametrize("changes, message", PAST_LIMITS)
def test_limit_just_past_fails(changed_record, changes, message):
    print(f"expecting: {message}")
    fails(changed_record(*changes), message)


# Limits just inside, which pass

INSIDE_LIMITS = {
    # 1.1402 um squared is 1.30006 um^2.
    "small side area": [("cbank", "small_side_um", 1.1402)],
    "small side real": [("cbank", "small_side_um", 1.145)],
    # A 75 um unit is 1.5 * 5625 + 0.04 * 300 = 8449.5 fF, so the target moves with it.
    "unit side 75": [("cbank", "unit_side_um", 75.0), ("cbank", "unit_target_ff", 8449.5)],
    "cbank switch w": [("cbank", "switch_w_um", 0.30), ("cbank", "small_switch_w_um", 0.15)],
    "unit target low": [("cbank", "unit_target_ff", 4.22)],
    "unit target high": [("cbank", "unit_target_ff", 4.38)],
    "small side step": [("cbank", "small_side_um", 1.474)],
    "fill_order reversed": [("cbank", "fill_order", UNITS[::-1])],
    # Scale the on-resistance figure with the width so that every branch keeps its resistance.
    "rbank switch w": [("rbank", "switch_w_um", 0.15), ("devices", "switch_on_ohm_um", 660.0 * 0.15 / 2.0)],
    "finger w": [("rbank", "finger_w_um", 0.15)],
    "rcode 31 under": [("rbank", "span_ohm", [12.13, 16.0])],
    "rcode 31 over": [("rbank", "span_ohm", [11.9, 16.0])],
    "rcode 0 under": [("rbank", "span_ohm", [12.0, 16.15])],
    "rcode 0 over": [("rbank", "span_ohm", [12.0, 15.84])],
    "off capacitance small": [("devices", "switch_off_ff_per_um", 1e-6)],
    "q1 nx 1": [("cell", "q1_nx", 1)],
    "q2 nx 10": [("cell", "q2_nx", 10), ("amplifier", "replica_nx", 2)],
    "replica nx 2": [("amplifier", "replica_nx", 2)],
    "stages 1": [("amplifier", "stages", 1)],
    "lossless line": [("line", "series_ohm", 0.0)],
    "unpadded line": [("line", "padding_ff", 0.0), ("line", "stage_output_ff", 28.0)],
    "base line high": [("line", "base_l_ph", 77.1)],
    "base line low": [("line", "base_l_ph", 63.2)],
    "collector line high": [("line", "padding_ff", 13.7)],
    "collector line low": [("line", "padding_ff", 19.1)],
    "z0 low": [("line", "z0_ohm", 47.7)],
    "z0 high": [("line", "z0_ohm", 52.6)],
    "logic least sizes": [("logic", "nmos_w_um", 0.15), ("logic", "pmos_w_um", 0.15), ("logic", "l_um", 0.13)],
    "no bus": [("logic", "bus_um", 0.0)],
    "taper just above 1": [("logic", "taper", 1.01)],
}


@pytest.mark.parametrize("changes", INSIDE_LIMITS.values(), ids=INSIDE_LIMITS.keys())
def test_limit_just_inside_passes(changed_design, changes):
    record = changed_design(*changes)
    for section, key, value in changes:
        assert getattr(record, section).values[key] == value


# Bias and line model

def test_stage_current_is_iref_times_replica_ratio(real_design):
    assert design.replica_ratio(real_design) == 4
    assert design.stage_ma(real_design) == pytest.approx(6.0)


def test_record_lines_are_matched_with_equal_delay(real_design):
    ln = real_design.line
    base_c = ln.base_c_ff + ln.stage_input_ff
    collector_c = ln.collector_c_ff + ln.stage_output_ff
    print(f"base {ln.base_l_ph} pH on {base_c} fF, collector {ln.collector_l_ph} pH on {collector_c} fF + {ln.padding_ff} fF")
    assert ln.base_l_ph == pytest.approx(line.matched_inductance_ph(ln.z0_ohm, base_c), rel=0.01)
    assert ln.padding_ff == pytest.approx(line.padding_ff(ln.base_l_ph, base_c, ln.collector_l_ph, collector_c), abs=0.1)
    assert line.impedance_ohm(ln.collector_l_ph, collector_c + ln.padding_ff) == pytest.approx(ln.z0_ohm, rel=0.01)
