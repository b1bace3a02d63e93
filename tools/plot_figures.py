#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_figures.py  datasheet plots from sign-off run tables
# ----------------------------------------------------------------------------
"""Writes doc/fig_regulation.png from the tables that `signoff run` leaves,
and doc/fig_ring.png from the table of `make oneoff-r2`.

    python3 tools/plot_figures.py [RUNS] [RING_RUN]

RUNS defaults to build/signoff/runt/spec and RING_RUN to
build/signoff/oneoff.sim.r2/spec/r2/tt. Each plot names its run.
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUNS = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/runt/spec"
RING_RUN = sys.argv[2] if len(sys.argv) > 2 else "build/signoff/oneoff.sim.r2/spec/r2/tt"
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

data = table(os.path.join(RING_RUN, "r2.dat"))
time = data["time"] * 1e6
window = (time > 1.5) & (time < 6.0)
figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
axes[0].plot(time[window], data["p1p"][window], label="P1+")
axes[0].plot(time[window], data["p1n"][window], label="P1-")
axes[0].plot(time[window], data["run"][window], label="RUN", linewidth=0.6)
axes[0].set_ylabel("V")
axes[0].set_title("oneoff r2, schematic, tt, VIN 0.30 V: ring phases of cell 1", fontsize=9)
axes[0].legend(loc="upper right", fontsize=8)
axes[1].plot(time[window], data["nbp"][window], label="N_bp (Out+ half)")
axes[1].plot(time[window], data["nbn"][window], label="N_bn (Out+ half)")
axes[1].plot(time[window], data["clock"][window], label="pump clock CA1+", linewidth=0.6)
axes[1].set_ylabel("V")
axes[1].set_xlabel("time (us), EN rises at 1 us")
axes[1].legend(loc="upper right", fontsize=8)
figure.tight_layout()
figure.savefig("doc/fig_ring.png", dpi=90)
print("wrote doc/fig_ring.png")
