# Sizing report and proposals

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bocsizer import amplifier, banks, design, device, line, stage

EXTREME_CODES = ((0, 0), (0, 31), (31, 0), (31, 31))
MARGIN_DB = 1.5

# Frequencies of the stage figures: the midband point and one near the lines' working band
MIDBAND_HZ = 2e9
STAGE_HZ = 50e9

# IREF scales that the proposal tries, nearest the record's first, and the most stages it tries
IREF_STEPS = (1.0, 0.9, 1.1, 0.8, 1.2, 0.7, 1.3)
STAGES_MAX = 12
RBANK_SCALES = (0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25)
SEARCH_PER_DECADE = 25


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Rows:
    """The limits that sizing works to, read from the specification."""
    gain_min_db: float
    bandwidth_min_ghz: float
    power_max_w: float


@dataclass(frozen=True)
class Outcome:
    """The worst figures of one candidate over every corner and extreme code."""
    stages: int
    iref_ma: float
    line_ph: float
    padding_ff: float
    stage_input_ff: float
    stage_output_ff: float
    gain_db: float
    gain_at: str
    bw_ghz: float
    bw_at: str
    peaking_db: float
    power_w: float


def read_rows(path=device.LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing")
    try:
        with path.open("rb") as stream:
            specs = {row["name"]: row for row in tomllib.load(stream)["spec"]}
        return Rows(float(specs["gain"]["min"]), float(specs["bandwidth"]["min"]), float(specs["power"]["max"]))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: the gain, bandwidth and power rows do not read ({error})") from None


def least(items, key):
    """The item with the least key; the first of equals."""
    items = list(items)
    if not items:
        raise SizingError("nothing to compare")
    best = items[0]
    for item in items[1:]:
        if key(item) < key(best):
            best = item
    return best


def where(prediction):
    return f"{prediction.corner} ccode {prediction.ccode} rcode {prediction.rcode}"


def power_w(design, corner, bias):
    """DC power from VCC: every half-stage, the reference current and the two followers."""
    amp = design.amplifier
    followers = (corner.vdd - 1.0) / amp.pulldown_ohm + 1.0 / amp.pulldown_ohm
    return corner.vdd * (2 * amp.stages * bias.stage_ma * 1e-3 + amp.iref_ma * 1e-3 + followers)


def search_hz():
    return amplifier.sweep_hz(SEARCH_PER_DECADE)


def evaluate(record, corners, headers, folder, netlist, codes=EXTREME_CODES, hz=None, rbank_scale=1.0, emitter_ph=0.0):
    """Predictions at every corner and code."""
    predictions = []
    for corner in corners:
        for ccode, rcode in codes:
            predictions.append(amplifier.predict(record, corner, headers[corner.name], ccode, rcode,
                                                 Path(folder) / corner.name, netlist, hz, rbank_scale, emitter_ph))
    return predictions


def narrowest(predictions):
    """The prediction with the least bandwidth; one whose response never falls 3 dB counts as widest."""
    return least(predictions, lambda p: p.bw_ghz if math.isfinite(p.bw_ghz) else math.inf)


def outcome(record, corners, predictions):
    by_name = {c.name: c for c in corners}
    weakest_gain = least(predictions, lambda p: p.gain_db)
    narrow = narrowest(predictions)
    power = max(power_w(record, by_name[p.corner], p.bias) for p in predictions)
    ln = record.line
    return Outcome(record.amplifier.stages, record.amplifier.iref_ma, ln.base_l_ph, ln.padding_ff, ln.stage_input_ff,
                   ln.stage_output_ff, weakest_gain.gain_db, where(weakest_gain), narrow.bw_ghz, where(narrow),
                   max(peaking_db(p) for p in predictions), power)


def peaking_db(prediction):
    """How far the response rises above its midband value before the 3-dB bandwidth."""
    inside = [g for f, g in zip(prediction.hz, prediction.response) if f <= prediction.bw_ghz * 1e9]
    return 20 * math.log10(max(inside) / prediction.response[0])


def stage_figures(record, point, ccode, rcode, bank_ohm, parasitics):
    """Effective gm at the midband frequency, and input capacitance, output capacitance and input
    conductance at STAGE_HZ, of one half-stage, from one two-port."""
    midband, upper = amplifier.stage_two_port(record, point, ccode, rcode, bank_ohm, parasitics, [MIDBAND_HZ, STAGE_HZ])
    w = stage.omega(STAGE_HZ)
    return abs(midband[1, 0]), upper[0, 0].imag / w * 1e15, upper[1, 1].imag / w * 1e15, upper[0, 0].real * 1e3


def matched_line(record, corner, header, folder, netlist):
    """The line entries that match the loaded base line to z0 (3.1-2) and pad the collector line to the
    same tap capacitance and so the same delay, with the stage capacitances that they rest on, and the
    effective gm, all at the default code."""
    ln = record.line
    bias, point, parasitics = amplifier.operating_point(record, corner, header, banks.DEFAULT_RCODE,
                                                        Path(folder) / corner.name, netlist)
    gm, cin, cout, _ = stage_figures(record, point, banks.DEFAULT_CCODE, banks.DEFAULT_RCODE, bias.bank_ohm, parasitics)
    cin, cout = round(cin, 1), round(cout, 1)
    base_c = ln.base_c_ff + cin
    inductance = round(line.matched_inductance_ph(ln.z0_ohm, base_c), 1)
    padding = round(max(0.0, base_c - ln.collector_c_ff - cout), 1)
    entries = {"base_l_ph": inductance, "collector_l_ph": inductance, "padding_ff": padding,
               "stage_input_ff": cin, "stage_output_ff": cout}
    return entries, gm


def candidate(record, stages, iref_ma, entries):
    """The record with another stage count, IREF and line entries."""
    record = design.changed(record, "amplifier", stages=stages, iref_ma=iref_ma)
    return design.changed(record, "line", **entries)


def line_entries(result):
    """The line entries of an outcome, as candidate takes them."""
    return {"base_l_ph": result.line_ph, "collector_l_ph": result.line_ph, "padding_ff": result.padding_ff,
            "stage_input_ff": result.stage_input_ff, "stage_output_ff": result.stage_output_ff}


def meets(result, rows):
    """Whether a candidate keeps the gain margin and the bandwidth row at every corner and code."""
    return result.gain_db >= rows.gain_min_db + MARGIN_DB and result.bw_ghz >= rows.bandwidth_min_ghz


def least_stages(gain_of, floor_db, first, last=STAGES_MAX):
    """The least stage count from first up whose gain reaches floor_db, with every count tried."""
    tried = []
    for stages in range(max(1, first), last + 1):
        gain = gain_of(stages)
        tried.append((stages, gain))
        if gain >= floor_db:
            return stages, tried
    raise SizingError(f"no stage count from {first} to {last} reaches {floor_db:g} dB")


def propose(record, corners, headers, folder, netlist, rows, progress=print, emitter_ph=0.0):
    """Matched lines, the least stage count that keeps the gain margin, and IREF nearest the record's
    that also keeps the bandwidth row, all at the worst corner and code."""
    typical = next((c for c in corners if c.name == "tt"), corners[0])
    floor = rows.gain_min_db + MARGIN_DB
    hz = search_hz()
    results = {}
    for scale in IREF_STEPS:
        iref = round(record.amplifier.iref_ma * scale, 4)
        at_bias = design.changed(record, "amplifier", iref_ma=iref)
        entries, gm = matched_line(at_bias, typical, headers[typical.name], folder, netlist)
        inductance, padding = entries["base_l_ph"], entries["padding_ff"]

        def gain_of(stages):
            trial = candidate(record, stages, iref, entries)
            result = outcome(trial, corners, evaluate(trial, corners, headers, folder, netlist, hz=hz,
                                                      emitter_ph=emitter_ph))
            results[(iref, stages)] = result
            progress(f"size: IREF {iref:g} mA, {inductance:g} pH, {padding:g} fF, {stages} stages: "
                     f"gain {result.gain_db:.2f} dB, bandwidth {result.bw_ghz:.1f} GHz, "
                     f"peaking {result.peaking_db:.2f} dB")
            return result.gain_db

        # Start one below the lossless count of 3.1-1 at the default code's effective gm
        first = amplifier.stages_for(rows.gain_min_db, MARGIN_DB, gm, record.line.z0_ohm) - 1
        try:
            stages, _ = least_stages(gain_of, floor, first)
        except SizingError:
            continue
        if meets(results[(iref, stages)], rows):
            return results[(iref, stages)]
    raise SizingError("no IREF from 0.7 to 1.3 times the record's keeps both rows with matched lines")


def rbank_span(record, corners, headers, folder, netlist, rows, emitter_ph=0.0):
    """The R bank scales that keep the gain margin and the bandwidth row at every corner and extreme code."""
    hz = search_hz()
    usable = []
    for scale in RBANK_SCALES:
        predictions = evaluate(record, corners, headers, folder, netlist, hz=hz, rbank_scale=scale,
                               emitter_ph=emitter_ph)
        if meets(outcome(record, corners, predictions), rows):
            usable.append(scale)
    return usable


def stage_lines(record, prediction):
    """Device parameters and stage figures of one prediction."""
    q2 = prediction.point.q2
    bank = prediction.bias.bank_ohm
    wiring = prediction.parasitics.emitter_wiring_ac_ohm
    degeneration = bank + wiring + q2.re_ohm
    ce = amplifier.cbank_capacitance_ff(record, prediction.ccode, prediction.point.passives, STAGE_HZ)
    w = stage.omega(STAGE_HZ)
    cpi = (q2.cbe_ff + q2.cbex_ff) * 1e-15
    gm, cin, cout, gin = stage_figures(record, prediction.point, prediction.ccode, prediction.rcode, bank,
                                       prediction.parasitics)
    thesis_gm = stage.rc_degenerated_gm(q2.gm_s, cpi, q2.rb_ohm, degeneration, ce * 1e-15, stage.omega(MIDBAND_HZ))
    thesis_cin = stage.degenerated_input_capacitance(cpi, q2.gm_s, q2.rb_ohm, degeneration, w) * 1e15
    thesis_gin = stage.degenerated_input_conductance(cpi, q2.gm_s, q2.rb_ohm, degeneration, w) * 1e3
    zero = stage.degeneration_zero(bank + wiring, ce * 1e-15) / (2 * math.pi * 1e9)
    pole = stage.gm_pole(cpi, q2.gm_s, q2.rb_ohm, degeneration) / (2 * math.pi * 1e9)
    ln = record.line
    base_c = ln.base_c_ff + cin
    collector_c = ln.collector_c_ff + ln.padding_ff + cout
    return [
        f"  {prediction.corner:9s} ccode {prediction.ccode:2d} rcode {prediction.rcode:2d}: "
        f"Q2 {q2.ic_ma:.2f} mA, gm {q2.gm_s * 1e3:.0f} mS, beta {q2.beta:.0f}, Cpi {q2.cpi_ff:.1f} fF, "
        f"Cmu {q2.cmu_ff:.1f} fF, rb {q2.rb_ohm:.1f} ohm, re {q2.re_ohm:.1f} ohm, "
        f"ro {1 / max(abs(q2.go_s), 1e-12) / 1e3:.0f} kohm, Ccs {q2.ccs_ff:.1f} fF",
        f"      degeneration {bank:.2f} + {wiring:.2f} wiring + {q2.re_ohm:.2f} re ohm, C bank {ce:.1f} fF, "
        f"zero {zero:.0f} GHz, gm pole {pole:.0f} GHz",
        f"      effective gm {gm * 1e3:.1f} mS (3.1-12: {abs(thesis_gm) * 1e3:.1f} mS), "
        f"at 50 GHz Cin {cin:.1f} fF and Gin {gin:.2f} mS (3.1-8, 3.1-9: {thesis_cin:.1f} fF, {thesis_gin:.2f} mS), "
        f"Cout {cout:.1f} fF",
        f"      base line {line.impedance_ohm(ln.base_l_ph, base_c):.1f} ohm, cutoff "
        f"{line.cutoff_ghz(ln.base_l_ph, base_c):.0f} GHz; collector line "
        f"{line.impedance_ohm(ln.collector_l_ph, collector_c):.1f} ohm, cutoff "
        f"{line.cutoff_ghz(ln.collector_l_ph, collector_c):.0f} GHz",
        f"      predicted gain {prediction.gain_db:.2f} dB, bandwidth {prediction.bw_ghz:.1f} GHz, "
        f"stage {prediction.bias.stage_ma:.2f} mA",
    ]


def emitter_path_line(record, corners, headers, folder, netlist, predictions):
    """The worst bandwidth with the emitter-path inductance against the worst without it."""
    without = evaluate(record, corners, headers, folder, netlist)
    worst_with, worst_without = narrowest(predictions), narrowest(without)
    same = next(p for p in without if (p.corner, p.ccode, p.rcode) ==
                (worst_with.corner, worst_with.ccode, worst_with.rcode))
    return (f"emitter path {record.cell.emitter_path_ph:g} pH: worst bandwidth {worst_with.bw_ghz:.1f} GHz "
            f"({where(worst_with)}), where {same.bw_ghz:.1f} GHz without it; worst without it "
            f"{worst_without.bw_ghz:.1f} GHz ({where(worst_without)})")


def size(record, corners, folder, netlist=None, rows=None, search=True, progress=print, emitter_path=False):
    """The sizing report: figures at each corner and extreme code, then the proposal beside the record.

    With emitter_path, each Q2 emitter meets its network through the record's emitter-path inductance,
    and the report compares the worst bandwidth with and without it.
    """
    emitter_ph = record.cell.emitter_path_ph if emitter_path else 0.0
    rows = rows or read_rows()
    headers = {c.name: device.corner_header(c) for c in corners}
    lines = [f"sizing of {record.path} at {', '.join(c.name for c in corners)}"
             + (f", with the parasitics of {netlist}" if netlist else ", schematic only"), ""]
    predictions = evaluate(record, corners, headers, folder, netlist, emitter_ph=emitter_ph)
    for prediction in predictions:
        lines += stage_lines(record, prediction)
    current = outcome(record, corners, predictions)
    lines += ["", f"record: worst gain {current.gain_db:.2f} dB ({current.gain_at}), "
                  f"worst bandwidth {current.bw_ghz:.1f} GHz ({current.bw_at}), peaking up to {current.peaking_db:.2f} dB, "
                  f"power up to {current.power_w:.3f} W"]

    if emitter_path:
        lines.append(emitter_path_line(record, corners, headers, folder, netlist, predictions))

    # Compare with the lossless count of 3.1-1 at the least effective gm
    gms = [stage_figures(record, p.point, p.ccode, p.rcode, p.bias.bank_ohm, p.parasitics)[0] for p in predictions]
    gm, weakest = least(zip(gms, predictions), lambda pair: pair[0])
    stages = record.amplifier.stages
    lines.append(f"3.1-1 at the least effective gm, {gm * 1e3:.1f} mS ({where(weakest)}): {stages} lossless stages "
                 f"give {amplifier.gain_db(stages, gm, record.line.z0_ohm):.2f} dB, and "
                 f"{amplifier.stages_for(rows.gain_min_db, MARGIN_DB, gm, record.line.z0_ohm)} reach "
                 f"{rows.gain_min_db + MARGIN_DB:g} dB")
    if not search:
        return "\n".join(lines)

    progress("size: matching the lines and counting stages")
    searched = propose(record, corners, headers, folder, netlist, rows, progress, emitter_ph)
    proposed = candidate(record, searched.stages, searched.iref_ma, line_entries(searched))

    # Predict the proposal on the record's own sweep, so that both columns compare
    chosen = outcome(proposed, corners, evaluate(proposed, corners, headers, folder, netlist, emitter_ph=emitter_ph))
    progress("size: searching the R bank span")
    scales = rbank_span(proposed, corners, headers, folder, netlist, rows, emitter_ph)
    low, high = record.rbank.span_ohm
    span = (f"{min(scales) * low:.1f} to {max(scales) * high:.1f} ohm (scales {min(scales):g} to {max(scales):g})"
            if scales else "none of the scales tried")
    rows_text = [
        ("stages", f"{record.amplifier.stages}", f"{chosen.stages}"),
        ("line inductance", f"{record.line.base_l_ph:g} and {record.line.collector_l_ph:g} pH",
         f"{chosen.line_ph:g} and {chosen.line_ph:g} pH"),
        ("collector padding", f"{record.line.padding_ff:g} fF", f"{chosen.padding_ff:g} fF"),
        ("stage input, output", f"{record.line.stage_input_ff:g} and {record.line.stage_output_ff:g} fF",
         f"{chosen.stage_input_ff:g} and {chosen.stage_output_ff:g} fF"),
        ("stage current", f"{design.stage_ma(record):g} mA (IREF {record.amplifier.iref_ma:g} mA)",
         f"{chosen.iref_ma * design.replica_ratio(record):g} mA (IREF {chosen.iref_ma:g} mA)"),
        ("R bank span", f"{low:g} to {high:g} ohm", span),
        ("worst gain", f"{current.gain_db:.2f} dB", f"{chosen.gain_db:.2f} dB"),
        ("worst bandwidth", f"{current.bw_ghz:.1f} GHz", f"{chosen.bw_ghz:.1f} GHz"),
        ("greatest peaking", f"{current.peaking_db:.2f} dB", f"{chosen.peaking_db:.2f} dB"),
        ("power", f"{current.power_w:.3f} W", f"{chosen.power_w:.3f} W"),
    ]
    lines += ["", f"proposal (lines matched at tt and the default code, the least stages for "
                  f"{rows.gain_min_db + MARGIN_DB:g} dB everywhere, and bandwidth at least {rows.bandwidth_min_ghz:g} GHz):",
              f"  {'':20s} {'record':32s} proposed"]
    lines += [f"  {name:20s} {now:32s} {new}" for name, now, new in rows_text]
    return "\n".join(lines)
