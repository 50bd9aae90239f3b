"""LO leakage, gain and quad voltage against LO duty for doc/datasheet.rst, from the records of `make -j4 conditions`.

    python3 scripts/conditions_plot.py CONDITIONS_CSV OUT_DIR
"""
import csv
import os
import sys

from datasheet_plots import plt, save

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SWEPT = ("nominal", "lo_duty")
JOINT = "lo_duty+lo_edge"

# figure, axis label, limit and the limit's label
PANELS = [
    ("lo_leak_db", "LO leakage below\nthe USB (dB)", 30, "limit, 30 dB"),
    ("cg_db", "Conversion gain (dB)", 0, "limit, 0 dB"),
    ("quad_vmax_v", "Largest quad switch\nvoltage (V)", 1.98, "limit, 1.98 V"),
]


def points(runs, figure):
    return sorted((float(row["lo_duty_pct"]), float(row[figure])) for row in runs)


def leakage_duty(records_path, out_dir):
    with open(records_path) as handle:
        rows = [row for row in csv.DictReader(handle) if row["condition"] in SWEPT + (JOINT,)]
    for row in rows:
        if row["status"] != "ran":
            raise SystemExit(f"{records_path}: the run at {row['corner']}, {row['condition']} {row['setting']}, failed")

    figure, axes = plt.subplots(len(PANELS), 1, figsize=(6.4, 8.4), sharex=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for corner, colour in zip(CORNERS, colours):
        swept = [row for row in rows if row["corner"] == corner and row["condition"] in SWEPT]
        joint = [row for row in rows if row["corner"] == corner and row["condition"] == JOINT]
        if len(swept) < 2:
            raise SystemExit(f"{records_path} holds no duty sweep at {corner}")
        if not joint:
            raise SystemExit(f"{records_path} holds no run at {corner} with the duty and the edges moved together")
        for index, (axis, (name, _, _, _)) in enumerate(zip(axes, PANELS)):
            axis.plot(*zip(*points(swept, name)), color=colour, marker="o", markersize=4, linewidth=1.2,
                      label=corner if index == 0 else None)
            axis.plot(*zip(*points(joint, name)), color=colour, marker="s", markersize=7, linestyle="none",
                      markerfacecolor="none")

    for axis, (_, label, limit, limit_label) in zip(axes, PANELS):
        axis.axhline(limit, color="red", linewidth=0.8, linestyle="--", label=limit_label)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].axhline(40, color="grey", linewidth=0.8, linestyle=":", label="stretch goal, 40 dB")
    axes[0].plot([], [], color="black", marker="s", markersize=7, linestyle="none", markerfacecolor="none",
                 label="with 100 ps edges (10 to 90 %)")
    for axis in axes:
        axis.legend(fontsize=7, ncol=2)
    axes[-1].set_xlabel("LO duty at lo_p, half-swing crossings (%)")
    axes[0].set_title("LO duty at the four corners, drawn blocks (make -j4 conditions)", fontsize=10)
    save(figure, os.path.join(out_dir, "leakage_duty.png"), records_path, "scripts/conditions_plot.py")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    leakage_duty(*sys.argv[1:])
