# bocsizer command line

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from bocsizer import banks, benches, design, device, extracted, line, netlist, sizing, thesis

LAYOUT_SCRIPT = Path(__file__).parent / "layout" / "draw.py"


def summary(record):
    c, r = record.cbank, record.rbank
    unit = banks.cmim_ff(c.unit_side_um, c.unit_side_um)
    small = banks.cmim_ff(c.small_side_um, c.small_side_um)
    first, second = banks.step_sizes(record)
    least, greatest = banks.step_range(banks.cbank_steps(record))
    lines = [
        f"design record {record.path} for {record.kit}",
        "",
        "C bank",
        f"  thermometer units  {c.units} x {unit:.3f} fF ({c.unit_side_um:g} um square), switch {c.switch_w_um:g}/{c.switch_l_um:g} um",
        f"  small unit         {small:.3f} fF ({c.small_side_um:g} um square), switch {c.small_switch_w_um:g}/{c.switch_l_um:g} um",
        f"  fill order         {' '.join(str(k) for k in c.fill_order)}",
        f"  ccode 0 to 31      {banks.cbank_ff(record, 0):.2f} fF to {banks.cbank_ff(record, 31):.2f} fF",
        f"  steps              {first:.3f} fF and {second:.3f} fF alternating, least {least:.3f} fF, greatest {greatest:.3f} fF",
        "",
        "R bank",
        f"  fixed rppd         {banks.rppd_ohm(r.fixed_w_um, r.fixed_l_um):.2f} ohm ({r.fixed_w_um:g}/{r.fixed_l_um:g} um)",
    ]
    for b in banks.rbank_branches(record):
        lines.append(
            f"  bit {b.bit}              {banks.branch_ohm(record, b):8.1f} ohm (rppd {b.rppd_w_um:g}/{b.rppd_l_um:g} um, "
            f"switch {b.switch_w_um:g}/{b.switch_l_um:g} um, {b.fingers} x {b.switch_w_um / b.fingers:g} um)")
    lines.append(f"  rcode 0 to 31      {banks.rbank_ohm(record, 0):.3f} ohm to {banks.rbank_ohm(record, 31):.3f} ohm")

    # Unit cell and amplifier
    cell, amp, ln = record.cell, record.amplifier, record.line
    base_c = ln.base_c_ff + ln.stage_input_ff
    collector_c = ln.collector_c_ff + ln.stage_output_ff + ln.padding_ff
    lines += [
        "",
        "Unit cell",
        f"  Q2 and Q1          npn13G2 Nx = {cell.q2_nx} and {cell.q1_nx}",
        f"  damping            {banks.rppd_ohm(cell.damp_w_um, cell.damp_l_um):.1f} ohm ({cell.damp_w_um:g}/{cell.damp_l_um:g} um)",
        f"  decoupling         {banks.cmim_ff(cell.decoupling_side_um, cell.decoupling_side_um):.0f} fF "
        f"({cell.decoupling_side_um:g} um square)",
        f"  emitter path       about {cell.emitter_path_ph:g} pH",
        "",
        "Amplifier",
        f"  stages             {amp.stages}",
        f"  bias               IREF {amp.iref_ma:g} mA, {design.stage_ma(record):g} mA a half-stage, VCAS at VCC - {amp.vcas_drop_v:g} V",
        f"  base line          {ln.base_l_ph:g} pH on {base_c:g} fF: {line.impedance_ohm(ln.base_l_ph, base_c):.1f} ohm, "
        f"{line.delay_ps(ln.base_l_ph, base_c):.3f} ps, cutoff {line.cutoff_ghz(ln.base_l_ph, base_c):.0f} GHz",
        f"  collector line     {ln.collector_l_ph:g} pH on {collector_c:g} fF: {line.impedance_ohm(ln.collector_l_ph, collector_c):.1f} ohm, "
        f"{line.delay_ps(ln.collector_l_ph, collector_c):.3f} ps, cutoff {line.cutoff_ghz(ln.collector_l_ph, collector_c):.0f} GHz",
    ]
    return "\n".join(lines)


def draw(record, cell, out):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise SystemExit("error: klayout is not on PATH")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("error: PDK_ROOT is not set")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    command = [klayout, "-zz", "-r", str(LAYOUT_SCRIPT),
               "-rd", f"record={record.path}", "-rd", f"cell={cell}", "-rd", f"out={out}"]

    # Give klayout a temporary folder of its own. The kit's PCell library writes each preprocessed
    # module under a fixed name in the temporary folder and deletes it, so two drawings at once
    # can remove each other's file.
    with tempfile.TemporaryDirectory(prefix="bocsizer-layout-") as scratch:
        env = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout", TMPDIR=scratch)
        result = subprocess.run(command, env=env, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0 or not Path(out).is_file():
        sys.stderr.write(result.stderr)
        raise SystemExit(f"error: drawing {cell} failed")


def size(args):
    """The size command: the thesis example, or the record's sizing at the specification's corners."""
    try:
        if args.thesis:
            print(thesis.report(thesis.example(Path(args.work) / "thesis")))
            return 0
        if not args.record:
            print("error: size needs a design record, or --thesis", file=sys.stderr)
            return 2
        record = design.load(args.record)
        corners = device.read_corners(args.limits)
        if args.corner:
            unknown = sorted(set(args.corner) - {c.name for c in corners})
            if unknown:
                raise sizing.SizingError(f"no corner named {' '.join(unknown)} in {args.limits}")
            corners = [c for c in corners if c.name in args.corner]
        progress = lambda text: print(text, file=sys.stderr)
        print(sizing.size(record, corners, args.work, args.netlist, sizing.read_rows(args.limits),
                          not args.no_search, progress, args.emitter_path))
    except (design.DesignError, device.DeviceError, extracted.ExtractedError, sizing.SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bocsizer", description="Sizing tool for optical-modulator driver front ends")
    commands = parser.add_subparsers(dest="command", required=True)

    show = commands.add_parser("summary", help="check the design record and print its bank values")
    show.add_argument("record")

    write = commands.add_parser("netlist", help="write the cell schematics and the bench decks")
    write.add_argument("record")
    write.add_argument("--out", default="build/cells", help="folder of the cell schematics")
    write.add_argument("--cell", action="append", choices=netlist.CELLS)
    write.add_argument("--bench-out", default="build/benches", help="folder of the bench decks")
    write.add_argument("--bench", action="append", choices=benches.BENCHES)

    sizing_parser = commands.add_parser("size", help="predict gain and bandwidth and propose a sizing")
    sizing_parser.add_argument("record", nargs="?")
    sizing_parser.add_argument("--thesis", action="store_true", help="reproduce the thesis's worked sizing")
    sizing_parser.add_argument("--netlist", help="an extracted twd_cell whose parasitics the prediction adds")
    sizing_parser.add_argument("--corner", action="append", help="a corner of the specification; all by default")
    sizing_parser.add_argument("--limits", default=str(device.LIMITS), help="the specification's corners and rows")
    sizing_parser.add_argument("--no-search", action="store_true", help="print the figures only, with no proposal")
    sizing_parser.add_argument("--emitter-path", action="store_true",
                               help="put the record's emitter_path_ph in series with each Q2 emitter")
    sizing_parser.add_argument("--work", default="build/size", help="folder of the device runs and their cache")

    layout = commands.add_parser("layout", help="draw one cell with klayout")
    layout.add_argument("record")
    layout.add_argument("cell", choices=netlist.CELLS)
    layout.add_argument("--out")

    args = parser.parse_args(argv)
    if args.command == "size":
        return size(args)
    try:
        record = design.load(args.record)
    except design.DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if args.command == "summary":
        print(summary(record))
    elif args.command == "netlist":
        # Write everything when neither cells nor benches are named
        written = []
        if args.cell or not args.bench:
            written += netlist.write_cells(record, args.out, args.cell or netlist.CELLS)
        if args.bench or not args.cell:
            written += benches.write_benches(record, args.bench_out, args.bench or benches.BENCHES)
        for path in written:
            print(f"wrote {path}")
    elif args.command == "layout":
        out = args.out or f"build/gds/{args.cell}.gds"
        draw(record, args.cell, out)
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
