#!/usr/bin/env python3
"""gm/ID tables of the two power-stage devices"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gmid"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# device, length, finger width, fingers, drain voltage, source-bulk voltage
DEVICES = {
    "nfet_01v8": dict(length=0.15, width=5.0, fingers=2, vds=0.9, vsb=0.0),
    "nfet_g5v0d10v5": dict(length=0.5, width=5.0, fingers=2, vds=1.0, vsb=0.4),
}
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40)}

DECK = """* gm/ID sweep
.lib {kit} {process}
.temp {temp}
.option scale=1e-6
Vd d 0 {vds}
Vg g 0 0
Vb b 0 {vb}
XM1 d g 0 b sky130_fd_pr__{device} l={length} w={total} nf={fingers} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
save all @m.xm1.msky130_fd_pr__{device}[gm] @m.xm1.msky130_fd_pr__{device}[gds] @m.xm1.msky130_fd_pr__{device}[cgg] @m.xm1.msky130_fd_pr__{device}[vth]
dc Vg 0 1.8 0.005
let id = -i(Vd)
let gm = @m.xm1.msky130_fd_pr__{device}[gm]
let gds = @m.xm1.msky130_fd_pr__{device}[gds]
let cgg = @m.xm1.msky130_fd_pr__{device}[cgg]
let vth = @m.xm1.msky130_fd_pr__{device}[vth]
wrdata {out} id gm gds cgg vth
.endc
.end
"""


def sweep(device, corner):
    """Run one DC sweep and return the columns of the table"""
    spec = DEVICES[device]
    process, temp = CORNERS[corner]
    total = spec["width"] * spec["fingers"]
    raw = OUT / f"{device}_{corner}.dat"
    deck = DECK.format(kit=KIT, process=process, temp=temp, vds=spec["vds"], vb=-spec["vsb"],
                       device=device, length=spec["length"], total=total, fingers=spec["fingers"],
                       area=0.29 * total, perimeter=2 * (total + 0.29 * spec["fingers"]), out=raw)
    path = OUT / f"{device}_{corner}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=OUT)
    if run.returncode != 0 or not raw.exists():
        sys.exit(f"gmid: ngspice failed on {path}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    data = np.loadtxt(raw)
    vgs, drain, gm, gds, cgg, vth = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    return vgs, drain, gm, gds, cgg, vth, total


def write_table(device, corner):
    """Write one look-up table as CSV"""
    vgs, drain, gm, gds, cgg, vth, total = sweep(device, corner)
    keep = drain > 1e-9
    table = np.column_stack([
        vgs[keep], (vgs - vth)[keep] * 1e3, drain[keep] / total * 1e6, (gm / drain)[keep],
        (gm / gds)[keep], (gm / (2 * np.pi * cgg))[keep] / 1e9, (cgg / total)[keep] * 1e15,
    ])
    header = "vgs_v,vov_mv,id_ua_per_um,gm_id_per_v,gm_gds,ft_ghz,cgg_ff_per_um"
    target = OUT / f"{device}_{corner}.csv"
    np.savetxt(target, table, delimiter=",", header=header, comments="", fmt="%.6g")
    print(f"gmid: wrote {target.relative_to(ROOT)} ({len(table)} points)")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        for corner in CORNERS:
            write_table(device, corner)


if __name__ == "__main__":
    main()
