"""Short tests of benches/ldo_measure.py: known answers, worst-of picks both ways, bad input."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ldo_measure as lm  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def grid(t1, n=20001):
    return np.linspace(0.0, t1, n)


def test_max_error_known_answer():
    t = grid(10e-6)
    v = 0.9 + 0.005 + 0.002 * np.sin(2 * math.pi * 5e6 * t)
    assert lm.max_error(t, v, 0.9, 2e-6, 6e-6) == pytest.approx(0.007, abs=5e-5)


def test_peak_to_peak_known_answer():
    t = grid(10e-6)
    v = 0.9 + 0.001 * np.sin(2 * math.pi * 5e6 * t)
    assert lm.peak_to_peak(t, v, 1e-6, 9e-6) == pytest.approx(0.002, rel=0.01)


def test_undershoot_and_overshoot_signs():
    t = grid(10e-6)
    v = np.full_like(t, 0.9)
    v[(t > 5e-6) & (t < 5.1e-6)] = 0.85   # a 50 mV dip
    v[(t > 7e-6) & (t < 7.1e-6)] = 0.93   # a 30 mV bump
    assert lm.undershoot(t, v, 5e-6, 6e-6) == pytest.approx(0.050, abs=1e-4)
    assert lm.overshoot(t, v, 6.5e-6, 8e-6) == pytest.approx(0.030, abs=1e-4)
    # A dip read as an overshoot is not positive: a swapped sign shows.
    assert lm.overshoot(t, v, 5e-6, 6e-6) == pytest.approx(0.0, abs=1e-9)


def test_ringing_picks_the_worse_edge_in_either_order():
    t = grid(12e-6, 1200001)
    v = np.full_like(t, 0.9)
    first = (t > 6.01e-6) & (t < 6.06e-6)
    second = (t > 11.01e-6) & (t < 11.06e-6)
    v[first] += 0.004 * np.sin(2 * math.pi * 170e6 * t[first])
    v[second] += 0.002 * np.sin(2 * math.pi * 170e6 * t[second])
    assert lm.ringing(t, v, (6e-6, 11e-6)) == pytest.approx(0.008, rel=0.02)
    assert lm.ringing(t, v, (11e-6, 6e-6)) == pytest.approx(0.008, rel=0.02)
    # The edge itself (before 15 ns) and the slow recovery (after 50 ns) are not ringing.
    v[(t > 6e-6) & (t < 6.012e-6)] -= 0.09
    v[(t > 6.06e-6) & (t < 6.2e-6)] -= 0.03
    assert lm.ringing(t, v, (6e-6, 11e-6)) == pytest.approx(0.008, rel=0.02)


def test_unit_toggles_counts_each_array():
    t = grid(4e-6, 4001)
    vdd = 1.1
    fine = np.where(t < 2e-6, 16, 1) * vdd      # carry: fine 16 -> 1 (15 units)
    coarse = np.where(t < 2e-6, 3, 4) * vdd     # and coarse 3 -> 4 (1 unit)
    assert lm.unit_toggles(t, [fine, coarse], vdd, 0, 4e-6) == 16
    assert lm.unit_toggles(t, [np.full_like(t, 2 * vdd)], vdd, 0, 4e-6) == 0


def test_unit_toggles_counts_an_edge_once():
    t = grid(1e-6, 1001)
    vdd = 1.0
    s = np.clip((t - 0.5e-6) / 50e-9, 0, 1) * vdd   # one unit turning on over 50 ns
    assert lm.unit_toggles(t, [s], vdd, 0, 1e-6) == 1


def test_tone_amplitude_known_answer():
    t = grid(10e-6, 100001)
    y = 0.5 + 0.02 * np.sin(2 * math.pi * 1e6 * t + 0.3) + 0.01 * np.sin(2 * math.pi * 3e6 * t)
    assert lm.tone_amplitude(t, y, 1e6, 2e-6, 9e-6) == pytest.approx(0.02, rel=1e-3)


def test_psr_sign():
    t = grid(12e-6, 120001)
    vin = 1.1 + 0.02 * np.sin(2 * math.pi * 1e6 * t)
    vout = 0.9 + 0.002 * np.sin(2 * math.pi * 1e6 * t)
    assert lm.psr_figures(t, {"vin": vin, "vout": vout})["psr_db"] == pytest.approx(20.0, abs=0.01)
    assert lm.psr_figures(t, {"vin": vout, "vout": vin})["psr_db"] == pytest.approx(-20.0, abs=0.01)


def test_psr_frozen_window_is_its_own():
    # Ripple on VOUT only from 6 us: the frozen bench's 3 to 6 us window sees none of it.
    t = grid(10e-6, 100001)
    vin = 1.1 + 0.02 * np.sin(2 * math.pi * 1e6 * t)
    vout = 0.9 + np.where(t >= 6e-6, 0.02, 0.002) * np.sin(2 * math.pi * 1e6 * t)
    w = {"vin": vin, "vout": vout}
    assert lm.psr_figures(t, w, lm.PSR_FROZEN_WINDOW)["psr_db"] == pytest.approx(20.0, abs=0.05)
    assert lm.psr_figures(t, w)["psr_db"] == pytest.approx(0.0, abs=0.05)


def test_settle_time_known_answer():
    t = grid(10e-6, 100001)
    en = np.where(t > 1e-6, 1.1, 0.0)
    # 0.9 V reached with a 0.5 us time constant: within 10 mV after 0.5 us x ln(90).
    v = np.where(t > 1e-6, 0.9 * (1 - np.exp(-(t - 1e-6) / 0.5e-6)), 0.0)
    done = np.where(t > 3e-6, 1.1, 0.0)
    got = lm.wake_figures(t, {"vout": v, "en": en, "done": done}, 1.1)["wake_us"]
    assert got == pytest.approx(0.5 * math.log(90), rel=0.01)


def test_settle_time_fails_when_not_settled():
    t = grid(10e-6)
    v = 0.9 + 0.05 * np.sin(2 * math.pi * 1e6 * t)
    with pytest.raises(lm.MeasureError):
        lm.settle_time(t, v, 1e-6, 0.01)


def _load_step_waves(e0, e10, e1, vdd=1.1):
    t = grid(22.5e-6, 45001)
    vout = np.full_like(t, 0.9)
    vout[(t > 2e-6) & (t < 6e-6)] += e0
    vout[(t >= 6e-6) & (t < 14e-6)] += e10
    vout[(t >= 14e-6)] += e1
    # code 0 at zero load, (5, 3) = 83 LSB at 10 mA, (0, 9) at 1 mA
    fsum = np.where(t < 6e-6, 0, np.where(t < 14e-6, 3, 9)) * vdd
    csum = np.where(t < 6e-6, 0, np.where(t < 14e-6, 5, 0)) * vdd
    return t, {"vout": vout, "iin": np.full_like(t, 50e-6), "fsum": fsum, "csum": csum}


@pytest.mark.parametrize("errs,worst", [((0.002, 0.006, 0.001), 6.0), ((0.006, 0.002, 0.001), 6.0),
                                         ((0.001, 0.002, -0.006), 6.0)])
def test_reg_err_picks_the_worst_in_any_order(errs, worst):
    t, w = _load_step_waves(*errs)
    f = lm.load_step_figures(t, w, 0.9, 1.1)
    assert f["reg_err_mv"] == pytest.approx(worst, abs=0.01)
    assert f["iq_ua"] == pytest.approx(50.0, rel=1e-6)


def test_code_figures_of_a_settled_run():
    t, w = _load_step_waves(0.0, 0.0, 0.0)
    f = lm.load_step_figures(t, w, 0.9, 1.1)
    assert (f["code10_lsb"], f["code1_lsb"]) == (83, 9)
    assert (f["toggles10"], f["toggles1"], f["code_drift_lsb"]) == (0, 0, 0)


@pytest.mark.parametrize("late", [(10.5e-6, 18.5e-6, 3, 1), (18.5e-6, 10.5e-6, 1, 3)])
def test_code_drift_picks_the_larger_window_in_either_order(late):
    t, w = _load_step_waves(0.0, 0.0, 0.0)
    t_a, t_b, step_a, step_b = late
    w["fsum"] = w["fsum"] + np.where(t > t_a, step_a, 0) * 1.1 + np.where(t > t_b, step_b, 0) * 1.1
    f = lm.load_step_figures(t, w, 0.9, 1.1)
    assert f["code_drift_lsb"] == 3
    # A carry, (5, 15) -> (6, 0) at 10.5 us, is one LSB of code and 16 toggles.
    t, w = _load_step_waves(0.0, 0.0, 0.0)
    ten = (t >= 6e-6) & (t < 14e-6)
    w["fsum"] = np.where(ten, np.where(t < 10.5e-6, 15, 0), w["fsum"] / 1.1) * 1.1
    w["csum"] = np.where(ten, np.where(t < 10.5e-6, 5, 6), w["csum"] / 1.1) * 1.1
    f = lm.load_step_figures(t, w, 0.9, 1.1)
    assert f["toggles10"] == 16
    assert f["code_drift_lsb"] == 1


def test_recovery_time_known_answer():
    t, w = _load_step_waves(0.0, 0.0, 0.0)
    tau = 0.4e-6
    rel = (t >= 14e-6)
    w["vout"][rel] += 0.06 * np.exp(-(t[rel] - 14e-6) / tau)
    f = lm.load_step_figures(t, w, 0.9, 1.1)
    assert f["recover_us"] == pytest.approx(0.4 * math.log(4), rel=0.01)
    assert f["recovered"] == 1
    assert f["overshoot_mv"] == pytest.approx(60.0, abs=0.5)
    # Still out at the window: the whole 4 us as a lower bound, flagged, and the rows still read.
    w["vout"][t > 17.9e-6] += 0.02
    f = lm.load_step_figures(t, w, 0.9, 1.1)
    assert (f["recovered"], f["recover_us"]) == (0, pytest.approx(4.0, abs=0.01))
    assert f["err1_mv"] == pytest.approx(20.0, abs=0.1)


def test_psr_code_figures():
    t = grid(12e-6, 120001)
    vdd = 1.1
    fine = 8 + np.where(np.sin(2 * math.pi * 1e6 * t) > 0, 1, 0)
    w = {"fsum": fine * vdd, "csum": np.full_like(t, 5 * vdd)}
    f = lm.psr_code_figures(t, w, vdd)
    assert f["code_span_lsb"] == 1
    assert f["code_toggles"] == 8
    # A square wave of 1 LSB peak to peak: the fundamental is 2 / pi LSB.
    assert f["code_tone_lsb"] == pytest.approx(2 / math.pi, rel=0.03)
    still = {"fsum": np.full_like(t, 8 * vdd), "csum": np.full_like(t, 5 * vdd)}
    assert lm.psr_code_figures(t, still, vdd)["code_toggles"] == 0


def test_wake_excursion_after_done():
    t = grid(6e-6, 60001)
    en = np.where(t > 0.2e-6, 1.1, 0.0)
    done = np.where(t > 2.5e-6, 1.1, 0.0)
    v = np.where(t > 0.2e-6, 0.9, 0.0)
    v[(t > 2.6e-6) & (t < 2.7e-6)] = 0.92   # kicked 20 mV up after start-done
    v[(t > 1.0e-6) & (t < 1.1e-6)] = 0.85   # before start-done: not counted
    f = lm.wake_figures(t, {"vout": v, "en": en, "done": done}, 1.1)
    assert f["excursion_after_done_mv"] == pytest.approx(20.0, abs=0.1)
    assert f["done_us"] == pytest.approx(2.3, abs=0.01)
    assert f["wake_us"] == pytest.approx(2.5, abs=0.01)


def test_wake_peak_is_signed_against_vref():
    t, w = _load_step_waves(0.0, 0.0, 0.0)
    w["vout"][t < 2e-6] = np.linspace(0.0, 0.93, np.count_nonzero(t < 2e-6))
    assert lm.load_step_figures(t, w, 0.9, 1.1)["wake_peak_mv"] == pytest.approx(30.0, abs=0.1)
    w["vout"][t < 2e-6] = np.linspace(0.0, 0.88, np.count_nonzero(t < 2e-6))
    assert lm.load_step_figures(t, w, 0.9, 1.1)["wake_peak_mv"] == pytest.approx(-20.0, abs=0.1)


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(str(tmp_path / "none.dat"), ["a"])
    bad = tmp_path / "bad.dat"
    bad.write_text("0 0.9\n1e-9 zz\n")
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(str(bad), ["a"])
    short = tmp_path / "short.dat"
    short.write_text("".join(f"{i}e-9 0.9\n" for i in range(10)))
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(str(short), ["a", "b"])   # two vectors asked, one present


def test_window_outside_data_fails():
    t = grid(1e-6)
    with pytest.raises(lm.MeasureError):
        lm.max_error(t, np.zeros_like(t), 0.9, 2e-6, 3e-6)


def test_command_fails_without_its_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VREF="0.9", SIGNOFF_VDD="1.1")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ldo_measure.py"),
                        "load_step"], env=env, capture_output=True, text=True)
    assert r.returncode == 1
    assert "load_step.dat" in r.stderr


def _short_run(t_end, stop=None):
    t = grid(stop or t_end, 40001)
    vout = np.full_like(t, 0.9)
    vout[(t > 6.002e-6) & (t < 6.004e-6)] = 0.83   # a 70 mV dip after the 10 mA step
    return t, {"vout": vout, "iin": np.full_like(t, 60e-6), "fsum": 0 * t, "csum": 0 * t}


def test_short_run_gives_the_undershoot_alone():
    t, w = _short_run(8e-6)
    f = lm.load_step_short_figures(t, w, 0.9, 8e-6)
    assert f["undershoot_mv"] == pytest.approx(70.0, abs=0.1)
    assert f["iq_ua"] == pytest.approx(60.0, rel=1e-6)
    assert "err10_mv" not in f and "reg_err_mv" not in f


@pytest.mark.parametrize("t_end,stop", [(8e-6, 7.5e-6), (6.5e-6, None), (12e-6, None)])
def test_short_run_stopped_early_or_out_of_range_fails(t_end, stop):
    t, w = _short_run(t_end, stop)
    with pytest.raises(lm.MeasureError):
        lm.load_step_short_figures(t, w, 0.9, t_end)


def test_short_run_end_must_be_a_number(tmp_path):
    t, w = _short_run(8e-6)
    cols = np.column_stack([c for n in lm.LOAD_STEP_VECTORS for c in (t, w[n])])
    np.savetxt(tmp_path / "load_step.dat", cols)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VREF="0.9", SIGNOFF_VDD="1.1")
    cmd = [sys.executable, os.path.join(ROOT, "benches", "ldo_measure.py"), "load_step"]
    ok = subprocess.run(cmd, env=dict(env, SIGNOFF_TSTOP="8e-06"), capture_output=True, text=True)
    assert ok.returncode == 0 and "undershoot_mv = 70" in ok.stdout
    bad = subprocess.run(cmd, env=dict(env, SIGNOFF_TSTOP="8us"), capture_output=True, text=True)
    assert bad.returncode == 1
    full = subprocess.run(cmd, env=env, capture_output=True, text=True)   # read as a whole run
    assert full.returncode == 1
