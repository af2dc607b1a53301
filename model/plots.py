"""Plots of the main job (make plots): the oscillator's tuning curves and the loop's lock transient.

    python3 model/plots.py VCO_TABLE TUNE_DATA OUTDIR [LOCK_TITLE]

VCO_TABLE: the vco bench's vco_table.txt (band, vt in V, f in GHz), one line a point.
TUNE_DATA: the loop bench's tune.txt (ngspice wrdata: time, vcm, time, vdm).
Writes OUTDIR/tuning.png and OUTDIR/lock.png (small PNGs, committed with this generator).
"""
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def tuning(table, out):
    d = np.loadtxt(table, comments=("#", "*"))
    bands = np.unique(d[:, 0]).astype(int)
    # band in use: the one measured in 25 mV steps
    used = max(bands, key=lambda b: np.count_nonzero(d[:, 0] == b))
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for band in bands:
        s = d[d[:, 0] == band]
        s = s[np.argsort(s[:, 1])]
        if band == used:
            ax.plot(s[:, 1], s[:, 2], "o", ms=3, color="C3", zorder=3,
                    label=f"band {band}, 25 mV steps")
        else:
            ax.plot(s[:, 1], s[:, 2], ".", ms=4, color="C0")
    ax.plot([], [], ".", ms=4, color="C0", label="other bands, tune ends")
    ax.axhspan(3.60, 3.78, color="0.9", zorder=0)
    ax.set_xlabel("tune voltage vta = vtb (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("vco bench, tt: measured points (grey: 3.60-3.78 GHz)", fontsize=9)
    ax.legend(fontsize=7, loc="upper center")
    fig.tight_layout()
    fig.savefig(out)


def lock(tune, out, title="loop bench, tt: tune common and differential mode"):
    d = np.loadtxt(tune)
    t, vcm, vdm = d[:, 0], d[:, 1], d[:, 3]
    step = max(1, len(t) // 4000)
    fig, ax = plt.subplots(2, 1, figsize=(5.0, 3.8), dpi=100, sharex=True)
    ax[0].plot(t[::step] * 1e6, vcm[::step], lw=0.8)
    ax[0].set_ylabel("(vta+vtb)/2 (V)")
    ax[1].plot(t[::step] * 1e6, vdm[::step] * 1e3, lw=0.8, color="C1")
    ax[1].set_ylabel("vta-vtb (mV)")
    ax[1].set_xlabel("time (us)")
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    table, tune, outdir = sys.argv[1:4]
    tuning(table, f"{outdir}/tuning.png")
    if len(sys.argv) > 4:
        lock(tune, f"{outdir}/lock.png", sys.argv[4])
    else:
        lock(tune, f"{outdir}/lock.png")
