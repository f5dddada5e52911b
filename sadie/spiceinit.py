"""ngspice start-up file for the project's own command benches"""

from pathlib import Path

# same settings as signoff's own runs on the kit, so mismatch draws and model parsing agree
LINES = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]


def write(folder):
    """Write .spiceinit into the folder that ngspice will run in"""
    Path(folder, ".spiceinit").write_text("\n".join(LINES) + "\n")
