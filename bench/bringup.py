"""Loop bring-up outside sign-off: the loop bench on any mix of behavioural and transistor blocks.

python3 -m bench.bringup FOLDER [--real block ...]
Blocks not named with --real come from benches/behavioural. Typical corner only.
"""

import argparse
import os
import sys
from pathlib import Path

from . import loop
from .sim import ROOT, Session

BLOCKS = ["ptat_bias", "ref_slicer", "sspd", "loop_filter", "vco", "amp_detect",
          "div_cml2", "cml2cmos", "div4", "pfd_dz", "charge_pump", "out_buffer"]
BEHAVIOURAL = {"ptat_bias": "bias_and_loads", "amp_detect": "bias_and_loads", "out_buffer": "bias_and_loads",
               "div_cml2": "dividers", "cml2cmos": "dividers", "div4": "dividers"}
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
HEADER = f"""* tt
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.temp 27
.param vdd=1.2
.param vdd_osc=1.5
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--real", nargs="*", default=[], choices=BLOCKS)
    parser.add_argument("--band", type=int, default=15)
    parser.add_argument("--tail", type=int, default=16)
    parser.add_argument("--lock-point", type=float, default=56.0, help="tank phase of lock with the behavioural sspd")
    parser.add_argument("--no-helper", action="store_true", help="fll_en low: the subsampling loop alone")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    files = []
    for block in BLOCKS:
        path = ROOT / "spice" / f"{block}.sp" if block in arguments.real else \
            ROOT / "benches" / "behavioural" / f"{BEHAVIOURAL.get(block, block)}.sp"
        if path not in files:
            files.append(path)
    files.append(ROOT / "spice" / "sspll_core.sp")
    (folder / "cells.spice").write_text("".join(path.read_text() + "\n" for path in files))
    (folder / "header.spice").write_text(HEADER)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(
            f"osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi\n"
            for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    environ = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                   SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
                   SIGNOFF_VDD_OSC="1.5", SIGNOFF_TEMP="27", SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    os.environ.update(environ)

    if "vco" not in arguments.real:
        loop.kick = lambda: ".ic v(xcore.xvco.x)=1 v(xcore.xvco.y)=0\n"
    if "div_cml2" not in arguments.real:
        loop.divider_ic = lambda: ""
    if "ref_slicer" not in arguments.real:
        loop.settle_slicer = lambda session: ""
    if "sspd" not in arguments.real:
        loop.lock_point = lambda session: arguments.lock_point
    loop.band_and_tail = lambda session: (arguments.band, arguments.tail, "")
    loop.HELPER = not arguments.no_helper
    figures = loop.run(Session())
    for name, value in figures.items():
        print(f"{name}: {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
