# ---------------------------------------------------------------------------
# loop_bench.py  loop bench with both CMFB loops broken
# ---------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

from meas import cmbreak, loop_post
from meas.decks import SPICEINIT, DeckError, build_deck, cpu_minutes
from meas.waves import WaveError

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "loop.sp"


def break_netlist(text):
    """Netlist with both sink-gate breaks, and the names of their sides."""
    try:
        text, prefix = cmbreak.split_sink_gates(text, "integ1")
        first = cmbreak.break_nodes("xint1", prefix)
    except cmbreak.BreakError:
        text, prefix = cmbreak.split_sink_gates(text, "ota1")
        first = cmbreak.break_nodes("xint1.xota", prefix)
    text, prefix = cmbreak.split_sink_gates(text, "ota2")
    second = cmbreak.break_nodes("xint2.xota", prefix)
    return text, {"CM1_SENSE": first[0], "CM1_GATE": first[1],
                  "CM2_SENSE": second[0], "CM2_GATE": second[1], "ROOT": str(ROOT)}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        text, names = break_netlist(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        (folder / "cells_broken.spice").write_text(text)
        deck = build_deck(DECK.read_text(), os.environ["SIGNOFF_HEADER"],
                          folder / "cells_broken.spice", names)
    except (OSError, KeyError, cmbreak.BreakError, DeckError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        return 1
    (folder / "loop.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / "ngspice.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    if run.returncode != 0 or "simulation(s) aborted" in log_text:
        print(f"loop_bench: ngspice failed, see {folder / 'ngspice.log'}", file=sys.stderr)
        return 1
    try:
        result = loop_post.figures(loop_post.read_records(folder / "loop.dat"))
    except (WaveError, loop_post.stability.StabilityError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        return 1
    result["cpu_min"] = cpu_minutes()
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
