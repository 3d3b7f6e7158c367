#!/usr/bin/env python3
"""EMELD waveform measurements: the figures that the whole-circuit benches print.

Each bench deck writes its waveforms with ngspice's `wrdata` into the run folder; signoff then
runs this script as the bench's `post` command (in the project root, with SIGNOFF_DIR set to the
run folder and SIGNOFF_VREF to the corner's VREF). It prints `name = number` lines.

    python3 benches/ldo_measure.py load_step   # reads $SIGNOFF_DIR/load_step.dat (SIGNOFF_TSTOP
                                               # under 22.2 us: an undershoot-only run)
    python3 benches/ldo_measure.py psr         # reads $SIGNOFF_DIR/psr.dat
    python3 benches/ldo_measure.py psr_frozen  # reads $SIGNOFF_DIR/psr_frozen.dat
    python3 benches/ldo_measure.py wake        # reads $SIGNOFF_DIR/wake.dat

A wrdata file holds one (time, value) column pair for each saved vector, in the order the deck
names them. Any missing file, column, window or NaN is an error (exit 1): a measurement that
cannot be made is never a pass or a zero.
"""
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A figure could not be measured from the data given."""


# ---- reading -------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file whose vectors are `names`; return (time, {name: values})."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"unreadable waveform file {path}: {exc}") from exc
    if data.shape[0] < 4 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of data, got "
                           f"{data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return t, {n: data[:, 2 * i + 1] for i, n in enumerate(names)}


def window(t, y, t0, t1):
    """The samples of y with t0 <= t <= t1; at least three are needed."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 3:
        raise MeasureError(f"fewer than three samples in the window {t0:g} to {t1:g} s")
    return t[sel], y[sel]


def time_mean(t, y):
    """Time-weighted mean (trapezoids): ngspice steps are not uniform."""
    span = t[-1] - t[0]
    if span <= 0:
        raise MeasureError("empty window")
    return float(np.trapezoid(y, t) / span) if hasattr(np, "trapezoid") else \
        float(np.trapz(y, t) / span)


# ---- figures -------------------------------------------------------------------------------

def max_error(t, v, vref, t0, t1):
    """Worst |v - vref| in the window, in volts."""
    _, w = window(t, v, t0, t1)
    return float(np.max(np.abs(w - vref)))


def peak_to_peak(t, v, t0, t1):
    """max - min of v in the window, in volts."""
    _, w = window(t, v, t0, t1)
    return float(np.max(w) - np.min(w))


def undershoot(t, v, t_step, t_end, pre=100e-9):
    """Settled level over `pre` before the step minus the lowest point after it, in volts."""
    tp, vp = window(t, v, t_step - pre, t_step)
    level = time_mean(tp, vp)
    _, after = window(t, v, t_step, t_end)
    return float(level - np.min(after))


def overshoot(t, v, t_step, t_end, pre=100e-9):
    """Highest point after the step minus the settled level before it, in volts."""
    tp, vp = window(t, v, t_step - pre, t_step)
    level = time_mean(tp, vp)
    _, after = window(t, v, t_step, t_end)
    return float(np.max(after) - level)


def ringing(t, v, edges, t0=15e-9, t1=50e-9):
    """Worst peak to peak of v from t0 to t1 after each edge time, in volts."""
    return max(peak_to_peak(t, v, e + t0, e + t1) for e in edges)


def unit_toggles(t, sums, vdd, t0, t1):
    """Switch units turned on or off in the window.

    `sums` are the summed gate-drive voltages of each thermometer array (units on x vdd). A
    thermometer code that moves by k units toggles k switches; each array is counted alone so
    that a carry (fine down 15, coarse up 1) counts 16, not a net 1.
    """
    total = 0
    for s in sums:
        _, w = window(t, s, t0, t1)
        units = np.rint(w / vdd)
        # Take only settled samples (within 10% of a whole unit) so an edge is counted once.
        settled = np.abs(w / vdd - units) < 0.1
        u = units[settled]
        if len(u) < 2:
            raise MeasureError("no settled code samples in the toggle window")
        total += int(np.sum(np.abs(np.diff(u))))
    return total


def code_lsb(t, fsum, csum, vdd):
    """Whole code in fine LSB (16 a coarse unit) from the summed gate drives; NaN mid-edge."""
    fine, coarse = fsum / vdd, csum / vdd
    code = 16 * np.rint(coarse) + np.rint(fine)
    settled = (np.abs(fine - np.rint(fine)) < 0.1) & (np.abs(coarse - np.rint(coarse)) < 0.1)
    return np.where(settled, code, np.nan)


def code_at(t, code, when, span=200e-9):
    """The last settled code in the `span` before `when`."""
    sel = (t > when - span) & (t <= when) & np.isfinite(code)
    if not np.any(sel):
        raise MeasureError(f"no settled code in the {span:g} s before {when:g} s")
    return float(code[sel][-1])


def code_drift(t, code, spans):
    """Largest |code(t1) - code(t0)| over the (t0, t1) spans, in LSB."""
    return max(abs(code_at(t, code, t1) - code_at(t, code, t0)) for t0, t1 in spans)


def back_in_band(ts, vs, center, band, t_start):
    """Time from t_start until vs is within center +- band for good (to the last sample)."""
    outside = np.abs(vs - center) > band
    if outside[-1]:
        raise MeasureError("the output is not back in its band by the end of the window")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(ts[last + 1] - t_start)


def recovery_time(t, v, vref, t_start, t_end, band):
    """Time from t_start until v is back within vref +- band for good (up to t_end), and whether
    it got back at all; if not, the time is the whole span, a lower bound."""
    ts, vs = window(t, v, t_start, t_end)
    try:
        return back_in_band(ts, vs, vref, band, t_start), True
    except MeasureError:
        return float(ts[-1] - t_start), False


def tone_amplitude(t, y, freq, t0, t1):
    """Amplitude of the `freq` component of y over a whole number of periods from t0.

    The window is cut to whole periods and resampled uniformly (256 points a period), and the
    component is found by projection on sine and cosine: a 1 V peak sine gives 1.0.
    """
    periods = math.floor((t1 - t0) * freq + 1e-9)
    if periods < 1:
        raise MeasureError("the window holds no whole period")
    t_end = t0 + periods / freq
    if t_end > t[-1] + 1e-15 or t0 < t[0] - 1e-15:
        raise MeasureError("the window runs past the data")
    n = 256 * periods
    tu = t0 + np.arange(n) / (256 * freq)
    yu = np.interp(tu, t, y)
    ph = 2 * math.pi * freq * (tu - t0)
    a = 2 * np.mean(yu * np.cos(ph))
    b = 2 * np.mean(yu * np.sin(ph))
    return float(math.hypot(a, b))


def settle_time(t, v, t_start, band, final_window=200e-9):
    """Time from t_start until v last leaves final +- band; final = mean of the last window."""
    tf, vf = window(t, v, t[-1] - final_window, t[-1])
    final = time_mean(tf, vf)
    sel = t >= t_start
    if np.count_nonzero(sel) < 3:
        raise MeasureError("no samples after the start")
    return back_in_band(t[sel], v[sel], final, band, t_start)


def crossing_time(t, y, level, rising=True):
    """First time y crosses `level` in the given direction (linear interpolation)."""
    s = y - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    if len(idx) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    i = idx[0]
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


# ---- benches -------------------------------------------------------------------------------

# load_step timing: enable at 0 with zero load; zero-load window 2 to 6 us; 0 to 10 mA at 6 us;
# 10 mA window 10 to 14 us (from 4 us after the step to the next step, 20 clocks); 10 to 1 mA at
# 14 us; 1 mA window 18 to 22 us. The code's drift is read over the first 1 us of each window.
LOAD_STEP = {"wake": (0.0, 2e-6), "w0": (2e-6, 6e-6), "step10": 6e-6, "w10": (10e-6, 14e-6),
             "step1": 14e-6, "w1": (18e-6, 22e-6), "drift": ((10e-6, 11e-6), (18e-6, 19e-6))}
LOAD_STEP_VECTORS = ["vout", "iin", "fsum", "csum"]
RECOVERY_BAND = 15e-3


LOAD_STEP_END = 22.2e-6
# the earliest end of an undershoot-only run (the deck's is 8 us)
SHORT_RUN_MIN = LOAD_STEP["step10"] + 1e-6


def load_step_short_figures(t, w, vref, t_end):
    """The figures of a run that ends at t_end, between 1 us after the 10 mA step and the 10 mA
    window: the wake, the zero-load window and the undershoot (lowest point up to t_end)."""
    ls = LOAD_STEP
    if not SHORT_RUN_MIN <= t_end < ls["w10"][0]:
        raise MeasureError(f"a run ending at {t_end:g} s has no undershoot-only figures")
    if t[-1] < t_end * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {t[-1]:g} s, before its end {t_end:g} s")
    f = {"err0_mv": 1e3 * max_error(t, w["vout"], vref, *ls["w0"]),
         "lco0_mvpp": 1e3 * peak_to_peak(t, w["vout"], *ls["w0"])}
    ti, ii = window(t, w["iin"], *ls["w0"])
    f["iq_ua"] = 1e6 * time_mean(ti, ii)
    f["undershoot_mv"] = 1e3 * undershoot(t, w["vout"], ls["step10"], t_end)
    _, wake = window(t, w["vout"], *ls["wake"])
    f["wake_peak_mv"] = 1e3 * (float(np.max(wake)) - vref)
    return f


def load_step_figures(t, w, vref, vdd):
    ls = LOAD_STEP
    f = {}
    f["err0_mv"] = 1e3 * max_error(t, w["vout"], vref, *ls["w0"])
    f["err10_mv"] = 1e3 * max_error(t, w["vout"], vref, *ls["w10"])
    f["err1_mv"] = 1e3 * max_error(t, w["vout"], vref, *ls["w1"])
    f["reg_err_mv"] = max(f["err0_mv"], f["err10_mv"], f["err1_mv"])
    f["lco0_mvpp"] = 1e3 * peak_to_peak(t, w["vout"], *ls["w0"])
    f["lco10_mvpp"] = 1e3 * peak_to_peak(t, w["vout"], *ls["w10"])
    f["lco1_mvpp"] = 1e3 * peak_to_peak(t, w["vout"], *ls["w1"])
    sums = [w["fsum"], w["csum"]]
    f["toggles0"] = unit_toggles(t, sums, vdd, *ls["w0"])
    f["toggles10"] = unit_toggles(t, sums, vdd, *ls["w10"])
    f["toggles1"] = unit_toggles(t, sums, vdd, *ls["w1"])
    code = code_lsb(t, w["fsum"], w["csum"], vdd)
    f["code_drift_lsb"] = code_drift(t, code, ls["drift"])
    f["code10_lsb"] = code_at(t, code, ls["w10"][1])
    f["code1_lsb"] = code_at(t, code, ls["w1"][1])
    ti, ii = window(t, w["iin"], *ls["w0"])
    f["iq_ua"] = 1e6 * time_mean(ti, ii)
    f["undershoot_mv"] = 1e3 * undershoot(t, w["vout"], ls["step10"], ls["w10"][0])
    f["overshoot_mv"] = 1e3 * overshoot(t, w["vout"], ls["step1"], ls["w1"][0])
    back, recovered = recovery_time(t, w["vout"], vref, ls["step1"], ls["w1"][0],
                                     RECOVERY_BAND)
    f["recovered"] = int(recovered)
    f["recover_us"] = 1e6 * back
    f["ring_mvpp"] = 1e3 * ringing(t, w["vout"], (ls["step10"], ls["step1"]))
    _, wake = window(t, w["vout"], *ls["wake"])
    f["wake_peak_mv"] = 1e3 * (float(np.max(wake)) - vref)
    return f


PSR = {"freq": 1e6, "w": (6e-6, 10e-6)}
PSR_FROZEN_WINDOW = (3e-6, 6e-6)
PSR_VECTORS = ["vout", "vin"]
PSR_CODE_VECTORS = ["vout", "vin", "fsum", "csum"]


def psr_figures(t, w, span=PSR["w"]):
    a_in = tone_amplitude(t, w["vin"], PSR["freq"], *span)
    a_out = tone_amplitude(t, w["vout"], PSR["freq"], *span)
    if a_in <= 0 or a_out <= 0:
        raise MeasureError("no ripple found")
    return {"psr_db": 20 * math.log10(a_in / a_out), "vin_ripple_mvpp": 2e3 * a_in,
            "vout_ripple_mvpp": 2e3 * a_out}


def psr_code_figures(t, w, vdd, span=PSR["w"]):
    """The code's motion under the ripple: its span, toggles and 1 MHz part, in LSB."""
    code = code_lsb(t, w["fsum"], w["csum"], vdd)
    tc, cc = window(t, code, *span)
    ok = np.isfinite(cc)
    if np.count_nonzero(ok) < 3:
        raise MeasureError("no settled code in the ripple window")
    held = np.interp(tc, tc[ok], cc[ok])
    return {"code_span_lsb": float(np.max(cc[ok]) - np.min(cc[ok])),
            "code_toggles": unit_toggles(t, [w["fsum"], w["csum"]], vdd, *span),
            "code_tone_lsb": tone_amplitude(tc, held, PSR["freq"], tc[0], tc[-1])}


WAKE_VECTORS = ["vout", "en", "done"]


def wake_figures(t, w, vdd, band=10e-3, final_window=200e-9):
    t_en = crossing_time(t, w["en"], vdd / 2, rising=True)
    t_done = crossing_time(t, w["done"], vdd / 2, rising=True)
    tf, vf = window(t, w["vout"], t[-1] - final_window, t[-1])
    final = time_mean(tf, vf)
    _, after = window(t, w["vout"], t_done, t[-1])
    return {"wake_us": 1e6 * settle_time(t, w["vout"], t_en, band, final_window),
            "done_us": 1e6 * (t_done - t_en),
            "excursion_after_done_mv": 1e3 * float(np.max(np.abs(after - final)))}


def report(figs):
    """Print the figures as signoff reads them; exit status 0."""
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


def report_error(tool, exc):
    """Say why no figure was made, on both streams; exit status 1."""
    sys.stderr.write(f"{tool}: {exc}\n")
    print(f"{tool} error: {exc}")
    return 1


def env_float(name):
    val = os.environ.get(name)
    if val is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(val)
    except ValueError as exc:
        raise MeasureError(f"{name} is not a number: {val!r}") from exc


def main(argv):
    if len(argv) != 2 or argv[1] not in ("load_step", "psr", "psr_frozen", "wake"):
        sys.stderr.write("usage: ldo_measure.py load_step|psr|psr_frozen|wake\n")
        return 2
    bench = argv[1]
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        path = os.path.join(folder, f"{bench}.dat")
        if bench == "load_step":
            t, w = read_wrdata(path, LOAD_STEP_VECTORS)
            t_end = env_float("SIGNOFF_TSTOP") if "SIGNOFF_TSTOP" in os.environ else LOAD_STEP_END
            if t_end < LOAD_STEP_END:
                figs = load_step_short_figures(t, w, env_float("SIGNOFF_VREF"), t_end)
            else:
                figs = load_step_figures(t, w, env_float("SIGNOFF_VREF"), env_float("SIGNOFF_VDD"))
        elif bench == "psr":
            t, w = read_wrdata(path, PSR_CODE_VECTORS)
            figs = psr_figures(t, w)
            figs.update(psr_code_figures(t, w, env_float("SIGNOFF_VDD")))
        elif bench == "psr_frozen":
            t, w = read_wrdata(path, PSR_VECTORS)
            figs = psr_figures(t, w, PSR_FROZEN_WINDOW)
        else:
            t, w = read_wrdata(path, WAKE_VECTORS)
            figs = wake_figures(t, w, env_float("SIGNOFF_VDD"))
    except MeasureError as exc:
        return report_error("ldo_measure", exc)
    return report(figs)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
