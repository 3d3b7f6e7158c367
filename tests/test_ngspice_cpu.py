"""Short tests of tools/ngspice_cpu.sh: a known answer against ngspice's own rusage, and a run
outside ngspice, which must fail and print no figure."""
import os
import re
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "tools", "ngspice_cpu.sh")

# An RC transient with about 2 s of CPU time at 100 ps steps; no kit models needed.
DECK = """cpu test
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
tran 100p 40u
rusage trantime
echo
shell sh {script}
.endc
.end
"""


def test_cpu_known_answer(tmp_path):
    deck = tmp_path / "cpu.sp"
    deck.write_text(DECK.format(script=SCRIPT))
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                       text=True, timeout=300)
    out = r.stdout + r.stderr
    cpu = re.search(r"^cpu_s = ([0-9.]+)$", out, re.M)
    ana = re.search(r"Transient analysis time = ([0-9.eE+-]+)", out)
    assert cpu and ana, out[-2000:]
    cpu_s, ana_s = float(cpu.group(1)), float(ana.group(1))
    assert ana_s > 1.0, "the deck must burn enough CPU for the check to be tight"
    # The process's CPU time covers the analysis plus start-up (a fraction of a second):
    # a factor of 2 either way (wrong clock tick, one field only, both fields twice) fails.
    assert 0.9 * ana_s <= cpu_s <= 1.3 * ana_s + 0.3


def test_outside_ngspice_fails():
    r = subprocess.run(["sh", SCRIPT], capture_output=True, text=True, timeout=30)
    assert r.returncode != 0
    assert "cpu_s" not in r.stdout
