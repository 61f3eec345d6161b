# ----------------------------------------------------------------
# population_plot.py  threshold histograms before and after trim
# ----------------------------------------------------------------
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from saddle_watch.population_table import HIGH_MV, LOW_MV, MARGIN_HIGH_MV, MARGIN_LOW_MV  # noqa: E402


def rejected(row):
    return row["reject_hi"] == "1" or row["reject_lo"] == "1"


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: python3 -m saddle_watch.population_plot POPULATION.csv OUT.png TITLE\n")
        return 2
    with open(argv[1], newline="") as file:
        rows = [row for row in csv.DictReader(line for line in file if not line.startswith("#"))
                if not row["miss"]]
    if not rows:
        sys.stderr.write("population_plot: no measured dice\n")
        return 1

    kept = [row for row in rows if not rejected(row)]
    rejects = len(rows) - len(kept)

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    bins = [0.15 + 0.005 * k for k in range(51)]
    for axis, side, name in ((axes[0], "hi", "OUTH"), (axes[1], "lo", "OUTL")):
        before = [float(row[f"thr0_{side}_mv"]) for row in rows]
        after = [float(row[f"thr_{side}_mv"]) for row in kept]
        axis.hist(before, bins=bins, alpha=0.6, label="code 0000")
        axis.hist(after, bins=bins, alpha=0.6, label=f"trimmed, {rejects} rejects left out")
        for limit in (LOW_MV, HIGH_MV):
            axis.axvline(limit, color="black", linewidth=0.8, linestyle="--")
        for limit in (MARGIN_LOW_MV, MARGIN_HIGH_MV):
            axis.axvline(limit, color="gray", linewidth=0.8, linestyle=":")
        axis.set_title(name)
        axis.set_xlabel("input-referred threshold (mV)")
    axes[0].set_ylabel("dice x corners")
    axes[1].legend(fontsize=8)
    figure.suptitle(argv[3], fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
