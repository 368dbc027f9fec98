# ============================================================================
# plot.py  Plots of bench records for the datasheet
# ============================================================================

import sys

from . import measure


def step_plot(record_path, image_path, vdd=1.8):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = measure.load_record(record_path, ("vout", "vheld", "r0", "r1", "r2", "iel", "hold"))
    time = record["time"] * 1e6
    half = vdd / 2
    code = (record["r0"] > half) + 2 * (record["r1"] > half) + 4 * (record["r2"] > half)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 6.5), height_ratios=(1, 3, 1))
    axes[0].plot(time, record["iel"] * 1e9, color="black", linewidth=0.8)
    axes[0].set_ylabel("I (nA)")
    axes[1].plot(time, record["vout"], linewidth=0.5, label="out")
    axes[1].plot(time, record["vheld"], linewidth=0.8, label="vheld")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="lower right", fontsize=8)
    axes[2].step(time, code, where="post", color="tab:red", linewidth=0.8)
    axes[2].set_ylabel("range")
    axes[2].set_yticks(range(6))
    axes[2].set_xlabel("time (us)")
    figure.suptitle("Step bench, tt corner, extracted core")
    figure.tight_layout()
    figure.savefig(image_path, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print("usage: python3 -m cruvet.plot RECORD IMAGE [VDD]", file=sys.stderr)
        sys.exit(2)
    step_plot(sys.argv[1], sys.argv[2], *(float(value) for value in sys.argv[3:]))
