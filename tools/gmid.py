#!/usr/bin/env python3
"""Sizing tables for the SG13G2 devices: gm/ID, fT and gds/ID against ID/W, and HBT gm and fT against Ic."""

import argparse
import os
import shutil
import subprocess
import sys
import time

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")

CORNERS = {
    "tt": {"mos": "mos_tt", "hbt": "hbt_typ", "temp": 27},
    "ss": {"mos": "mos_ss", "hbt": "hbt_wcs", "temp": 125},
    "ff": {"mos": "mos_ff", "hbt": "hbt_bcs", "temp": -40},
}
LENGTHS_UM = (0.13, 0.5)
WIDTH_UM = 2.0
VDS = 0.6
VCE = 1.0
ROWS = 30

MOS_QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")
HBT_VBE = np.round(np.arange(0.30, 1.0001, 0.01), 3)
HBT_FREQUENCY = 1e8


class TableError(Exception):
    pass


# arithmetic

def gm_over_id(gm, ids):
    return gm / np.abs(ids)


def transit_frequency(gm, capacitance):
    return gm / (2.0 * np.pi * capacitance)


def resample(x, columns, grid, linear=("vgs", "vbe")):
    """Interpolate onto grid in log(x), log-log except for the names in linear."""
    x = np.asarray(x, dtype=float)
    if np.any(np.diff(x) <= 0):
        raise TableError("sweep is not monotonic in the table's abscissa")
    if grid[0] < x[0] or grid[-1] > x[-1]:
        raise TableError("table grid lies outside the swept range")
    out = {}
    for name, values in columns.items():
        values = np.asarray(values, dtype=float)
        if name in linear:
            out[name] = np.interp(np.log(grid), np.log(x), values)
        elif np.all(values > 0):
            out[name] = np.exp(np.interp(np.log(grid), np.log(x), np.log(values)))
        else:
            raise TableError(f"{name} is not positive over the sweep")
    return out


def log_grid(low, high, rows=ROWS):
    if not (0 < low < high):
        raise TableError(f"empty table range {low:g} to {high:g}")
    grid = np.logspace(np.log10(low), np.log10(high), rows)
    grid[0], grid[-1] = low, high
    return grid


# ngspice output

def parse_wrdata(text, names, min_rows=10):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise TableError("empty ngspice data file")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise TableError(f"expected {len(names) + 1} columns, header has {len(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TableError(f"line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"line {number} is not numeric: {line.strip()!r}") from None
    if len(rows) < min_rows:
        raise TableError(f"only {len(rows)} data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError("non-finite value in ngspice output")
    table = {"sweep": data[:, 0]}
    for index, name in enumerate(names, start=1):
        table[name] = data[:, index]
    return table


def run_ngspice(deck_text, name, work, ngspice):
    deck = os.path.join(work, name + ".sp")
    data = os.path.join(work, name + ".dat")
    log = os.path.join(work, name + ".log")
    for stale in (data, os.path.join(work, name + "_op.dat")):
        if os.path.exists(stale):
            os.remove(stale)
    with open(deck, "w") as handle:
        handle.write(deck_text)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        result = subprocess.run([ngspice, "-b", name + ".sp"], cwd=work, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise TableError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    if not os.path.exists(data):
        raise TableError(f"ngspice wrote no data for {deck}, see {log}")
    with open(data) as handle:
        return handle.read()


# decks

def mos_deck(device, corner, data_name):
    settings = CORNERS[corner]
    sign = 1 if device.endswith("nmos") else -1
    lines = [
        f"* {device} at {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {settings['mos']}",
        f".temp {settings['temp']}",
        "vg g 0 0",
        f"vd d 0 {sign * VDS}",
    ]
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{index} d g 0 0 {device} w={WIDTH_UM}u l={length}u")
        for quantity in MOS_QUANTITIES:
            saves.append(f"@n.xm{index}.n{device}[{quantity}]")
    stop = sign * 1.2
    step = sign * 0.005
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vg 0 {stop} {step}",
        f"wrdata {data_name} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves


def hbt_deck(corner, op_name, ac_name):
    """One transistor per VBE point, so a single .op and .ac give every bias."""
    settings = CORNERS[corner]
    lines = [
        f"* npn13G2 Nx=1 at {corner}",
        f".lib {MODELS}/cornerHBT.lib {settings['hbt']}",
        f".temp {settings['temp']}",
    ]
    for index, vbe in enumerate(HBT_VBE):
        lines += [
            f"vb{index} b{index} 0 dc {vbe:.3f} ac 1",
            f"vc{index} c{index} 0 dc {VCE}",
            f"xq{index} c{index} b{index} 0 0 npn13G2 Nx=1",
        ]
    count = len(HBT_VBE)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"let ic{index} = -i(vc{index})" for index in range(count)]
    lines.append(f"wrdata {op_name} " + " ".join(f"ic{index}" for index in range(count)))
    lines.append(f"ac lin 1 {HBT_FREQUENCY:g} {HBT_FREQUENCY:g}")
    for index in range(count):
        lines.append(f"let gm{index} = real(-i(vc{index}))")
        lines.append(f"let cin{index} = imag(-i(vb{index}))/(2*pi*{HBT_FREQUENCY:g})")
    lines.append(f"wrdata {ac_name} " + " ".join(f"gm{index} cin{index}" for index in range(count)))
    lines += [".endc", ".end"]
    ac_names = [name for index in range(count) for name in (f"gm{index}", f"cin{index}")]
    return "\n".join(lines) + "\n", [f"ic{index}" for index in range(count)], ac_names


# tables

def mos_table(sweep, device):
    """Return (grid in A/m, columns) for both lengths on one ID/W grid."""
    width = WIDTH_UM * 1e-6
    per_length = []
    for index in range(len(LENGTHS_UM)):
        prefix = f"@n.xm{index}.n{device}"
        ids = np.abs(sweep[f"{prefix}[ids]"])
        gm = np.abs(sweep[f"{prefix}[gm]"])
        gds = np.abs(sweep[f"{prefix}[gds]"])
        # PSP reports cgg without the overlap capacitances, so they are added here.
        cgg = sum(np.abs(sweep[f"{prefix}[{name}]"]) for name in ("cgg", "cgsol", "cgdol"))
        vgs = np.abs(sweep["sweep"])
        # Below about 1 nA/um the drain current is junction and gate leakage.
        keep = ids / width > 1e-3
        per_length.append({
            "id_w": ids[keep] / width,
            "vgs": vgs[keep],
            "gm_id": gm_over_id(gm[keep], ids[keep]),
            "ft": transit_frequency(gm[keep], cgg[keep]),
            "gds_id": gds[keep] / ids[keep],
        })
    low = max(1e-2, max(entry["id_w"][0] for entry in per_length))
    high = min(entry["id_w"][-1] for entry in per_length)
    grid = log_grid(low, high)
    columns = {}
    for length, entry in zip(LENGTHS_UM, per_length):
        tag = f"l{length:g}".replace(".", "p")
        values = resample(entry["id_w"], {key: entry[key] for key in ("vgs", "gm_id", "ft", "gds_id")}, grid)
        columns[f"vgs_{tag}_v"] = values["vgs"]
        columns[f"gm_id_{tag}_per_v"] = values["gm_id"]
        columns[f"ft_{tag}_ghz"] = values["ft"] / 1e9
        columns[f"gds_id_{tag}_per_v"] = values["gds_id"]
    return grid, columns


def hbt_table(dc, ac):
    count = len(HBT_VBE)
    ic = np.array([dc[f"ic{index}"][0] for index in range(count)])
    gm = np.array([ac[f"gm{index}"][0] for index in range(count)])
    capacitance = np.array([ac[f"cin{index}"][0] for index in range(count)])
    keep = ic > 1e-8
    ft = transit_frequency(gm[keep], capacitance[keep])
    high = min(ic[keep][-1], 5e-3)
    grid = log_grid(1e-7, high)
    values = resample(ic[keep], {"vbe": HBT_VBE[keep], "gm": gm[keep], "ft": ft}, grid)
    return grid, {
        "vbe_v": values["vbe"],
        "gm_ms": values["gm"] * 1e3,
        "gm_ic_per_v": values["gm"] / grid,
        "ft_ghz": values["ft"] / 1e9,
    }


def write_csv(path, first_column, grid, columns, notes):
    names = [first_column] + list(columns)
    data = np.column_stack([grid] + [columns[name] for name in columns])
    if data.shape[0] < ROWS or not np.all(np.isfinite(data)):
        raise TableError(f"incomplete table for {path}")
    with open(path, "w") as handle:
        handle.write("# generated by tools/gmid.py (python3 tools/gmid.py --out doc/gmid), do not edit\n")
        for note in notes:
            handle.write(f"# {note}\n")
        handle.write(",".join(names) + "\n")
        for row in data:
            handle.write(",".join(f"{value:.5g}" for value in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/gmid", help="folder for the CSV tables")
    parser.add_argument("--work", default="build/gmid", help="folder where ngspice runs")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    if shutil.which(args.ngspice) is None:
        print(f"gmid: {args.ngspice} not found", file=sys.stderr)
        return 2
    if not os.path.isdir(MODELS) or not os.path.isfile(SPICEINIT):
        print(f"gmid: IHP SG13G2 ngspice models not found under {PDK_ROOT}", file=sys.stderr)
        return 2
    os.makedirs(args.out, exist_ok=True)
    os.makedirs(args.work, exist_ok=True)
    shutil.copy(SPICEINIT, os.path.join(args.work, ".spiceinit"))
    work = os.path.abspath(args.work)
    start = time.monotonic()
    written = []

    try:
        for corner, settings in CORNERS.items():
            condition = f"corner {corner}: {settings['mos']}, {settings['hbt']}, {settings['temp']} C"

            for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
                name = f"{device}_{corner}"
                deck, saves = mos_deck(device, corner, name + ".dat")
                sweep = parse_wrdata(run_ngspice(deck, name, work, args.ngspice), saves)
                grid, columns = mos_table(sweep, device)
                notes = [
                    condition,
                    f"|VDS| = {VDS} V, W = {WIDTH_UM} um, ng = 1, source and bulk at 0, |VGS| swept 0 to 1.2 V",
                    "fT = gm/(2 pi cgg), gm and cgg = cgg + cgsol + cgdol read from the PSP operating point",
                    "id_w_a_per_m is ID/W in A/m (equal to uA/um), columns per length l0p13 and l0p5",
                ]
                path = os.path.join(args.out, name + ".csv")
                write_csv(path, "id_w_a_per_m", grid, columns, notes)
                written.append(path)

            name = f"npn13G2_{corner}"
            deck, dc_names, ac_names = hbt_deck(corner, name + "_op.dat", name + ".dat")
            ac = parse_wrdata(run_ngspice(deck, name, work, args.ngspice), ac_names, min_rows=1)
            with open(os.path.join(work, name + "_op.dat")) as handle:
                dc = parse_wrdata(handle.read(), dc_names, min_rows=1)
            grid, columns = hbt_table(dc, ac)
            notes = [
                condition,
                f"Nx = 1, VCE = {VCE} V, emitter and substrate at 0, one device per VBE from 0.30 to 1.00 V",
                f"gm = Re(Y21) and C = Im(Y11)/omega from an AC run at {HBT_FREQUENCY / 1e6:g} MHz with the collector at AC ground",
                "fT = gm/(2 pi C), so base and emitter resistance are included",
                "ic_a is the collector current in A",
            ]
            path = os.path.join(args.out, name + ".csv")
            write_csv(path, "ic_a", grid, columns, notes)
            written.append(path)
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(path)
    print(f"gmid: {len(written)} tables in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
