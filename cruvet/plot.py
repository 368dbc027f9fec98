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


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def ramp(results, image_path):
    """Reading against input along the ramp, and the range, both signs."""
    plt = _pyplot()
    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(9, 5.5), height_ratios=(3, 1))
    for column, (name, found) in enumerate(results.items()):
        time = [reading.time for reading in found]
        axes[0, column].semilogy(time, [abs(reading.applied) for reading in found], color="black",
                                 linewidth=0.8, label="input")
        axes[0, column].semilogy(time, [abs(reading.measured) for reading in found], ".", markersize=2,
                                 label="reading")
        axes[0, column].set_title(f"{name} current")
        axes[0, column].legend(fontsize=8)
        axes[1, column].step(time, [reading.range for reading in found], where="post", color="tab:red",
                             linewidth=0.8)
        axes[1, column].set_xlabel("time (s)")
        axes[1, column].set_yticks(range(6))
    axes[0, 0].set_ylabel("|I| (A)")
    axes[1, 0].set_ylabel("range")
    figure.suptitle("Ramp from 1 uA to 100 pA and back, real-number model at tt")
    figure.tight_layout()
    figure.savefig(image_path, dpi=90)


def transfer(tables, image_path):
    """Reading error without noise, and the spread of single readings with
    it, against current, each corner and sign."""
    import numpy as np
    plt = _pyplot()
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(8, 6), height_ratios=(3, 2))
    for corner, table in tables.items():
        for sign, style in ((1, "-"), (-1, "--")):
            points = sorted((abs(current), np.mean([reading.error_pct for reading in quiet]),
                             np.std([reading.error_pct for reading in noisy], ddof=1))
                            for current, (quiet, noisy) in table.items()
                            if len(quiet) and len(noisy) > 1 and np.sign(current) == sign)
            label = f"{corner} {'+' if sign > 0 else '-'}"
            axes[0].semilogx([p[0] for p in points], [p[1] for p in points], style, marker=".",
                             linewidth=0.8, label=label)
            axes[1].semilogx([p[0] for p in points], [p[2] for p in points], style, marker=".",
                             linewidth=0.8, label=label)
    for level in (3, -3):
        axes[0].axhline(level, color="grey", linewidth=0.6)
    axes[0].set_ylabel("reading error (%)")
    axes[0].legend(fontsize=7, ncol=3)
    axes[1].set_ylabel("spread of single readings (%)")
    axes[1].set_xlabel("|I| (A)")
    figure.suptitle("Transfer, real-number model")
    figure.tight_layout()
    figure.savefig(image_path, dpi=90)


def wake_plot(record_path, image_path, vdd=1.8):
    """Sleep and wake at both current signs: current, we and vheld, power-down."""
    plt = _pyplot()
    record = measure.load_record(record_path, ("vheld", "we", "pd", "iel", "hold"))
    time = record["time"] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 6), height_ratios=(1, 3, 1))
    axes[0].plot(time, record["iel"] * 1e9, color="black", linewidth=0.8)
    axes[0].set_ylabel("I (nA)")
    axes[1].plot(time, record["we"], linewidth=0.6, label="we")
    axes[1].plot(time, record["vheld"], linewidth=0.8, label="vheld")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="lower right", fontsize=8)
    axes[2].plot(time, record["pd"] / vdd, color="tab:red", linewidth=0.8, label="pd")
    axes[2].plot(time, record["hold"] / vdd, color="tab:green", linewidth=0.5, label="hold")
    axes[2].set_ylabel("level")
    axes[2].legend(loc="upper right", fontsize=8)
    axes[2].set_xlabel("time (us)")
    figure.suptitle("Wake bench, tt corner, extracted core")
    figure.tight_layout()
    figure.savefig(image_path, dpi=100)


if __name__ == "__main__":
    plots = {"step": step_plot, "wake": wake_plot}
    if len(sys.argv) not in (4, 5) or sys.argv[1] not in plots:
        print("usage: python3 -m cruvet.plot step|wake RECORD IMAGE [VDD]", file=sys.stderr)
        sys.exit(2)
    plots[sys.argv[1]](sys.argv[2], sys.argv[3], *(float(value) for value in sys.argv[4:]))
