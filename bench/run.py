"""Entry of the sign-off command benches: python3 -m bench.run MODE."""

import importlib
import math
import sys
import traceback

from .sim import Session

MODES = ("tuning", "bank", "loop", "sspd", "pulling", "pfd", "slicer", "logic", "bias", "amp", "divider", "model", "noise",
         "catcher")


def report(figures, stream=sys.stdout):
    """Print figures as sign-off reads them. A value that is not a finite number is an error."""
    lines = []
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"figure {name} has no finite value ({value!r})")
        lines.append(f"{name} = {value:.6g}")
    for line in lines:
        print(line, file=stream)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in MODES:
        print(f"usage: python3 -m bench.run {{{'|'.join(MODES)}}}", file=sys.stderr)
        return 2
    try:
        mode = importlib.import_module(f"bench.{argv[0]}")
        figures = mode.run(Session())
        if not figures:
            raise ValueError(f"mode {argv[0]} returned no figures")
        report(figures)
    except Exception:
        traceback.print_exc()
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
