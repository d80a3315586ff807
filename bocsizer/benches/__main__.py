# Bench figures from written data

import argparse
import os
import sys
from pathlib import Path

from bocsizer import design
from bocsizer.benches import MODULES
from bocsizer.benches.common import BenchError, Withheld


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bocsizer.benches", description="Print a bench's figures")
    parser.add_argument("bench", choices=sorted(MODULES))
    parser.add_argument("--record", default="design/twdriver.toml")
    parser.add_argument("--data", help="the data file; by default the bench's file in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    module = MODULES[args.bench]
    data = args.data
    if data is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: neither --data nor SIGNOFF_DIR is given", file=sys.stderr)
            return 2
        data = Path(folder) / module.DATA
    try:
        record = design.load(args.record)
        module.report(data, record)
    except Withheld as reason:
        print(f"{args.bench}: figures withheld, {reason}", file=sys.stderr)
        return 1
    except (BenchError, design.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
