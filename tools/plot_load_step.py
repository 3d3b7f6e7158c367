#!/usr/bin/env python3
"""Plot VOUT, the load current and the switch code of one load_step run.

Usage: python3 tools/plot_load_step.py RUN_FOLDER OUT.png
RUN_FOLDER is a signoff run folder of the load_step bench (it holds load_step.dat and run.sp);
the figure names the run it came from.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ldo_measure as lm  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    folder, out = argv[1], argv[2]
    t, w = lm.read_wrdata(os.path.join(folder, "load_step.dat"), lm.LOAD_STEP_VECTORS)
    head = open(os.path.join(folder, "run.sp")).readline().strip("* \n")
    vdd = float(head.split(",")[1].split()[0])
    code = np.rint(w["csum"] / vdd) * 16 + np.rint(w["fsum"] / vdd)
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    ax[0].plot(t * 1e6, w["vout"] * 1e3, lw=0.7)
    ax[0].set_ylabel("VOUT (mV)")
    ax[0].grid(alpha=0.3)
    ax[0].set_title(f"load_step, schematic, {head}", fontsize=9)
    ax[1].plot(t * 1e6, code, lw=0.8, color="C1")
    ax[1].set_ylabel("code (fine LSB)")
    ax[1].set_xlabel("time (us)")
    ax[1].grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
