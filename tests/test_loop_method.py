"""Known-answer test of the loop-gain method of benches/fvf_loop.sp (the Blackman impedance ratio
at X): tests/cases/fvf_loop_method.sp builds a toy two-node loop whose exact return ratio is also
taken by breaking a controlled source, and prints both. A missing ngspice fails the test."""
import os
import re
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASE = os.path.join(ROOT, "tests", "cases", "fvf_loop_method.sp")


def figures(text):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


def test_impedance_ratio_matches_the_exact_return_ratio(tmp_path):
    r = subprocess.run(["ngspice", "-b", CASE], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120)
    f = figures(r.stdout)
    assert {"ugf_err_pct", "pm_err_deg", "pm_exact_deg"} <= f.keys(), r.stdout[-2000:]
    assert f["ugf_err_pct"] < 1.0
    assert f["pm_err_deg"] < 0.5
    # The toy loop's own margin, about 13 deg: a sign or factor slip in the case moves it far.
    assert 8.0 < f["pm_exact_deg"] < 18.0
