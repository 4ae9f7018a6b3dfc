"""Runs the cocotb bench of sspll_ctrl in Icarus: python3 tests/logic/run.py FOLDER."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.coldstart import simulate  # noqa: E402

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/logic/run.py FOLDER")
    simulate(Path(sys.argv[1]).resolve(), "cases", Path(__file__).resolve().parent)
