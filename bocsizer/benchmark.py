# Tool against ngspice timing

import argparse
import sys
import time
from pathlib import Path

from bocsizer import agreement, amplifier, design, device, extracted, post, sizing


def header_file(corner, ccode, rcode, folder):
    """The corner's model lines with the code, written where the deck can include them."""
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(device.corner_header(corner) + f".param ccode={ccode}\n.param rcode={rcode}\n")
    return path


def run(record, corners, netlist, folder, progress=print):
    """Time the tool and ngspice at every corner and extreme code; the tool's device runs are cached first."""
    points = [(corner, ccode, rcode) for corner in corners for ccode, rcode in sizing.EXTREME_CODES]
    headers = {c.name: device.corner_header(c) for c in corners}

    # Fill the device cache
    for corner, ccode, rcode in points:
        amplifier.predict(record, corner, headers[corner.name], ccode, rcode, Path(folder) / "tool" / corner.name, netlist)

    rows = []
    for corner, ccode, rcode in points:
        started = time.perf_counter()
        prediction = amplifier.predict(record, corner, headers[corner.name], ccode, rcode,
                                       Path(folder) / "tool" / corner.name, netlist)
        tool_s = time.perf_counter() - started

        where = Path(folder) / "ngspice" / f"{corner.name}_{ccode}_{rcode}"
        header = header_file(corner, ccode, rcode, where)
        started = time.perf_counter()
        gain, bandwidth, _ = agreement.simulate(record, header, netlist, where)
        spice_s = time.perf_counter() - started
        rows.append((corner.name, ccode, rcode, prediction.gain_db, gain, prediction.bw_ghz, bandwidth, tool_s, spice_s))
        progress(f"benchmark: {corner.name} ccode {ccode} rcode {rcode}: tool {tool_s:.3f} s, ngspice {spice_s:.1f} s")
    return rows


def report(rows):
    tool = sum(row[7] for row in rows)
    spice = sum(row[8] for row in rows)
    if tool <= 0:
        raise agreement.AgreementError("the tool's time reads zero")
    lines = [f"{'corner':10s} {'ccode':>5s} {'rcode':>5s} {'gain tool':>10s} {'ngspice':>8s} {'bw tool':>8s} "
             f"{'ngspice':>8s} {'tool s':>7s} {'ngspice s':>9s}"]
    for name, ccode, rcode, pg, sg, pb, sb, ts, ss in rows:
        lines.append(f"{name:10s} {ccode:5d} {rcode:5d} {pg:10.2f} {sg:8.2f} {pb:8.1f} {sb:8.1f} {ts:7.3f} {ss:9.1f}")
    lines.append(f"total: tool {tool:.2f} s, ngspice {spice:.1f} s, ratio {spice / tool:.0f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bocsizer.benchmark",
                                     description="Time the tool's prediction against ngspice's AC analysis")
    parser.add_argument("record")
    parser.add_argument("--netlist", required=True, help="the extracted twd_cell")
    parser.add_argument("--limits", default=str(device.LIMITS))
    parser.add_argument("--work", default="build/benchmark")
    args = parser.parse_args(argv)
    try:
        record = design.load(args.record)
        rows = run(record, device.read_corners(args.limits), args.netlist, args.work,
                   lambda text: print(text, file=sys.stderr))
        print(report(rows))
    except (agreement.AgreementError, design.DesignError, device.DeviceError, extracted.ExtractedError,
            post.BenchError, post.Withheld) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
