"""Short tests of benches/robust/robust_report.py: known answers, both orders, bad input."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "robust"))
import robust_report as rr  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "robust", "robust_report.py")


def burst(t, freq, t0, t1, amp, phase=0.0):
    on = (t >= t0) & (t < t1)
    return amp * np.sin(2 * math.pi * freq * (t - t0) + phase) * on


def psr_waves(t, out_amps):
    vin = np.full_like(t, 1.1)
    vout = np.full_like(t, 0.9)
    for (freq, t0, t1), a_out in zip(rr.BURSTS, out_amps):
        vin += burst(t, freq, t0, t1, 0.02)
        vout += burst(t, freq, t0, t1, a_out, phase=1.0)
    return vin, vout


def test_psr_bursts_known_answers_both_orders():
    t = np.linspace(0.0, 8.9e-6, 400001)
    for amps in ((2e-3, 0.2e-3, 20e-3), (20e-3, 2e-3, 0.2e-3)):
        vin, vout = psr_waves(t, amps)
        f = rr.figures("psr", t, {"vin": vin, "vout": vout, "x": vout})
        got = [f["psr_0p3mhz_db"], f["psr_3mhz_db"], f["psr_10mhz_db"]]
        want = [20 * math.log10(0.02 / a) for a in amps]
        assert got == pytest.approx(want, abs=0.05)


def test_end_and_missing_bursts_of_a_stopped_run():
    t = np.linspace(0.0, 7.0e-6, 100001)
    vin, vout = psr_waves(t, (2e-3, 2e-3, 2e-3))
    f = rr.figures("psr", t, {"vin": vin, "vout": vout, "x": vout})
    assert f["ended"] == 0 and f["end_us"] == pytest.approx(7.0)
    assert "psr_0p3mhz_db" in f and "psr_3mhz_db" not in f


def test_wake_lowest_point_after_enable():
    t = np.linspace(0.0, 5e-6, 50001)
    vout = np.full_like(t, 0.9)
    vout[t < rr.WAKE_EN] = 0.5             # before EN: not counted
    vout[(t > 1e-6) & (t < 1.2e-6)] = 0.7  # the dip after EN
    vout[(t > 2e-6) & (t < 2.1e-6)] = 0.95
    f = rr.figures("wake", t, {"vout": vout, "x": vout, "vset": vout})
    assert f["ended"] == 1
    assert f["vout_min_mv"] == pytest.approx(700.0)
    assert f["vout_max_mv"] == pytest.approx(950.0)


def test_wake_stopped_before_enable_has_no_figures():
    t = np.linspace(0.0, 50e-9, 101)
    v = np.full_like(t, 0.9)
    f = rr.figures("wake", t, {"vout": v, "x": v, "vset": v})
    assert f == {"end_us": pytest.approx(0.05), "ended": 0}


def test_garbled_or_missing_data_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert subprocess.run([sys.executable, SCRIPT, "load"], env=env,
                          capture_output=True).returncode == 1
    (tmp_path / "robust.dat").write_text("0 0.9\n1e-9 0.9\n")
    assert subprocess.run([sys.executable, SCRIPT, "load"], env=env,
                          capture_output=True).returncode == 1
    assert subprocess.run([sys.executable, SCRIPT, "nonsense"], env=env,
                          capture_output=True).returncode == 2


def test_table_reads_stop_and_end(tmp_path):
    t = np.linspace(0.0, 6.02211e-6, 1001)
    stopped = tmp_path / "rtol_2e-4" / "spec" / "robust_load" / "typical"
    stopped.mkdir(parents=True)
    (stopped / "run.log").write_text(
        "doAnalyses: TRAN:  Timestep too small; time = 6.02211e-06, timestep = 1.25e-20\n"
        "cpu_s = 12.5\n")
    np.savetxt(stopped / "robust.dat", np.column_stack([t, np.full_like(t, 0.9)] * 3))
    t = np.linspace(0.0, 5e-6, 1001)
    done = tmp_path / "rtol_2e-4" / "spec" / "robust_wake" / "typical"
    done.mkdir(parents=True)
    (done / "run.log").write_text("cpu_s = 20\n")
    v = np.where(t > 1e-6, 0.9, 0.6125)
    np.savetxt(done / "robust.dat", np.column_stack([t, v] * 3))
    lines = rr.table(str(tmp_path))
    assert "stopped at 6.0221 us" in lines[0] and "end_us=6.0221" in lines[0]
    assert "ended" in lines[1] and "vout_min_mv=612.5" in lines[1]
