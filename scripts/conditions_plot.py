"""LO leakage against LO duty for doc/datasheet.rst, from the records of `make -j3 conditions`.

    python3 scripts/conditions_plot.py CONDITIONS_CSV OUT_DIR
"""
import csv
import os
import sys

from datasheet_plots import plt, save

CORNERS = ["tt", "ss_hot"]


def leakage_duty(records_path, out_dir):
    with open(records_path) as handle:
        rows = [row for row in csv.DictReader(handle) if row["condition"] in ("nominal", "lo_duty")]
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        runs = [row for row in rows if row["corner"] == corner]
        failed = [row["lo_duty_pct"] for row in runs if row["status"] != "ran"]
        if failed:
            raise SystemExit(f"{records_path}: the run at {corner} and {', '.join(failed)} % duty failed")
        points = sorted((float(row["lo_duty_pct"]), float(row["lo_leak_db"])) for row in runs)
        if len(points) < 2:
            raise SystemExit(f"{records_path} holds no duty sweep at {corner}")
        axes.plot(*zip(*points), marker="o", markersize=4, linewidth=1.2, label=corner)
    axes.axhline(30, color="red", linewidth=0.8, linestyle="--", label="limit, 30 dB")
    axes.axhline(40, color="grey", linewidth=0.8, linestyle=":", label="stretch goal, 40 dB")
    axes.set_xlabel("LO duty at lo_p, half-swing crossings (%)")
    axes.set_ylabel("LO leakage below the USB (dB)")
    axes.set_title("Leakage against LO duty, drawn blocks (make -j3 conditions)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, os.path.join(out_dir, "leakage_duty.png"), records_path, "scripts/conditions_plot.py")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    leakage_duty(*sys.argv[1:])
