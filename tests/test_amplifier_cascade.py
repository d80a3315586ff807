# Amplifier cascade against ngspice

import cmath
import math
import time
from pathlib import Path

import numpy as np
import pytest

from bocsizer import amplifier, device, extracted
from bocsizer import design as design_module

DECK = Path(__file__).resolve().parent / "cases" / "two_stage.sp"
STAGES = 2
HZ = (5e9, 77.5e9, 150e9)

# Ideal stage of the deck
INPUT_F = 25e-15
INPUT_S = 1e-3
GM_S = 40e-3
OUTPUT_F = 10e-15
REVERSE_F = 2e-15

# Gain within 0.1 %, phase within 0.5 degrees, and a missing padding moves the gain by over 1 %
GAIN = 0.001
PHASE_DEG = 0.5
PLANTED = 0.01

# Line values of the case deck, and the deck elements that carry them in the deck's units
CASE_LINE = {"base_l_ph": 62.5, "collector_l_ph": 62.5, "series_ohm": 0.5, "padding_ff": 15.0, "z0_ohm": 50.0,
             "coupling_pf": 100.0, "base_c_ff": 0.0, "collector_c_ff": 0.0, "stage_input_ff": 25.0,
             "stage_output_ff": 10.0}
LINE_ELEMENTS = {
    "Lbase_1": ("base_l_ph", 1e-12),
    "Lcollector_1": ("collector_l_ph", 1e-12),
    "Rbase_1": ("series_ohm", 1.0),
    "Cpadding_1": ("padding_ff", 1e-15),
    "Rsource": ("z0_ohm", 1.0),
    "Rout": ("z0_ohm", 1.0),
    "Ccouple": ("coupling_pf", 1e-12),
}


def ideal_cell(hz):
    """The deck's stage as admittance matrices between base tap and collector tap, one a frequency."""
    w = 2 * np.pi * np.asarray(hz, dtype=float)
    y = np.zeros((len(w), 2, 2), dtype=complex)
    y[:, 0, 0] = INPUT_S + 1j * w * (INPUT_F + REVERSE_F)
    y[:, 0, 1] = -1j * w * REVERSE_F
    y[:, 1, 0] = GM_S - 1j * w * REVERSE_F
    y[:, 1, 1] = 1j * w * (OUTPUT_F + REVERSE_F)
    return y


def element_values(deck):
    values = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0] in "LRC":
            values[words[0]] = extracted.value(words[3])
    return values


def printed_rows(output):
    """Rows of 'index frequency real imaginary' from ngspice's print; anything short of three is an error."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].isdigit():
            try:
                rows.append((float(words[1]), complex(float(words[2]), float(words[3]))))
            except ValueError:
                raise ValueError(f"ngspice printed a row that does not parse: {line!r}") from None
    if len(rows) != len(HZ):
        raise ValueError(f"ngspice printed {len(rows)} rows of v(out), not {len(HZ)}:\n{output[-2000:]}")
    return rows


def tool_volts(design, hz):
    """Complex v(out) of the tool's half-circuit for a unit source EMF."""
    net = amplifier.amplifier_network(design, ideal_cell(hz), hz)
    volts = net.solve(hz, {"couple": 1 / design.line.z0_ohm})
    return volts[:, net.nodes["out"]]


def phase_deg(value):
    return math.degrees(cmath.phase(value))


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Frequencies and complex v(out) from ngspice on the case deck."""
    if not DECK.is_file():
        pytest.fail(f"the case deck {DECK} is missing")
    folder = tmp_path_factory.mktemp("cascade")
    print(f"running ngspice on {DECK.name} in {folder}")
    start = time.perf_counter()
    try:
        output = device.run_ngspice(DECK.read_text(), folder, "two_stage")
    except device.DeviceError as error:
        pytest.fail(f"ngspice did not run the case deck: {error}")
    print(f"ngspice took {time.perf_counter() - start:.2f} s")
    try:
        return printed_rows(output)
    except ValueError as error:
        pytest.fail(str(error))


# Deck

@pytest.fixture
def case_design(changed_design):
    """The record with two stages and the case deck's line."""
    return changed_design(("amplifier", "stages", STAGES), *[("line", key, value) for key, value in CASE_LINE.items()])


def test_deck_carries_the_case_line_values():
    if not DECK.is_file():
        pytest.fail(f"the case deck {DECK} is missing")
    values = element_values(DECK.read_text())
    for element, (key, unit) in LINE_ELEMENTS.items():
        expected = CASE_LINE[key] * unit
        print(f"{element}: deck {values.get(element)}, case {key} = {expected}")
        assert values.get(element) == pytest.approx(expected, rel=1e-9), element


def test_ngspice_prints_the_three_frequencies(simulated):
    hz = [f for f, _ in simulated]
    print(f"ngspice frequencies: {hz}")
    assert hz == pytest.approx(HZ, rel=1e-9)


# Cascade

def test_gain_and_phase_match_ngspice(simulated, case_design):
    design = case_design
    hz = [f for f, _ in simulated]
    gains = amplifier.gains(design, ideal_cell(hz), hz)
    volts = tool_volts(design, hz)
    misses = []
    for (f, spice), gain, volt in zip(simulated, gains, volts):
        error = gain / (2 * abs(spice)) - 1
        turn = (phase_deg(volt) - phase_deg(spice) + 180) % 360 - 180
        print(f"{f / 1e9:6.1f} GHz: gain tool {gain:.6f}, ngspice {2 * abs(spice):.6f} ({error:+.1e}); "
              f"phase tool {phase_deg(volt):+.3f}, ngspice {phase_deg(spice):+.3f} deg ({turn:+.3f})")
        if abs(error) > GAIN or abs(turn) > PHASE_DEG:
            misses.append(f / 1e9)
    assert not misses, f"the tool and ngspice differ at {misses} GHz"


def test_comparison_catches_a_missing_padding(simulated, case_design):
    # Let the record claim the whole tap as stage output, so that it still reads as a 50 ohm line
    design = design_module.changed(case_design, "line", padding_ff=0.0, stage_output_ff=25.0)
    f, spice = simulated[-1]
    gain = amplifier.gains(design, ideal_cell([f]), [f])[0]
    error = gain / (2 * abs(spice)) - 1
    print(f"{f / 1e9:.1f} GHz without padding: gain tool {gain:.6f}, ngspice {2 * abs(spice):.6f} ({error:+.3%})")
    assert abs(error) > PLANTED


# Printout

def test_short_printout_fails():
    output = "0\t5.0e+09\t-9.4e-01\t8.4e-02\n1\t7.75e+10\t-1.3e-01\t9.1e-01\n"
    with pytest.raises(ValueError, match="2 rows"):
        printed_rows(output)


def test_garbled_printout_fails():
    output = "0\t5.0e+09\t-9.4e-01\t8.4e-02\n1\t7.75e+10\tnan-ish\t9.1e-01\n2\t1.5e+11\t9.9e-01\t5.3e-01\n"
    with pytest.raises(ValueError, match="does not parse"):
        printed_rows(output)


def test_empty_printout_fails():
    with pytest.raises(ValueError, match="0 rows"):
        printed_rows("Error: no such vector out\n")
