* wake_probe: wake of the frozen core at code (0,0) with loop 1's inner currents written out
.include benches/emeld_core_frozen.inc
.include benches/frozen_code.inc
.include benches/first_guess.inc
.param iload = 0
Vsup vin 0 {vdd}
Ven ens 0 pwl(0 0 100n 0 105n {vdd})
Ren ens en 1k
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p
Cl vout 0 200p
Il vout 0 {iload}
.ic v(vout)=0
Xc vin 0 vout vref vout x vset xr en f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 emeld_core_frozen
.save v(vref) v(vout) v(x) v(vset) v(xc.xfvf.f) v(xc.xfvf.a) v(xc.xfvf.ag) v(xc.xfvf.pg) v(xc.xfvf.m) v(xc.xfvf.y) v(xc.xea.q) v(xc.xea.ss) v(xc.xea.sp) v(xc.xea.sn) v(xc.xea.cs) v(xc.xea.pbw) v(xc.xea.kb) v(xc.xea.ub)
+ @n.xc.xfvf.xmpa.nsg13_lv_pmos[ids] @n.xc.xfvf.xm2.nsg13_lv_pmos[ids] @n.xc.xfvf.xm3.nsg13_lv_nmos[ids] @n.xc.xfvf.xmnx.nsg13_lv_nmos[ids]
+ @n.xc.xfvf.xmpxu.nsg13_lv_pmos[ids] @n.xc.xfvf.xmmp.nsg13_lv_pmos[ids] @n.xc.xfvf.xmfs.nsg13_lv_nmos[ids] @n.xc.xfvf.xmux.nsg13_lv_pmos[ids]
+ @n.xc.xfvf.xmbld.nsg13_lv_nmos[ids] @n.xc.xfvf.xmpl.nsg13_lv_pmos[ids] @n.xc.xea.xmud.nsg13_lv_nmos[ids] @n.xc.xea.xmksw.nsg13_lv_pmos[ids]
.control
set num_threads=1
tran 5n 6u 0 10n
wrdata wake_probe.dat v(vout) v(x) v(vset) v(xc.xfvf.f) v(xc.xfvf.a) v(xc.xfvf.ag) v(xc.xfvf.pg) v(xc.xfvf.m) v(xc.xfvf.y) v(xc.xea.q) v(xc.xea.ss) v(xc.xea.sp) v(xc.xea.sn) v(xc.xea.cs) v(xc.xea.pbw) v(xc.xea.kb) v(xc.xea.ub) @n.xc.xfvf.xmpa.nsg13_lv_pmos[ids] @n.xc.xfvf.xm2.nsg13_lv_pmos[ids] @n.xc.xfvf.xm3.nsg13_lv_nmos[ids] @n.xc.xfvf.xmnx.nsg13_lv_nmos[ids] @n.xc.xfvf.xmpxu.nsg13_lv_pmos[ids] @n.xc.xfvf.xmmp.nsg13_lv_pmos[ids] @n.xc.xfvf.xmfs.nsg13_lv_nmos[ids] @n.xc.xfvf.xmux.nsg13_lv_pmos[ids] @n.xc.xfvf.xmbld.nsg13_lv_nmos[ids] @n.xc.xfvf.xmpl.nsg13_lv_pmos[ids] @n.xc.xea.xmud.nsg13_lv_nmos[ids] @n.xc.xea.xmksw.nsg13_lv_pmos[ids]
* VOUT's worst excursions from VREF between 2 and 6 us, where load_step reads err0
meas tran vhigh max v(vout) from=2u to=6u
meas tran vlow min v(vout) from=2u to=6u
let vr = v(vref)[length(v(vref)) - 1]
let dhigh = (vhigh - vr) * 1000
let dlow = (vr - vlow) * 1000
echo "dev_high_mv = $&dhigh"
echo "dev_low_mv = $&dlow"
.endc
.end
