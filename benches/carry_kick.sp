* carry_kick: VOUT's kick at a carry and a borrow next to the 10 mA code, frozen-code core
.include benches/emeld_core_frozen.inc
.param iload = 0.01
* coarse code below the carry: 4 at typical, 11 at slow_cold, 7 at ff, 1.0 V, 85 C (--at kc=N)
.param kc = 7
.param kf2 = 0
.param nf = 16
.param nc = {kc}
.include benches/core_op.inc

* SUPPLY, REFERENCE, LANE
Vsup vsup 0 dc {vdd}
Rsup vsup vin 0.1
Ven en 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p
Cl vout 0 200p
Il vout 0 {iload}

* CODE
* (kc, 16) to (kc + 1, kf2) at 3 us, back at 6 us
.func fon(i) {(i < kf2) ? vdd : 0}
VF0 f0s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(0)} 6u {fon(0)} 6.0001u {vdd})
VF1 f1s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(1)} 6u {fon(1)} 6.0001u {vdd})
VF2 f2s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(2)} 6u {fon(2)} 6.0001u {vdd})
VF3 f3s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(3)} 6u {fon(3)} 6.0001u {vdd})
VF4 f4s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(4)} 6u {fon(4)} 6.0001u {vdd})
VF5 f5s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(5)} 6u {fon(5)} 6.0001u {vdd})
VF6 f6s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(6)} 6u {fon(6)} 6.0001u {vdd})
VF7 f7s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(7)} 6u {fon(7)} 6.0001u {vdd})
VF8 f8s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(8)} 6u {fon(8)} 6.0001u {vdd})
VF9 f9s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(9)} 6u {fon(9)} 6.0001u {vdd})
VF10 f10s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(10)} 6u {fon(10)} 6.0001u {vdd})
VF11 f11s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(11)} 6u {fon(11)} 6.0001u {vdd})
VF12 f12s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(12)} 6u {fon(12)} 6.0001u {vdd})
VF13 f13s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(13)} 6u {fon(13)} 6.0001u {vdd})
VF14 f14s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(14)} 6u {fon(14)} 6.0001u {vdd})
VF15 f15s 0 pwl(0 {vdd} 3u {vdd} 3.0001u {fon(15)} 6u {fon(15)} 6.0001u {vdd})
.func con(i) {(i < kc) ? vdd : 0}
.func cnew(i) {(i < kc + 1) ? vdd : 0}
VC0 c0s 0 pwl(0 {con(0)} 3u {con(0)} 3.0001u {cnew(0)} 6u {cnew(0)} 6.0001u {con(0)})
VC1 c1s 0 pwl(0 {con(1)} 3u {con(1)} 3.0001u {cnew(1)} 6u {cnew(1)} 6.0001u {con(1)})
VC2 c2s 0 pwl(0 {con(2)} 3u {con(2)} 3.0001u {cnew(2)} 6u {cnew(2)} 6.0001u {con(2)})
VC3 c3s 0 pwl(0 {con(3)} 3u {con(3)} 3.0001u {cnew(3)} 6u {cnew(3)} 6.0001u {con(3)})
VC4 c4s 0 pwl(0 {con(4)} 3u {con(4)} 3.0001u {cnew(4)} 6u {cnew(4)} 6.0001u {con(4)})
VC5 c5s 0 pwl(0 {con(5)} 3u {con(5)} 3.0001u {cnew(5)} 6u {cnew(5)} 6.0001u {con(5)})
VC6 c6s 0 pwl(0 {con(6)} 3u {con(6)} 3.0001u {cnew(6)} 6u {cnew(6)} 6.0001u {con(6)})
VC7 c7s 0 pwl(0 {con(7)} 3u {con(7)} 3.0001u {cnew(7)} 6u {cnew(7)} 6.0001u {con(7)})
VC8 c8s 0 pwl(0 {con(8)} 3u {con(8)} 3.0001u {cnew(8)} 6u {cnew(8)} 6.0001u {con(8)})
VC9 c9s 0 pwl(0 {con(9)} 3u {con(9)} 3.0001u {cnew(9)} 6u {cnew(9)} 6.0001u {con(9)})
VC10 c10s 0 pwl(0 {con(10)} 3u {con(10)} 3.0001u {cnew(10)} 6u {cnew(10)} 6.0001u {con(10)})
VC11 c11s 0 pwl(0 {con(11)} 3u {con(11)} 3.0001u {cnew(11)} 6u {cnew(11)} 6.0001u {con(11)})
VC12 c12s 0 pwl(0 {con(12)} 3u {con(12)} 3.0001u {cnew(12)} 6u {cnew(12)} 6.0001u {con(12)})
VC13 c13s 0 pwl(0 {con(13)} 3u {con(13)} 3.0001u {cnew(13)} 6u {cnew(13)} 6.0001u {con(13)})
VC14 c14s 0 pwl(0 {con(14)} 3u {con(14)} 3.0001u {cnew(14)} 6u {cnew(14)} 6.0001u {con(14)})
VC15 c15s 0 pwl(0 {con(15)} 3u {con(15)} 3.0001u {cnew(15)} 6u {cnew(15)} 6.0001u {con(15)})
* controller output buffer and route
RF0 f0s f0 1k
RF1 f1s f1 1k
RF2 f2s f2 1k
RF3 f3s f3 1k
RF4 f4s f4 1k
RF5 f5s f5 1k
RF6 f6s f6 1k
RF7 f7s f7 1k
RF8 f8s f8 1k
RF9 f9s f9 1k
RF10 f10s f10 1k
RF11 f11s f11 1k
RF12 f12s f12 1k
RF13 f13s f13 1k
RF14 f14s f14 1k
RF15 f15s f15 1k
RC0 c0s c0 1k
RC1 c1s c1 1k
RC2 c2s c2 1k
RC3 c3s c3 1k
RC4 c4s c4 1k
RC5 c5s c5 1k
RC6 c6s c6 1k
RC7 c7s c7 1k
RC8 c8s c8 1k
RC9 c9s c9 1k
RC10 c10s c10 1k
RC11 c11s c11 1k
RC12 c12s c12 1k
RC13 c13s c13 1k
RC14 c14s c14 1k
RC15 c15s c15 1k
Xc vin 0 vout vref vout x vset xr en f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 emeld_core_frozen
.save v(vout) v(x) v(xr) v(vset) v(xc.xfvf.f) v(xc.xfvf.vsetu) v(xc.nb) v(xc.pb) i(vsup)
.control
set num_threads=1
tran 1n 9u 0 2n
* excursions over 1 us after each move, from the level before it
meas tran v0 avg v(vout) from=2.5u to=3u
meas tran vmax1 max v(vout) from=3u to=4u
meas tran vmin1 min v(vout) from=3u to=4u
meas tran v1 avg v(vout) from=5.5u to=6u
meas tran vmax2 max v(vout) from=6u to=7u
meas tran vmin2 min v(vout) from=6u to=7u
let kick_mv = 1000 * (vmax1 - v0)
let dip_mv = 1000 * (v0 - vmin1)
let bkick_mv = 1000 * (vmax2 - v1)
let bdip_mv = 1000 * (v1 - vmin2)
let step_mv = 1000 * (v1 - v0)
echo "kick_mv = $&kick_mv"
echo "dip_mv = $&dip_mv"
echo "borrow_kick_mv = $&bkick_mv"
echo "borrow_dip_mv = $&bdip_mv"
echo "level_step_mv = $&step_mv"
wrdata carry_kick.dat v(vout) v(x) v(xc.xfvf.f) v(xc.xfvf.vsetu) v(vset) v(xr)
.endc
.end
