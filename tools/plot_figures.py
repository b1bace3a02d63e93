#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_figures.py  datasheet plots from sign-off run tables
# ----------------------------------------------------------------------------
"""Writes doc/fig_regulation.png from the tables that `signoff run` leaves,
and doc/fig_ring.png from the tables of `make oneoff-r2` at three corners.

    python3 tools/plot_figures.py [RUNS] [RING_RUNS]

RUNS defaults to build/signoff/runt/spec and RING_RUNS to build/oneoff.
Each plot names its run.
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUNS = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/runt/spec"
RING_RUNS = sys.argv[2] if len(sys.argv) > 2 else "build/oneoff"
CASES = [("tt_iload_1e-06_range_1_vdd_0.3", "tt, VIN 0.30 V, 1 uA, range H"),
         ("ff_hot_iload_0_range_1_vdd_0.4", "ff_hot, VIN 0.40 V, no load, range H")]


def table(path):
    with open(path) as handle:
        names = handle.readline().split()
    return dict(zip(names, np.loadtxt(path, skiprows=1).T))


figure, axes = plt.subplots(len(CASES), 1, figsize=(7, 5.5), sharex=True)
for axis, (folder, label) in zip(axes, CASES):
    data = table(os.path.join(RUNS, "reg", folder, "reg.dat"))
    time = data["time"] * 1e6
    axis.plot(time, data["vout"], label="VOUT")
    axis.plot(time, data["stop"], label="stop", linewidth=0.6)
    for level in (1.70, 1.90):
        axis.axhline(level, color="grey", linestyle=":", linewidth=0.8)
    axis.set_ylabel("V")
    axis.set_ylim(-0.05, 2.1)
    axis.set_title(f"reg bench, schematic, {label}", fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
axes[-1].set_xlabel("time (us), EN rises at 1 us")
figure.tight_layout()
figure.savefig("doc/fig_regulation.png", dpi=90)
print("wrote doc/fig_regulation.png")

CORNERS = ["tt", "ss_cold", "ff_hot"]
figure, axes = plt.subplots(len(CORNERS), 1, figsize=(7, 7))
for axis, corner in zip(axes, CORNERS):
    data = table(os.path.join(RING_RUNS, f"r2_{corner}", "spec", "r2", corner, "r2.dat"))
    time = data["time"] * 1e6
    edges = np.nonzero((data["start"][:-1] >= 0.5) & (data["start"][1:] < 0.5))[0]
    release = time[edges[0]] if len(edges) else 1.0
    window = (time > release - 0.3) & (time < release + 4.0)
    axis.plot(time[window], data["p1p"][window], label="P1+")
    axis.plot(time[window], data["p1n"][window], label="P1-")
    axis.plot(time[window], data["nbp"][window], label="N_bp", linewidth=0.6)
    axis.plot(time[window], data["nbn"][window], label="N_bn", linewidth=0.6)
    axis.plot(time[window], data["start"][window], label="start", linewidth=0.6, color="grey")
    axis.set_ylim(-0.5, 1.0)
    axis.set_ylabel("V")
    axis.set_title(f"oneoff r2, schematic, {corner}, VIN 0.30 V: cell 1 from all nodes at 0", fontsize=9)
    axis.legend(loc="upper right", fontsize=7, ncol=5)
axes[-1].set_xlabel("time (us)")
figure.tight_layout()
figure.savefig("doc/fig_ring.png", dpi=90)
print("wrote doc/fig_ring.png")
