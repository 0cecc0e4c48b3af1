#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice DC sweeps."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"

CORNERS = {
    "tt": ("mos_tt", 1.20, 27),
    "slow_cold": ("mos_ss", 1.08, -20),
    "fast_hot": ("mos_ff", 1.32, 85),
}
LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0]
WIDTH_UM = 10.0
GM_ID_POINTS = [6, 8, 10, 12, 14, 16, 18, 20]


def deck(device, corner, length_um, vds):
    lib, vdd, temp = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    return f"""gm/ID sweep {device} {corner} L={length_um}u
.lib {MODELS}/cornerMOSlv.lib {lib}
.temp {temp}
vd d 0 {sign * vds}
vg g 0 0
xm d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u
.control
dc vg 0 {sign * vdd} {sign * 0.005}
let id = abs(i(vd))
let gm = abs(deriv(id))
wrdata sweep.txt id gm
.endc
.end
"""


def sweep(device, corner, length_um, workdir):
    vdd = CORNERS[corner][1]
    path = Path(workdir)
    (path / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {OSDI}/{name}\n" for name in ("psp103.osdi",))
    )
    (path / "sweep.sp").write_text(deck(device, corner, length_um, vdd / 2))
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=path, capture_output=True, text=True)
    if run.returncode != 0 or not (path / "sweep.txt").exists():
        raise RuntimeError(f"ngspice failed for {device} {corner} L={length_um}: {run.stderr[-400:]}")
    data = np.loadtxt(path / "sweep.txt")
    vgs = np.abs(data[:, 0])
    current = data[:, 1]
    gm = data[:, 3]
    (path / "sweep.txt").unlink()
    return vgs, current, gm


def threshold(vgs, current, length_um):
    # constant-current threshold at 100 nA * W/L
    target = 100e-9 * WIDTH_UM / length_um
    return float(np.interp(target, current, vgs))


def table_rows(device, corner, length_um, vgs, current, gm):
    vth = threshold(vgs, current, length_um)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(current > 0, gm / current, 0.0)
    rows = []
    # gm/ID falls with vgs above weak inversion; interpolate on the falling side
    peak = int(np.argmax(gm_id))
    falling_gm_id = gm_id[peak:][::-1]
    falling_vgs = vgs[peak:][::-1]
    falling_density = (current / WIDTH_UM)[peak:][::-1]
    for target in GM_ID_POINTS:
        if target > gm_id[peak]:
            continue
        vgs_at = float(np.interp(target, falling_gm_id, falling_vgs))
        density = float(np.interp(target, falling_gm_id, falling_density))
        rows.append([device, corner, length_um, target, round(density * 1e6, 5),
                     round(vgs_at, 4), round(vgs_at - vth, 4), round(vth, 4)])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    header = ["device", "corner", "l_um", "gm_id", "id_per_w_ua_um", "vgs", "vov", "vth"]
    for device in ("nmos", "pmos"):
        rows = []
        with tempfile.TemporaryDirectory() as workdir:
            for corner in CORNERS:
                for length_um in LENGTHS_UM:
                    rows += table_rows(device, corner, length_um, *sweep(device, corner, length_um, workdir))
        with open(out / f"{device}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(header)
            writer.writerows(rows)
        print(f"wrote {out / (device + '.csv')} ({len(rows)} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
