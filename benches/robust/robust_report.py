#!/usr/bin/env python3
"""Figures of the robustness decks: how far each run got, and what each variant checks.

    python3 benches/robust/robust_report.py load|ramp|psr|wake   # reads $SIGNOFF_DIR/robust.dat
    python3 benches/robust/robust_report.py table FOLDER         # one line a run under FOLDER

A run that stops early still leaves its waveforms up to the stop, so end_us and ended come
first, and the other figures only where the run covered their window.
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import ldo_measure as lm  # noqa: E402

# stop time (s) and saved vectors of each deck
DECKS = {
    "load": (9e-6, ["vout", "x", "vset"]),
    "ramp": (9e-6, ["vout", "x", "vset"]),
    "psr": (8.9e-6, ["vout", "vin", "x"]),
    "wake": (5e-6, ["vout", "x", "vset"]),
}

# psr bursts: frequency (Hz), start and end (s), each a whole number of periods
BURSTS = [(0.3e6, 3.5e-6, 6.8333e-6), (3e6, 6.8333e-6, 7.8333e-6), (10e6, 7.8333e-6, 8.8333e-6)]

WAKE_EN = 0.2e-6


def run_end(t, t_stop):
    """Last time reached (s) and whether the run reached its stop time."""
    return float(t[-1]), bool(t[-1] >= t_stop * (1 - 1e-6))


def burst_rejection(t, vin, vout, freq, t0, t1):
    """Rejection in dB over the burst's second half (at least one whole period), or None if
    the run did not reach the burst's end."""
    if t[-1] < t1:
        return None
    periods = max(1, math.floor((t1 - t0) * freq / 2 + 1e-6))
    start = t1 - periods / freq
    a_in = lm.tone_amplitude(t, vin, freq, start, t1)
    a_out = lm.tone_amplitude(t, vout, freq, start, t1)
    if a_in <= 0 or a_out <= 0:
        raise lm.MeasureError("no ripple found")
    return 20 * math.log10(a_in / a_out)


def figures(kind, t, w):
    t_stop = DECKS[kind][0]
    end, ended = run_end(t, t_stop)
    f = {"end_us": 1e6 * end, "ended": int(ended)}
    if kind == "wake" and np.count_nonzero(t >= WAKE_EN) >= 3:
        _, v = lm.window(t, w["vout"], WAKE_EN, t[-1])
        f["vout_min_mv"] = 1e3 * float(v.min())
        f["vout_max_mv"] = 1e3 * float(v.max())
    elif kind == "psr":
        for freq, t0, t1 in BURSTS:
            db = burst_rejection(t, w["vin"], w["vout"], freq, t0, t1)
            if db is not None:
                f[f"psr_{freq / 1e6:g}mhz_db".replace(".", "p")] = db
    return f


def table(folder):
    """One line a run under folder: the run (its folder's path), how it ended, its figures."""
    lines = []
    for root, _, files in sorted(os.walk(folder)):
        if "run.log" not in files:
            continue
        name = os.path.relpath(root, folder)
        kind = next((k for k in DECKS if f"robust_{k}" in name.split(os.sep)), None)
        log = open(os.path.join(root, "run.log"), errors="replace").read()
        stop = re.search(r"Timestep too small; time = ([0-9.eE+-]+)", log)
        cpu = re.search(r"^cpu_s = ([0-9.]+)", log, flags=re.M)
        try:
            if kind is None:
                raise lm.MeasureError("not a robustness run")
            t, w = lm.read_wrdata(os.path.join(root, "robust.dat"), DECKS[kind][1])
            figs = figures(kind, t, w)
        except lm.MeasureError as exc:
            lines.append(f"{name:48s} no data ({exc})")
            continue
        state = "ended" if figs.pop("ended") else \
            (f"stopped at {float(stop.group(1)) * 1e6:.4f} us" if stop else "stopped")
        end = figs.pop("end_us")
        extra = " ".join(f"{k}={v:.4g}" for k, v in figs.items())
        lines.append(f"{name:48s} {state:26s} end_us={end:.4f} "
                     f"cpu_s={cpu.group(1) if cpu else '?'} {extra}")
    return lines


def main(argv):
    if len(argv) == 3 and argv[1] == "table":
        lines = table(argv[2])
        if not lines:
            sys.stderr.write(f"robust_report: no runs under {argv[2]}\n")
            return 1
        print("\n".join(lines))
        return 0
    if len(argv) != 2 or argv[1] not in DECKS:
        sys.stderr.write("usage: robust_report.py load|ramp|psr|wake, or table FOLDER\n")
        return 2
    kind = argv[1]
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise lm.MeasureError("SIGNOFF_DIR is not set")
        t, w = lm.read_wrdata(os.path.join(folder, "robust.dat"), DECKS[kind][1])
        figs = figures(kind, t, w)
    except lm.MeasureError as exc:
        return lm.report_error("robust_report", exc)
    return lm.report(figs)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
