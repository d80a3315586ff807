# Cell drawing entry for klayout -zz

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bocsizer import design  # noqa: E402
from bocsizer.layout import cbank, digital, rbank  # noqa: E402
from bocsizer.layout import cell as unit_cell  # noqa: E402

# The module is imported under another name, because klayout -rd passes the cell's name as the global "cell"
DRAWERS = {"twd_cbank": cbank.draw, "twd_rbank": rbank.draw, "twd_cell": unit_cell.draw,
           "twd_scan": digital.scan, "twd_decoder": digital.decoder}

record = design.load(globals()["record"])
canvas = DRAWERS[globals()["cell"]](record)
canvas.write(globals()["out"])
print(f"drew {globals()['cell']} into {globals()['out']}")
