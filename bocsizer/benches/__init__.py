# Bench decks and figures

from pathlib import Path

from bocsizer import netlist
from bocsizer.benches import ac, cbank, drive, kick, scan

MODULES = {"cbank": cbank, "ac": ac, "scan": scan, "drive": drive, "kick": kick}
BENCHES = tuple(MODULES)

# Files that a deck reads beside it, with their writers
EVENT_FILES = {"cbank": (cbank.EVENTS, cbank.events)}


def write_benches(design, folder, benches=BENCHES):
    """Write each bench's deck, and next to it the event file that the deck reads."""
    writers = {name: module.deck for name, module in MODULES.items()}
    written = netlist.write_files(design, folder, benches, writers, ".sp", "deck")
    for name in benches:
        if name in EVENT_FILES:
            file, writer = EVENT_FILES[name]
            path = Path(folder) / file
            path.write_text(writer(design))
            written.append(path)
    return written
