"""Runs the logic bench once against each planted bug in tests/cases/logic, outside CI.

python3 tests/logic/planted.py [NAME ...] applies each patch to a copy of rtl/ and runs both
builds of the cocotb bench there. A patch that leaves every case passing is an error.
"""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PATCHES = ROOT / "tests" / "cases" / "logic"
COPIED = ("rtl", "model", "tests/logic")
MISS = re.compile(r"^miss: (\w+): (.*)$", re.M)
TOTALS = re.compile(r"^logic\.(cases|failures) = (\d+)$", re.M)


def run_one(patch):
    with tempfile.TemporaryDirectory(prefix="planted") as folder:
        copy = Path(folder)
        for part in COPIED:
            shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
        applied = subprocess.run(["patch", "-p1", "--forward", "-s", "-i", str(patch)], cwd=copy,
                                 capture_output=True, text=True)
        if applied.returncode != 0:
            raise SystemExit(f"{patch.name} does not apply:\n{applied.stdout}{applied.stderr}")
        done = subprocess.run([sys.executable, "tests/logic/run.py", str(copy / "out")], cwd=copy,
                              capture_output=True, text=True)
    text = done.stdout + done.stderr
    totals = dict(TOTALS.findall(done.stdout))
    if done.returncode != 0 or sorted(totals) != ["cases", "failures"]:
        raise SystemExit(f"{patch.name}: the bench did not finish (exit {done.returncode}):\n{text[-3000:]}")
    return int(totals["cases"]), MISS.findall(text)


def main(names):
    patches = sorted(PATCHES.glob("*.patch"))
    if names:
        patches = [patch for patch in patches if patch.stem in names]
        if len(patches) != len(names):
            raise SystemExit(f"no such patch among {[p.stem for p in sorted(PATCHES.glob('*.patch'))]}")
    uncaught = []
    for patch in patches:
        cases, misses = run_one(patch)
        print(f"{patch.stem}: {len(misses)} of {cases} cases missed", flush=True)
        for name, reason in misses:
            print(f"    {name}: {reason[:300]}", flush=True)
        if not misses:
            uncaught.append(patch.stem)
    if uncaught:
        raise SystemExit(f"not caught: {', '.join(uncaught)}")


if __name__ == "__main__":
    main(sys.argv[1:])
