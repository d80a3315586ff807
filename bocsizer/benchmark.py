# Tool against ngspice

import argparse
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bocsizer import agreement, amplifier, design, device, extracted, sizing
from bocsizer.benches import common

# Bounds of the tool's agreement with ngspice at every design point, and the peaking below which
# the peaking is compared
GAIN_BOUND_DB = 1.0
BANDWIDTH_BOUND_PCT = 10.0
PEAKING_BOUND_DB = 1.0
PEAKING_COMPARED_DB = 3.0

# Least ratio of ngspice's time to the tool's over all runs
RATIO_MIN = 100


@dataclass(frozen=True)
class Row:
    """The tool and ngspice at one design point, corner and code."""
    point: str
    corner: str
    ccode: int
    rcode: int
    tool_gain_db: float
    spice_gain_db: float
    tool_bw_ghz: float
    spice_bw_ghz: float
    tool_peaking_db: float
    spice_peaking_db: float
    tool_s: float
    spice_s: float

    @property
    def gain_error_db(self):
        return self.tool_gain_db - self.spice_gain_db

    @property
    def bw_error_pct(self):
        return (self.tool_bw_ghz / self.spice_bw_ghz - 1) * 100

    @property
    def peaking_error_db(self):
        return self.tool_peaking_db - self.spice_peaking_db

    def misses(self):
        """The bounds that this row misses, by name; peaking only where ngspice's is under PEAKING_COMPARED_DB."""
        found = []
        if not all(math.isfinite(v) for v in (self.gain_error_db, self.bw_error_pct, self.peaking_error_db)):
            return ["a figure that is not finite"]
        if abs(self.gain_error_db) > GAIN_BOUND_DB:
            found.append(f"gain {self.gain_error_db:+.2f} dB")
        if abs(self.bw_error_pct) > BANDWIDTH_BOUND_PCT:
            found.append(f"bandwidth {self.bw_error_pct:+.1f} %")
        if self.spice_peaking_db < PEAKING_COMPARED_DB and abs(self.peaking_error_db) > PEAKING_BOUND_DB:
            found.append(f"peaking {self.peaking_error_db:+.2f} dB")
        return found


def header_file(corner, ccode, rcode, folder):
    """The corner's model lines with the code, written where the deck can include them."""
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(device.corner_header(corner) + f".param ccode={ccode}\n.param rcode={rcode}\n")
    return path


def simulate(task):
    """One ac bench run in its own folder: its figures and its time."""
    record_path, corner, ccode, rcode, netlist, folder = task
    record = design.load(record_path)
    header = header_file(corner, ccode, rcode, folder)
    started = time.perf_counter()
    figures = agreement.simulate(record, header, netlist, folder)
    return figures, time.perf_counter() - started


def run(records, corners, netlist, folder, jobs=1, progress=print):
    """The tool and ngspice at every design point, corner and extreme code.

    The tool's device runs are cached first, and its kept reductions dropped, so that its time is
    that of one prediction. The ngspice runs go to jobs workers of one thread each, each run in a
    folder of its own.
    """
    points = [(record, corner, ccode, rcode) for record in records for corner in corners
              for ccode, rcode in sizing.EXTREME_CODES]
    headers = {c.name: device.corner_header(c) for c in corners}
    tasks = [(str(record.path), corner, ccode, rcode, str(netlist),
              str(Path(folder) / "ngspice" / record.path.stem / f"{corner.name}_{ccode}_{rcode}"))
             for record, corner, ccode, rcode in points]

    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, task) for task in tasks]

        # Predict while ngspice runs
        predictions = []
        for record, corner, ccode, rcode in points:
            tool = Path(folder) / "tool" / corner.name
            amplifier.predict(record, corner, headers[corner.name], ccode, rcode, tool, netlist)
            amplifier.forget_reductions()
            started = time.perf_counter()
            prediction = amplifier.predict(record, corner, headers[corner.name], ccode, rcode, tool, netlist)
            predictions.append((prediction, time.perf_counter() - started))

        rows = []
        for (record, corner, ccode, rcode), (prediction, tool_s), future in zip(points, predictions, futures):
            figures, spice_s = future.result()
            rows.append(Row(record.path.stem, corner.name, ccode, rcode, prediction.gain_db, figures["gain_db"],
                            prediction.bw_ghz, figures["bw_ghz"], sizing.peaking_db(prediction),
                            figures["peaking_db"], tool_s, spice_s))
            progress(f"benchmark: {record.path.stem} {corner.name} ccode {ccode} rcode {rcode}: "
                     f"tool {tool_s:.3f} s, ngspice {spice_s:.1f} s")
    return rows


def worst(rows, key):
    """The row with the largest magnitude of key; the first of equals."""
    if not rows:
        raise agreement.AgreementError("no rows to compare")
    found = rows[0]
    for row in rows[1:]:
        if abs(key(row)) > abs(key(found)):
            found = row
    return found


def report(rows):
    tool = sum(row.tool_s for row in rows)
    spice = sum(row.spice_s for row in rows)
    if tool <= 0:
        raise agreement.AgreementError("the tool's time reads zero")
    lines = [f"{'point':20s} {'corner':10s} {'ccode':>5s} {'rcode':>5s} {'gain tool':>9s} {'ngspice':>8s} "
             f"{'bw tool':>8s} {'ngspice':>8s} {'error':>7s} {'peak tool':>9s} {'ngspice':>8s} "
             f"{'tool s':>7s} {'ngspice s':>9s}"]
    for r in rows:
        lines.append(f"{r.point:20s} {r.corner:10s} {r.ccode:5d} {r.rcode:5d} {r.tool_gain_db:9.2f} "
                     f"{r.spice_gain_db:8.2f} {r.tool_bw_ghz:8.1f} {r.spice_bw_ghz:8.1f} {r.bw_error_pct:+6.1f}% "
                     f"{r.tool_peaking_db:9.2f} {r.spice_peaking_db:8.2f} {r.tool_s:7.3f} {r.spice_s:9.1f}")
    gain = worst(rows, lambda r: r.gain_error_db)
    bandwidth = worst(rows, lambda r: r.bw_error_pct)
    compared = [r for r in rows if r.spice_peaking_db < PEAKING_COMPARED_DB]
    lines.append(f"worst gain error {gain.gain_error_db:+.2f} dB ({gain.point} {gain.corner} ccode {gain.ccode} "
                 f"rcode {gain.rcode}), worst bandwidth error {bandwidth.bw_error_pct:+.1f} % ({bandwidth.point} "
                 f"{bandwidth.corner} ccode {bandwidth.ccode} rcode {bandwidth.rcode})")
    if compared:
        peaking = worst(compared, lambda r: r.peaking_error_db)
        lines.append(f"worst peaking error where ngspice peaks under {PEAKING_COMPARED_DB:g} dB: "
                     f"{peaking.peaking_error_db:+.2f} dB ({peaking.point} {peaking.corner} ccode {peaking.ccode} "
                     f"rcode {peaking.rcode})")
    misses = [(r, found) for r in rows if (found := r.misses())]
    for r, found in misses:
        lines.append(f"miss: {r.point} {r.corner} ccode {r.ccode} rcode {r.rcode}: {', '.join(found)}")
    ratio = spice / tool
    if ratio < RATIO_MIN:
        lines.append(f"miss: ngspice took {ratio:.1f} times the tool's time, under {RATIO_MIN}")
    lines.append(f"{len(rows) - len(misses)} of {len(rows)} within {GAIN_BOUND_DB:g} dB and {BANDWIDTH_BOUND_PCT:g} %; "
                 f"tool {tool:.2f} s, ngspice {spice:.1f} s, ratio {ratio:.0f}")
    return "\n".join(lines), ratio >= RATIO_MIN and not misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bocsizer.benchmark",
                                     description="Compare and time the tool's prediction against ngspice's AC analysis")
    parser.add_argument("records", nargs="+", help="design records, one a design point")
    parser.add_argument("--netlist", required=True, help="the extracted twd_cell")
    parser.add_argument("--limits", default=str(device.LIMITS))
    parser.add_argument("--work", default="build/benchmark")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        records = [design.load(path) for path in args.records]
        rows = run(records, device.read_corners(args.limits), args.netlist, args.work, args.jobs,
                   lambda text: print(text, file=sys.stderr))
        text, within = report(rows)
        print(text)
    except (agreement.AgreementError, design.DesignError, device.DeviceError, extracted.ExtractedError,
            common.BenchError, common.Withheld) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
