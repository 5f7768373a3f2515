import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from laburnum_gm import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = """DTMOS pfet 5/2 diode at 1 nA
.include {header}
.include {netlist}
vdd vdd 0 0.2
vss vss 0 -0.2
idiode d vss 1n
xdut d d vdd vss dtmos_pfet_w5_l2
.control
set num_threads=1
op
let vsg = (v(vdd) - v(d))*1000
echo vsg_1na = $&vsg
.endc
.end
"""


def main():
    """Keep the header of this corner for the study decks, and print the 5/2 diode's VSG in mV."""
    corner = os.environ["SIGNOFF_CORNER"]
    header = Path(os.environ["SIGNOFF_HEADER"])
    spice.read_header(header)
    folder = ROOT / "build" / "models"
    folder.mkdir(parents=True, exist_ok=True)
    seed = os.environ.get("SIGNOFF_SEED", "")
    shutil.copyfile(header, folder / (f"{corner}_sample_{seed}.spice" if seed else f"{corner}.spice"))

    work = Path(os.environ["SIGNOFF_DIR"])
    deck = work / "diode.spice"
    deck.write_text(DECK.format(header=header, netlist=os.environ["SIGNOFF_NETLIST"]))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True, timeout=120)
    found = re.search(r"^vsg_1na = (\S+)", run.stdout, re.M)
    if run.returncode != 0 or not found:
        sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
        sys.exit(f"the diode run of corner {corner} gave no VSG")
    print(f"vsg_1na = {float(found.group(1)):.2f}")


if __name__ == "__main__":
    main()
