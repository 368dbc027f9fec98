# ============================================================================
# gmid.py  gm/ID tables of the SKY130 1.8 V devices
# ============================================================================
"""Sweep the 1.8 V MOS devices in ngspice and write gm/ID tables.

Run as ``python3 -m cruvet.gmid``. The table goes to build/gmid/gmid.csv.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Sweep plan
# ----------------------------------------------------------------------------
CORNERS = {
    "tt":      ("tt", 27),
    "ss_cold": ("ss", 0),
    "ff_hot":  ("ff", 70),
}

DEVICES = {
    "nfet_01v8":     ("n", [0.15, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8":     ("p", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}

WIDTH_UM = 4.0
VDS = 0.9
VGS_STEP = 0.005

COLUMNS = ["device", "corner", "l_um", "vgs", "id_a", "gm_id", "gm_gds",
           "ft_hz", "id_w_a_per_um"]


def instances():
    for device, (polarity, lengths) in DEVICES.items():
        for length in lengths:
            yield device, polarity, length


def name_of(index):
    return f"x{index}"


def deck(process, temp, data_file):
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [
        "gm/ID sweep",
        f".lib {lib} {process}",
        f".temp {temp}",
        "vg gn 0 0",
        # PMOS is swept mirrored about ground, source and body at 0 V
        "egp gp 0 gn 0 -1",
    ]
    saves = ["v(gn)"]
    for index, (device, polarity, length) in enumerate(instances()):
        inst = name_of(index)
        sign = 1 if polarity == "n" else -1
        gate = "gn" if polarity == "n" else "gp"
        junction = 0.29 * WIDTH_UM
        perimeter = 2 * (WIDTH_UM + 0.29)
        lines.append(f"v{inst} d{inst} 0 {sign * VDS}")
        lines.append(
            f"{inst} d{inst} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length} "
            f"nf=1 ad={junction:.4f} as={junction:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")
        model = f"@m.{inst}.msky130_fd_pr__{device}"
        saves += [f"i(v{inst})", f"{model}[gm]", f"{model}[gds]", f"{model}[cgg]"]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save " + " ".join(saves),
        f"dc vg 0 1.8 {VGS_STEP}",
        f"wrdata {data_file} " + " ".join(saves[1:]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def simulate(corner, workdir):
    process, temp = CORNERS[corner]
    data_file = workdir / f"{corner}.dat"
    deck_file = workdir / f"{corner}.sp"
    data_file.unlink(missing_ok=True)
    deck_file.write_text(deck(process, temp, data_file))

    # Same compatibility mode as the sign-off benches: it changes how the
    # kit's multi-finger devices are evaluated.
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(workdir))
    result = subprocess.run(["ngspice", "-b", str(deck_file)], cwd=workdir, env=env,
                            capture_output=True, text=True)
    (workdir / f"{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data_file.exists():
        raise RuntimeError(f"ngspice failed at {corner} (see {workdir}/{corner}.log)")

    data = np.loadtxt(data_file, ndmin=2)
    expected = 1 + 4 * len(list(instances()))
    if data.shape[0] < 10 or data.shape[1] != expected:
        raise RuntimeError(f"no usable data at {corner}: shape {data.shape}")
    return data


def tabulate(corner, data):
    rows = []
    vgs = data[:, 0]
    for index, (device, polarity, length) in enumerate(instances()):
        drain, gm, gds, cgg = (data[:, 1 + 4 * index + k] for k in range(4))
        current = np.abs(drain)
        keep = current > 1e-12
        if not keep.any():
            raise RuntimeError(f"{device} L={length} at {corner} carries no current")
        gm_id = gm[keep] / current[keep]
        gm_gds = gm[keep] / np.maximum(np.abs(gds[keep]), 1e-30)
        ft = gm[keep] / (2 * np.pi * np.maximum(np.abs(cgg[keep]), 1e-30))
        density = current[keep] / WIDTH_UM
        for values in zip(vgs[keep], current[keep], gm_id, gm_gds, ft, density):
            rows.append((device, corner, length) + tuple(values))
    return rows


# ----------------------------------------------------------------------------
# Summary at a few gm/ID points
# ----------------------------------------------------------------------------
def summary(rows, targets=(8, 12, 16, 20)):
    lines = ["device          corner   L_um  gm/ID  ID/W_uA/um  gm/gds   fT_MHz  VGS"]
    groups = {}
    for row in rows:
        groups.setdefault(row[:3], []).append(row)
    for (device, corner, length), group in groups.items():
        table = np.array([r[3:] for r in group], dtype=float)
        # below 1 nA/um the junction leakage floor distorts gm/ID
        table = table[table[:, 5] > 1e-9]
        for target in targets:
            # first crossing from strong inversion downward
            order = np.argsort(table[:, 0])[::-1]
            strong = table[order]
            hits = np.nonzero(strong[:, 2] >= target)[0]
            if not len(hits):
                continue
            vgs, _, gm_id, gm_gds, ft, density = strong[hits[0]]
            lines.append(f"{device:<15} {corner:<8} {length:<5} {gm_id:5.1f}  "
                         f"{density * 1e6:10.4f}  {gm_gds:6.1f}  {ft / 1e6:7.1f}  {vgs:.3f}")
    return "\n".join(lines)


def main():
    if "PDK_ROOT" not in os.environ:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1
    outdir = Path("build/gmid").resolve()
    outdir.mkdir(parents=True, exist_ok=True)

    rows = []
    for corner in CORNERS:
        try:
            rows += tabulate(corner, simulate(corner, outdir))
        except (RuntimeError, ValueError) as error:
            print(error, file=sys.stderr)
            return 1

    with open(outdir / "gmid.csv", "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(",".join([row[0], row[1], f"{row[2]:g}"]
                                  + [f"{v:.6g}" for v in row[3:]]) + "\n")
    report = summary(rows)
    (outdir / "summary.txt").write_text(report + "\n")
    print(report)
    print(f"wrote {outdir / 'gmid.csv'} ({len(rows)} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
