# Bench figures from written data

import argparse
import math
import os
import sys
from pathlib import Path

from bocsizer import banks, bench, design, logic

# Read a gate as high above 90 % of VDDD and low below 10 %; anything between is no code.
GATE_HIGH = 0.9
GATE_LOW = 0.1

# Read a branch from its bottom plate's share of the top voltage at 10 GHz. An engaged plate is held
# near ground by its switch (0.03 to 0.08 over the corners), an open one follows the capacitive
# divider (0.44 to 0.51).
PLATE_ENGAGED = 0.15
PLATE_OPEN = 0.3

class BenchError(Exception):
    pass


class Withheld(Exception):
    """The applied code differs from the code under test, so no figure may be printed."""


def read_table(path, columns):
    """Rows of a wrdata file with a header line, as dicts of the named columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data rows")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise BenchError(f"{path} lacks the columns {' '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise BenchError(f"{path} line {number} has {len(words)} fields, the header {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number} does not parse: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number} holds a value that is not finite")
        rows.append(dict(zip(header, values)))
    return rows


def whole(value, what):
    if value != round(value):
        raise BenchError(f"{what} {value} is not a whole number")
    return int(round(value))


def gate_bit(level, supply):
    if level >= GATE_HIGH * supply:
        return 1
    if level <= GATE_LOW * supply:
        return 0
    return None


def window_bit(row, gate, prefix=""):
    """A gate line's bit over a settled window: high if its least level is high, low if its greatest is low."""
    supply = row["supply"]
    if gate_bit(row[f"{prefix}least_{gate}"], supply) == 1:
        return 1
    if gate_bit(row[f"{prefix}greatest_{gate}"], supply) == 0:
        return 0
    return None


def applied_code(bits):
    """The code pair that gate bits g0 to g15 and r0 to r4 apply, or None where a bit is undecided."""
    gates, resistor_gates = bits[:16], bits[16:]
    if None in bits:
        return None
    return banks.read_code(gates, resistor_gates)


def supply_of(row):
    if row["supply"] <= 0:
        raise BenchError(f"VDDD reads {row['supply']} V")
    return row["supply"]


def require_code(slot, row, what, bits):
    """Raise Withheld unless the gate bits apply the row's code under test."""
    expected = (whole(row["ccode"], "ccode"), whole(row["rcode"], "rcode"))
    applied = applied_code(bits)
    if applied != expected:
        shown = "no code" if applied is None else f"ccode {applied[0]} rcode {applied[1]}"
        raise Withheld(f"window {slot}: {what} {shown}, the code under test is "
                       f"ccode {expected[0]} rcode {expected[1]}")


def check_point_code(rows):
    """Raise Withheld unless the gate levels of every operating point apply the code under test."""
    for slot, row in enumerate(rows):
        supply = supply_of(row)
        bits = [gate_bit(row[f"gate_g{k}"], supply) for k in range(16)]
        bits += [gate_bit(row[f"gate_r{k}"], supply) for k in range(5)]
        require_code(slot, row, "the gates apply", bits)


def check_code(rows, record):
    """Raise Withheld unless the drawn decoder's gates apply the code under test in every window
    of the transient and at every operating point of the AC analyses."""
    gates = bench.cbank_gates(record)
    for slot, row in enumerate(rows):
        supply = supply_of(row)
        require_code(slot, row, "the gates apply", [window_bit(row, gate) for gate in gates])
        require_code(slot, row, "the gates held for the AC analysis apply",
                     [gate_bit(row[f"held_{gate}"], supply) for gate in gates])


def decoder_figures(rows, record):
    """The drawn decoder's gate lines against the XSPICE decoder's, and both against the table."""
    gates = bench.cbank_gates(record)
    failures = []
    checked = {"g": 0, "r": 0}
    settles = []
    for row in rows:
        ccode, rcode = whole(row["ccode"], "ccode"), whole(row["rcode"], "rcode")
        supply_of(row)
        expected = banks.gate_levels(record, ccode) + tuple(rcode >> k & 1 for k in range(record.rbank.bits))
        for gate, bit in zip(gates, expected):
            checked[gate[0]] += 1
            drawn, reference = window_bit(row, gate), window_bit(row, gate, "ref_")
            if drawn is None or drawn != reference or reference != bit:
                failures.append(f"ccode {ccode} rcode {rcode}, {gate}: the drawn decoder reads "
                                f"{span_text(row, gate, '')}, the XSPICE decoder {span_text(row, gate, 'ref_')}, "
                                f"the table {bit}")
            settle = row[f"settle_{gate}_ns"]
            settles.append((settle if settle > 0 else 0.0, gate, ccode))
    slowest = max(settles)
    figures = [("decoder_mismatches", len(failures)), ("decoder_outputs_checked", checked["g"]),
               ("decoder_rbank_outputs_checked", checked["r"]), ("settle_max_ns", slowest[0])]
    return figures, failures, slowest


def span_text(row, gate, prefix):
    bit = window_bit(row, gate, prefix)
    shown = "neither high nor low" if bit is None else ("high" if bit else "low")
    return f"{row[f'{prefix}least_{gate}']:.3f} V to {row[f'{prefix}greatest_{gate}']:.3f} V ({shown})"


def engaged_branches(row):
    """Branches read as engaged, and the ones that read as neither engaged nor open."""
    engaged, unclear = set(), set()
    for k in range(16):
        share = row[f"plate_cb{k}"]
        if share <= PLATE_ENGAGED:
            engaged.add(k)
        elif share < PLATE_OPEN:
            unclear.add(k)
    return frozenset(engaged), frozenset(unclear)


def cbank_figures(rows, record):
    """Figures of the cbank bench, after the code readback."""
    check_code(rows, record)
    codes = [whole(row["ccode"], "ccode") for row in rows]
    errors = []
    steps = []

    # Compare each code's branches with the code map
    for slot, row in enumerate(rows):
        engaged, unclear = engaged_branches(row)
        if unclear or engaged != banks.code_map(record, codes[slot]):
            errors.append(codes[slot])

    # Compare each code with the one below it
    for slot in range(1, len(rows)):
        if codes[slot] != codes[slot - 1] + 1:
            continue
        low = rows[slot]["c_low_ff"] - rows[slot - 1]["c_low_ff"]
        high = rows[slot]["c_high_ff"] - rows[slot - 1]["c_high_ff"]
        steps.append((codes[slot], low, high))
        if (low <= 0 or high <= 0) and codes[slot] not in errors:
            errors.append(codes[slot])

    figures = [
        ("monotonic_errors", len(errors)),
        ("steps_checked", len(steps)),
        ("cbank_min_ff", min(row["c_low_ff"] for row in rows)),
        ("cbank_max_ff", max(row["c_low_ff"] for row in rows)),
        ("cbank_high_min_ff", min(row["c_high_ff"] for row in rows)),
        ("cbank_high_max_ff", max(row["c_high_ff"] for row in rows)),
    ]
    if steps:
        figures += [
            ("least_step_ff", min(low for _, low, _ in steps)),
            ("greatest_step_ff", max(low for _, low, _ in steps)),
            ("least_high_step_ff", min(high for _, _, high in steps)),
            ("greatest_high_step_ff", max(high for _, _, high in steps)),
        ]
        for code, low, high in steps:
            figures.append((f"step_{code:02d}_ff", low))
            figures.append((f"high_step_{code:02d}_ff", high))
    return figures, errors


def crossing_hz(rows, level, start_hz):
    """First frequency above start_hz where the response falls to level, interpolated in dB over log frequency."""
    above = [row for row in rows if row["hz"] >= start_hz]
    for low, high in zip(above, above[1:]):
        if low["response"] > level >= high["response"]:
            a, b = (20 * math.log10(row["response"]) for row in (low, high))
            share = (a - 20 * math.log10(level)) / (a - b)
            return math.exp(math.log(low["hz"]) + share * (math.log(high["hz"]) - math.log(low["hz"])))
    return None


def ac_figures(point_rows, sweep_rows, record):
    """Figures of the ac bench, after the code readback."""
    if len(point_rows) != 1:
        raise BenchError(f"the operating point file holds {len(point_rows)} rows, not 1")
    check_point_code(point_rows)
    row = point_rows[0]
    stages = record.amplifier.stages
    currents = [row[f"stage_{side}_{k}_ma"] for k in range(1, stages + 1) for side in bench.SIDES]
    cascodes = [row[f"q1_vce_{side}_{k}"] for k in range(1, stages + 1) for side in bench.SIDES]

    # Read gain at the sweep's first point, which must be the midband frequency, and bandwidth from the rest
    hertz = [r["hz"] for r in sweep_rows]
    if any(b <= a for a, b in zip(hertz, hertz[1:])) or any(r["response"] <= 0 for r in sweep_rows):
        raise BenchError("the sweep's frequencies do not rise or its response is not positive")
    if not math.isclose(hertz[0], bench.MIDBAND_HZ, rel_tol=1e-6):
        raise BenchError(f"the sweep starts at {hertz[0]:g} Hz, not at the midband frequency")
    midband = sweep_rows[0]["response"]
    corner = crossing_hz(sweep_rows, midband / math.sqrt(2), bench.MIDBAND_HZ)
    if corner is None:
        raise BenchError(f"the response stays within 3 dB of its midband value up to {hertz[-1] / 1e9:g} GHz")

    # Read the peaking below the 3-dB frequency
    highest = max(r["response"] for r in sweep_rows if r["hz"] <= corner)

    mean = sum(currents) / len(currents)
    return [
        ("applied_ccode", whole(row["ccode"], "ccode")),
        ("applied_rcode", whole(row["rcode"], "rcode")),
        ("gain_db", 20 * math.log10(midband)),
        ("bw_ghz", corner / 1e9),
        ("peaking_db", 20 * math.log10(highest / midband)),
        ("power_w", row["power_w"]),
        ("stage_ma", mean),
        ("stage_min_ma", min(currents)),
        ("stage_max_ma", max(currents)),
        ("stage_over_iref", mean / record.amplifier.iref_ma),
        ("q1_vce_min_v", min(cascodes)),
        ("q1_vce_max_v", max(cascodes)),
    ]


def ac(data, record):
    data = Path(data)
    point_rows = read_table(data.parent / bench.AC_POINT_DATA, bench.ac_point_columns(record))
    sweep_rows = read_table(data, ["hz", "response"])
    for name, value in ac_figures(point_rows, sweep_rows, record):
        show(name, value)


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def cbank(data, record):
    rows = read_table(data, bench.cbank_columns(record))

    # Print the decoder's figures before the readback, which withholds the bank's
    figures, failures, slowest = decoder_figures(rows, record)
    for failure in failures:
        print(f"cbank: {failure}")
    print(f"cbank: the slowest gate line is {slowest[1]}, settled {slowest[0]:.3f} ns after the update "
          f"into ccode {slowest[2]}")
    for name, value in figures:
        show(name, value)

    figures, errors = cbank_figures(rows, record)
    if errors:
        print(f"cbank: codes that fail the monotonic check: {' '.join(map(str, errors))}")
    for name, value in figures:
        show(name, value)


def scan_expected():
    """Bits that each sample of the scan bench must read, in the deck's order, from the pattern's codes."""
    word = bench.SCAN_CODE
    other = bench.complement(word)
    default = (banks.DEFAULT_CCODE, banks.DEFAULT_RCODE)

    def latches(code):
        return banks.code_bits(*code)

    def shifted_out(code):
        return [{"sdo": bit} for bit in banks.scan_word(*code)]

    return [latches(word), *shifted_out(word), latches(other), *shifted_out(other), latches(other),
            latches(default), *shifted_out(default)]


def level_text(level, bit):
    shown = "neither high nor low" if bit is None else ("high" if bit else "low")
    return f"{level:.3f} V ({shown})"


def scan_figures(rows, timing=bench.CHAIN_TIMING):
    """Errors and compared bits of the scan bench, and a line for each bit that fails."""
    samples = bench.scan_pattern(timing).samples
    expected = scan_expected()
    if len(rows) != len(samples):
        raise BenchError(f"the data file holds {len(rows)} samples, the bench takes {len(samples)}")
    failures = []
    checked = 0
    for index, (row, sample, bits) in enumerate(zip(rows, samples, expected)):
        at_ns = sample.time * 1e9
        if whole(row["sample"], "sample") != index or not math.isclose(row["at_ns"], at_ns, abs_tol=1e-6):
            raise BenchError(f"row {index} is sample {row['sample']:g} at {row['at_ns']:g} ns, the bench takes "
                             f"sample {index} at {at_ns:g} ns")
        supply = row["supply"]
        if supply <= 0:
            raise BenchError(f"VDDD reads {supply} V at sample {index}")

        # Read each bit on both chains, and the reference against the pattern
        for signal, bit in bits.items():
            checked += 1
            dut, ref = row[f"dut_{signal}"], row[f"ref_{signal}"]
            dut_bit, ref_bit = gate_bit(dut, supply), gate_bit(ref, supply)
            if dut_bit is None or dut_bit != ref_bit or ref_bit != bit:
                failures.append(f"sample {index}, {sample.label}: {signal} reads {level_text(dut, dut_bit)} "
                                f"on twd_scan and {level_text(ref, ref_bit)} on the reference, {bit} expected")
    return [("errors", len(failures)), ("bits_checked", checked)], failures


def scan(data, record):
    rows = read_table(data, bench.scan_columns())
    figures, failures = scan_figures(rows)
    for failure in failures:
        print(f"scan: {failure}")
    for name, value in figures:
        show(name, value)


def rise_ns(times, levels, supply):
    """10 % to 90 % time of the last rise of a waveform that ends above 90 % of supply."""
    if len(times) != len(levels) or len(times) < 2:
        raise BenchError(f"{len(times)} times against {len(levels)} levels")
    low, high = GATE_LOW * supply, GATE_HIGH * supply
    if levels[-1] < high:
        raise BenchError(f"the line ends at {levels[-1]:.3f} V, below {high:.3f} V")

    # Find the last upward crossing of each threshold
    def crossing(threshold):
        found = None
        for k in range(1, len(times)):
            if levels[k - 1] < threshold <= levels[k]:
                share = (threshold - levels[k - 1]) / (levels[k] - levels[k - 1])
                found = times[k - 1] + share * (times[k] - times[k - 1])
        if found is None:
            raise BenchError(f"the line never rises through {threshold:.3f} V")
        return found

    start = crossing(low)
    return (crossing(high) - start) * 1e9


def drive_figures(rows, record):
    """Each gate line's rise, the slowest, and the count of lines that rose."""
    _, outputs = logic.decoder_ports(record)
    times = [row["time"] for row in rows]
    supply = rows[-1]["vddd"]
    if supply <= 0:
        raise BenchError(f"VDDD reads {supply} V")
    rises = []
    for name in outputs:
        try:
            rises.append((name, rise_ns(times, [row[name] for row in rows], supply)))
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from None
    slowest = max(rises, key=lambda item: item[1])
    figures = [("rise_max_ns", slowest[1]), ("slowest_line", slowest[0]), ("lines_checked", len(rises))]
    return figures + [(f"rise_{name}_ns", value) for name, value in rises]


def drive(data, record):
    _, outputs = logic.decoder_ports(record)
    rows = read_table(data, ["time", "vddd"] + outputs)
    for name, value in drive_figures(rows, record):
        if name == "slowest_line":
            print(f"drive: the slowest line is {value}")
        else:
            show(name, value)


POSTS = {"cbank": (cbank, bench.CBANK_DATA), "ac": (ac, bench.AC_DATA), "scan": (scan, bench.SCAN_DATA),
         "drive": (drive, bench.DRIVE_DATA)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bocsizer.post", description="Print a bench's figures")
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--record", default="design/twdriver.toml")
    parser.add_argument("--data", help="the data file; by default the bench's file in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    function, name = POSTS[args.bench]
    data = args.data
    if data is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: neither --data nor SIGNOFF_DIR is given", file=sys.stderr)
            return 2
        data = Path(folder) / name
    try:
        record = design.load(args.record)
        function(data, record)
    except Withheld as reason:
        print(f"{args.bench}: figures withheld, {reason}", file=sys.stderr)
        return 1
    except (BenchError, design.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
