#!/usr/bin/env python3
"""Make the gm/ID and delay tables that EMELD's devices are sized from.

For sg13_lv_nmos and sg13_lv_pmos at the three corners of signoff/emeld.limits.toml
(tt 1.1 V 27 C, ss 1.0 V -20 C, ff 1.2 V 85 C) it sweeps VGS at |VDS| = 0.45 V for several
channel lengths, W = 10 um, and tabulates at set gm/ID points: current density ID/W, intrinsic
gain gm/gds, transit frequency fT = gm / (2 pi Cgg) and VGS. It also tabulates the off current
per um (VGS = 0, |VDS| = VIN) and a delay table: the fall and rise delay of an inverter
(Wn = 1 um, Wp = 2 um, L = 0.13 um) into 4 fF, 20 fF and 100 fF.

Writes doc/tables/gmid_<corner>.csv and doc/tables/delay.csv (both generated, named so in their
first lines). Usage: python3 tools/gmid_tables.py [outdir]
"""
import os
import subprocess
import sys
import tempfile

import numpy as np

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(PDK, "libs.tech/ngspice/models")
OSDI = os.path.join(PDK, "libs.tech/ngspice/osdi")
CORNERS = {"typical": ("mos_tt", 1.1, 27), "slow_cold": ("mos_ss", 1.0, -20),
           "fast_hot": ("mos_ff", 1.2, 85)}
LENGTHS = [0.13, 0.25, 0.5, 1.0, 2.0]
GMID_POINTS = [5, 8, 10, 12, 15, 18, 20]
W = 10.0
VDS = 0.45
STEP = 0.005


def spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        for o in ("psp103.osdi", "psp103_nqs.osdi"):
            f.write(f"osdi {os.path.join(OSDI, o)}\n")


def run(deck, folder):
    path = os.path.join(folder, "t.sp")
    with open(path, "w") as f:
        f.write(deck)
    r = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                       timeout=600)
    if r.returncode != 0 or "error" in r.stdout.lower().replace("errors=0", ""):
        sys.stderr.write(r.stdout[-3000:] + r.stderr[-2000:])
        raise SystemExit("ngspice failed")
    return r.stdout


def sweep(kind, corner, folder):
    lib, vin, temp = CORNERS[corner]
    sign = 1 if kind == "nmos" else -1
    lines = [f"* gm/ID sweep {kind} {corner}", f".lib {MODELS}/cornerMOSlv.lib {lib}",
             f".temp {temp}", "vg g 0 0", f"vd d 0 {sign * VDS}", f"vd2 d2 0 {sign * (VDS + 0.01)}"]
    for i, l in enumerate(LENGTHS):
        lines.append(f"vm{i} d dm{i} 0")
        lines.append(f"xm{i} dm{i} g 0 0 sg13_lv_{kind} w={W}u l={l}u ng=1")
        lines.append(f"vn{i} d2 dn{i} 0")
        lines.append(f"xn{i} dn{i} g 0 0 sg13_lv_{kind} w={W}u l={l}u ng=1")
    vec = " ".join(f"i(vm{i}) i(vn{i})" for i in range(len(LENGTHS)))
    lines += [".control", f"dc vg 0 {sign * 1.2} {sign * STEP}", f"wrdata dc.txt {vec}",
              f"dc vg 0 {sign * 1.2} {sign * STEP}", ".endc", ".end"]
    run("\n".join(lines) + "\n", folder)
    data = np.loadtxt(os.path.join(folder, "dc.txt"))
    vgs = np.abs(data[:, 0])
    cols = data[:, 1::2]
    ids = np.abs(cols[:, 0::2])
    ids2 = np.abs(cols[:, 1::2])
    # Gate capacitance from an AC run at a few bias points per length.
    return vgs, ids, ids2


def cgg_curve(kind, corner, folder):
    """Cgg against |VGS| (0 to 1.2 V in 50 mV steps) for every length, from one AC run per point."""
    lib, vin, temp = CORNERS[corner]
    sign = 1 if kind == "nmos" else -1
    lines = [f"* cgg {kind}", f".lib {MODELS}/cornerMOSlv.lib {lib}", f".temp {temp}",
             f"vd d 0 {sign * VDS}"]
    for i, l in enumerate(LENGTHS):
        lines.append(f"vg{i} g{i} 0 dc 0 ac 1")
        lines.append(f"xm{i} d g{i} 0 0 sg13_lv_{kind} w={W}u l={l}u ng=1")
    lines += [".control", "let v = 0", "while v < 1.2001"]
    for i in range(len(LENGTHS)):
        lines.append(f"alter vg{i} dc = {sign} * v")
    lines.append("ac lin 1 1e6 1e6")
    vals = " ".join(f"$&c{i}" for i in range(len(LENGTHS)))
    for i in range(len(LENGTHS)):
        lines.append(f"let c{i} = abs(imag(i(vg{i})))/(2*3.14159265*1e6)")
    lines += [f"echo cgg_value $&v {vals}", "let v = v + 0.05", "end", ".endc", ".end"]
    txt = run("\n".join(lines) + "\n", folder)
    rows = [list(map(float, ln.split()[1:])) for ln in txt.splitlines() if ln.startswith("cgg_value")]
    if len(rows) < 20:
        raise SystemExit("cgg run printed too few points")
    return np.array(rows)


def leakage(kind, corner, folder):
    lib, vin, temp = CORNERS[corner]
    sign = 1 if kind == "nmos" else -1
    deck = "\n".join([f"* off current", f".lib {MODELS}/cornerMOSlv.lib {lib}", f".temp {temp}",
                      f"vd d 0 {sign * vin}", f"vm d dm 0", f"xm dm 0 0 0 sg13_lv_{kind} w=10u l=0.13u ng=1",
                      ".control", "op", "echo ioff_value $&i(vm)", ".endc", ".end"]) + "\n"
    txt = run(deck, folder)
    val = [ln.split()[1] for ln in txt.splitlines() if ln.startswith("ioff_value")]
    return abs(float(val[0])) / 10.0


def delay_table(corner, folder):
    lib, vin, temp = CORNERS[corner]
    rows = []
    for cl in (4e-15, 20e-15, 100e-15):
        deck = "\n".join([f"* inverter delay", f".lib {MODELS}/cornerMOSlv.lib {lib}", f".temp {temp}",
                          f"vdd vdd 0 {vin}", f"vin a 0 pulse(0 {vin} 1n 20p 20p 2n 4n)",
                          "xn y a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
                          "xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1", f"cl y 0 {cl}",
                          ".control", "tran 2p 5n",
                          f"meas tran tf trig v(a) val={vin / 2} rise=1 targ v(y) val={vin / 2} fall=1",
                          f"meas tran tr trig v(a) val={vin / 2} fall=1 targ v(y) val={vin / 2} rise=1",
                          "echo delay_value $&tf $&tr", ".endc", ".end"]) + "\n"
        txt = run(deck, folder)
        val = [ln.split()[1:3] for ln in txt.splitlines() if ln.startswith("delay_value")]
        rows.append((cl, float(val[0][0]), float(val[0][1])))
    return rows


def interp_at(x, y, points):
    """y at each x point, from a curve that need not be monotonic: take the strong-inversion side."""
    out = []
    for p in points:
        idx = np.where(x >= p)[0]
        if len(idx) == 0:
            out.append(float("nan"))
            continue
        i = idx[-1]  # last crossing from above: the highest VGS that still has gm/ID >= p
        if i + 1 >= len(x):
            out.append(y[i])
            continue
        f = (x[i] - p) / (x[i] - x[i + 1]) if x[i] != x[i + 1] else 0.0
        out.append(y[i] + f * (y[i + 1] - y[i]))
    return np.array(out)


def main():
    outdir = sys.argv[1] if len(sys.argv) > 1 else "doc/tables"
    os.makedirs(outdir, exist_ok=True)
    delays = {}
    with tempfile.TemporaryDirectory() as folder:
        spiceinit(folder)
        for corner in CORNERS:
            rows = []
            for kind in ("nmos", "pmos"):
                vgs, ids, ids2 = sweep(kind, corner, folder)
                ioff = leakage(kind, corner, folder)
                cc = cgg_curve(kind, corner, folder)
                for j, l in enumerate(LENGTHS):
                    idv = ids[:, j]
                    gm = np.gradient(idv, vgs)
                    gds = (ids2[:, j] - idv) / 0.01
                    ok = idv > 1e-12
                    gmid = np.where(ok, gm / np.maximum(idv, 1e-30), 0)
                    vg_at = interp_at(gmid, vgs, GMID_POINTS)
                    jd_at = interp_at(gmid, idv / W, GMID_POINTS)
                    gain_at = interp_at(gmid, gm / np.maximum(gds, 1e-30), GMID_POINTS)
                    c = np.interp(vg_at, cc[:, 0], cc[:, 1 + j])
                    for k, p in enumerate(GMID_POINTS):
                        gmv = p * jd_at[k] * W
                        ft = gmv / (2 * np.pi * c[k]) if c[k] > 0 else float("nan")
                        rows.append((kind, l, p, vg_at[k], jd_at[k] * 1e6, gain_at[k], ft / 1e9,
                                     ioff * 1e9))
            with open(os.path.join(outdir, f"gmid_{corner}.csv"), "w") as f:
                f.write(f"# Generated by tools/gmid_tables.py (do not edit): sg13_lv at {corner}, "
                        f"|VDS| = {VDS} V, W = {W} um, ngspice with the kit's cornerMOSlv.lib\n")
                f.write("device,l_um,gm_id,vgs_v,id_w_ua_per_um,gm_gds,ft_ghz,ioff_na_per_um_l013\n")
                for r in rows:
                    f.write(f"{r[0]},{r[1]},{r[2]},{r[3]:.3f},{r[4]:.4g},{r[5]:.3g},{r[6]:.3g},"
                            f"{r[7]:.3g}\n")
            delays[corner] = delay_table(corner, folder)
    with open(os.path.join(outdir, "delay.csv"), "w") as f:
        f.write("# Generated by tools/gmid_tables.py (do not edit): inverter Wn 1 um, Wp 2 um, "
                "L 0.13 um, 20 ps input edge\n")
        f.write("corner,cload_ff,tpd_fall_ps,tpd_rise_ps\n")
        for corner, rows in delays.items():
            for cl, tf, tr in rows:
                f.write(f"{corner},{cl * 1e15:.0f},{tf * 1e12:.1f},{tr * 1e12:.1f}\n")


if __name__ == "__main__":
    main()
