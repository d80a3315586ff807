# Transistor decoder at slow_hot

import time

import pytest
from conftest import ROOT, run_ngspice

from bocsizer import banks, control, design, device, logic, netlist
from bocsizer.benches import common, drive

SIDE_INPUTS = ("c0", "k0", "k1", "k2", "k3", "k4")
XSPICE = "twd_decoder_xspice"

# The hand figure C V / I_sat holds the pmos at its saturation current all the way up. A constant
# current covers 10 % to 90 % in 0.8 C V / I, and the pmos gives no more than I_sat, so 0.8 is a
# floor wherever the record's load is the bench's, as on g0's single-finger switches. The current
# falls as |Vds| does: at slow_hot it is 0.98 of I_sat at 10 % of the swing, 0.83 at half and 0.29
# at 90 %, which over a fixed capacitor stretches 10-90 % to 1.13 C V / I. The driver's own drain
# and the slope of the stage before it add a few percent. 0.8 to 1.4 holds that and fails a factor
# of 2 in C or I either way.
HAND_RATIO = (0.8, 1.4)
RISE_LIMIT_NS = 1.0


def slow_hot():
    corners = {c.name: c for c in device.read_corners(ROOT / device.LIMITS)}
    return corners["slow_hot"]


def side_level(step, index):
    """The side inputs as six shifted square waves of period 6, so each goes both ways and no two agree."""
    return int((step + index) % 6 < 3)


def xspice_decoder(record):
    """The XSPICE decoder of the control path, between analog inputs and outputs at VDDD."""
    inputs, outputs = logic.decoder_ports(record)
    lines = [f".subckt {XSPICE} {' '.join(inputs + outputs)}"]
    lines.append(f"ainputs [{' '.join(inputs)}] [{' '.join('d' + name for name in inputs)}] scan_in")
    lines += control.decoder(record)
    lines.append(f"agates [{' '.join('gate_' + name for name in outputs)}] [{' '.join(outputs)}] gate_out")
    lines += control.models({})
    lines.append(f".ends {XSPICE}")
    return lines


def input_levels(step):
    """Each input's bit at one step: c4 to c1 count the step, the side inputs follow side_level."""
    bits = {f"c{k + 1}": step >> k & 1 for k in range(4)}
    bits.update({name: side_level(step, index) for index, name in enumerate(SIDE_INPUTS)})
    return bits


def expected_outputs(step, record):
    bits = input_levels(step)
    ccode = 2 * step + bits["c0"]
    gates = banks.gate_levels(record, ccode)
    resistor_gates = tuple(bits[f"k{k}"] for k in range(record.rbank.bits))
    return dict(zip(logic.decoder_ports(record)[1], gates + resistor_gates))


def read_levels(output, names):
    """Levels echoed as 'level STEP NAME TRANSISTOR XSPICE', each required once."""
    levels = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "level":
            try:
                levels[(int(words[1]), words[2])] = (float(words[3]), float(words[4]))
            except ValueError:
                raise ValueError(f"ngspice echoed {line.strip()}") from None
    missing = [(step, name) for step in range(16) for name in names if (step, name) not in levels]
    if missing:
        raise ValueError(f"ngspice gave no level for {missing[:4]}")
    return levels


def mismatches(levels, record, supply):
    """Outputs that read neither high nor low, differ from XSPICE, or differ from the table."""
    found = []
    for step in range(16):
        expected = expected_outputs(step, record)
        for name in logic.decoder_ports(record)[1]:
            volts = levels[(step, name)]
            transistor, xspice = (common.gate_bit(level, supply) for level in volts)
            if transistor is None or transistor != xspice or xspice != expected[name]:
                found.append(f"input {step:04b}, {name}: transistor {volts[0]:.4g} V, XSPICE {volts[1]:.4g} V, "
                             f"table {expected[name]}")
    return found


def hand_ratio(rise, hand):
    """Measured rise over C V / I, which must lie within HAND_RATIO."""
    ratio = rise / hand
    if not HAND_RATIO[0] <= ratio <= HAND_RATIO[1]:
        raise ValueError(f"the rise is {ratio:.3f} of C V / I, outside {HAND_RATIO[0]} to {HAND_RATIO[1]}")
    return ratio


# Logic at the 16 inputs of c1 to c4

def test_side_inputs_go_both_ways_and_differ(real_design):
    columns = [tuple(input_levels(step)[name] for step in range(16)) for name in SIDE_INPUTS]
    for name, column in zip(SIDE_INPUTS, columns):
        print(f"{name}: {''.join(map(str, column))}")
        assert set(column) == {0, 1}
    assert len(set(columns)) == len(columns)


def test_decoder_matches_xspice_at_every_input(real_design, tmp_path):
    corner = slow_hot()
    inputs, outputs = logic.decoder_ports(real_design)
    (tmp_path / "twd_decoder.spice").write_text(netlist.twd_decoder(real_design))
    lines = ["* twd_decoder against the XSPICE decoder by operating points", device.corner_header(corner).strip(),
             ".include twd_decoder.spice", "Vvddd vddd 0 {vddd}"]
    lines += [f"V{name} {name} 0 dc 0" for name in inputs]
    lines.append(f"Xdecoder {' '.join(inputs + outputs)} vddd 0 twd_decoder")
    lines.append(f"Xxspice {' '.join(inputs + ['x' + name for name in outputs])} {XSPICE}")
    lines += xspice_decoder(real_design)

    # Go straight to source stepping. From zero each op otherwise spends about 280 iterations
    # in Newton and gmin stepping first, 13 s for the 16 points against 2.5 s.
    lines += [".control", "set num_threads=1", "option noopiter gminsteps=0"]
    for step in range(16):
        for name, bit in input_levels(step).items():
            lines.append(f"alter v{name} dc = {corner.vddd if bit else 0}")
        lines.append("op")
        lines += [f'echo "level {step} {name} $&v({name}) $&v(x{name})"' for name in outputs]
    lines += [".endc", ".end"]

    began = time.monotonic()
    levels = read_levels(run_ngspice(tmp_path, "\n".join(lines) + "\n"), outputs)
    print(f"16 operating points in {time.monotonic() - began:.1f} s")

    # Compare each output with XSPICE, and both with the table
    found = mismatches(levels, real_design, corner.vddd)
    print("\n".join(found) or f"{len(levels)} outputs agree")
    assert not found
    assert len(levels) == 16 * len(outputs)


# Rise times into the full loads

@pytest.fixture(scope="module")
def rises(tmp_path_factory):
    record = design.load(ROOT / "design" / "twdriver.toml")
    corner = slow_hot()
    folder = tmp_path_factory.mktemp("rise")
    (folder / "twd_decoder.spice").write_text(netlist.twd_decoder(record))

    # Run the drive bench's rise run on the schematic at slow_hot, and leave out its update run
    deck = drive.deck(record).splitlines()
    written = next(k for k, line in enumerate(deck) if line.startswith(f"wrdata {drive.DATA} "))
    deck = [deck[0], device.corner_header(corner).strip(), ".include twd_decoder.spice", *deck[1:written + 1],
            ".endc", ".end"]
    began = time.monotonic()
    run_ngspice(folder, "\n".join(deck) + "\n")
    print(f"rise run of {drive.TIMING.rise_end * 1e9:g} ns in {time.monotonic() - began:.1f} s")

    # Keep a line's reading error for its own test, so that the other lines still report
    _, outputs = logic.decoder_ports(record)
    rows = common.read_table(folder / drive.DATA, ["time", "vddd"] + outputs)
    times = [row["time"] for row in rows]
    found = {}
    for name in outputs:
        try:
            found[name] = drive.rise_ns(times, [row[name] for row in rows], corner.vddd)
        except common.BenchError as error:
            found[name] = error
    return record, found


def rise_of(found, output):
    if isinstance(found[output], common.BenchError):
        pytest.fail(f"{output}: {found[output]}")
    return found[output]


def hand_ns(record, output):
    stages = logic.driver_stages(record, output)
    return logic.hand_rise_ns(record, logic.load_ff(record, output), stages[-1] * record.logic.pmos_w_um)


def test_driver_rise_follows_the_hand_calculation(rises):
    record, found = rises
    rise, hand = rise_of(found, "g0"), hand_ns(record, "g0")
    print(f"g0: {rise * 1e3:.0f} ps against C V / I {hand * 1e3:.0f} ps, ratio {rise / hand:.3f}")
    hand_ratio(rise, hand)


@pytest.mark.parametrize("output", [f"g{k}" for k in range(16)] + [f"r{k}" for k in range(5)])
def test_every_line_rises_within_1_ns(rises, output):
    record, found = rises
    rise = rise_of(found, output)
    stages = logic.driver_stages(record, output)
    print(f"{output}: stages {stages}, load {logic.load_ff(record, output):.0f} fF, "
          f"rise {rise * 1e3:.0f} ps, {rise / hand_ns(record, output):.2f} of C V / I")
    assert rise < RISE_LIMIT_NS


# Comparison and band

def settled(record, supply):
    """Levels as a correct decoder and XSPICE would give them."""
    levels = {}
    for step in range(16):
        for name, bit in expected_outputs(step, record).items():
            levels[(step, name)] = (supply * bit, supply * bit)
    return levels


def test_settled_levels_agree(real_design):
    assert mismatches(settled(real_design, 1.08), real_design, 1.08) == []


@pytest.mark.parametrize("change, transistor, xspice", [
    ("just above the low threshold", 0.1 * 1.08 + 1e-3, 0.0),
    ("just below the high threshold", 0.9 * 1.08 - 1e-3, 0.0),
    ("high against XSPICE low", 1.08, 0.0),
    ("both high against the table", 1.08, 1.08),
])
def test_a_wrong_output_is_found(real_design, change, transistor, xspice):
    levels = settled(real_design, 1.08)
    assert expected_outputs(3, real_design)["g5"] == 0
    levels[(3, "g5")] = (transistor, xspice)
    found = mismatches(levels, real_design, 1.08)
    print(f"{change}: {found}")
    assert len(found) == 1 and found[0].startswith("input 0011, g5:")


def test_xspice_low_against_transistor_high_is_found(real_design):
    levels = settled(real_design, 1.08)
    assert expected_outputs(3, real_design)["g0"] == 1
    levels[(3, "g0")] = (1.08, 0.0)
    assert len(mismatches(levels, real_design, 1.08)) == 1


def test_missing_or_garbled_level_fails(real_design):
    names = logic.decoder_ports(real_design)[1]
    output = "\n".join(f"level {step} {name} 1.08 1.08" for step in range(16) for name in names)
    assert len(read_levels(output, names)) == 16 * len(names)
    with pytest.raises(ValueError, match=r"no level for \[\(15, 'r4'\)\]"):
        read_levels(output.rsplit("\n", 1)[0], names)
    garbled = output.replace("level 0 g0 1.08 1.08", "level 0 g0 1.08V 1.08", 1)
    with pytest.raises(ValueError, match="echoed level 0 g0 1.08V 1.08"):
        read_levels(garbled, names)


@pytest.mark.parametrize("ratio, passes", [(0.799, False), (0.801, True), (1.399, True), (1.401, False)])
def test_hand_band_edges(ratio, passes):
    if passes:
        assert hand_ratio(ratio * 0.5, 0.5) == pytest.approx(ratio)
    else:
        with pytest.raises(ValueError, match="outside 0.8 to 1.4"):
            hand_ratio(ratio * 0.5, 0.5)
