* fvf_fast: FVF core and fast path on load edges, code frozen at (0,0)
.include benches/frozen_code.inc
.include benches/first_guess.inc
.param tstep = 0.5u
.param tstep2 = 2u

* BLOCKS UNDER TEST
.subckt fast_core VIN VSS VOUT VREF X VSET XR EN F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
XBIAS VIN EN VSS READY NB PB emeld_bias
XEA VIN VREF VOUT VSET EN VSS NB PB READY DONE emeld_ea
XFVF VIN VOUT X VSET CN EN VSS NB PB C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 emeld_fvf
XC1 VOUT CN emeld_c1
XREP VIN X VSET XR XRL EN VSS NB PB C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 emeld_replica
.ends fast_core

* BENCH
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Ven en 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p
Cl vout 0 200p
Il vout 0 pwl(0 0 {tstep} 0 {tstep+5n} 10m {tstep2} 10m {tstep2+5n} 1m)
Xc vin 0 vout vref x vset xr en f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 fast_core

.save v(vout) v(x) v(vset) v(xc.cn) v(xc.xfvf.a) v(xc.xfvf.pg) v(xc.xfvf.f) v(xc.xfvf.ag) v(xc.xfvf.y) i(vsup) @n.xc.xfvf.xmfs.nsg13_lv_nmos[ids]
.control
set num_threads=1
tran 50p 2.5u 0 0.2n

* LEVELS BEFORE EACH EDGE
meas tran vout0 avg v(vout) from=0.4u to=0.5u
meas tran x0 avg v(x) from=0.4u to=0.5u
meas tran iq avg i(vsup) from=0.4u to=0.5u
meas tran vout1 avg v(vout) from=1.9u to=2u
meas tran voutmin min v(vout) from=0.5u to=2u
meas tran voutmax max v(vout) from=2u to=2.5u
let undershoot_mv = (vout0 - voutmin)*1000
let overshoot_mv = (voutmax - vout1)*1000
let iq_ua = -iq*1e6

* OUTPUT SINK: IDLE AT 0 AND 10 MA, PEAK
meas tran isk0 avg @n.xc.xfvf.xmfs.nsg13_lv_nmos[ids] from=0.4u to=0.5u
meas tran isk10 avg @n.xc.xfvf.xmfs.nsg13_lv_nmos[ids] from=1.9u to=2u
meas tran iskmax max @n.xc.xfvf.xmfs.nsg13_lv_nmos[ids] from=0.5u to=2.5u
let sink_idle0_ua = isk0*1e6
let sink_idle10_ua = isk10*1e6
let sink_peak_ma = iskmax*1e3

* RINGING, 50 TO 200 NS AFTER EACH EDGE
meas tran r1max max v(vout) from=0.55u to=0.7u
meas tran r1min min v(vout) from=0.55u to=0.7u
meas tran r2max max v(vout) from=2.05u to=2.2u
meas tran r2min min v(vout) from=2.05u to=2.2u
let ring1 = (r1max - r1min)*1000
let ring2 = (r2max - r2min)*1000
let ring_mvpp = ring1
if ring2 gt ring1
  let ring_mvpp = ring2
end

* X FALL: FROM THE EDGE TO X 0.3 V LOWER
let xth = x0 - 0.3
meas tran tx when v(x)=xth fall=1 from=0.5u
meas tran vx find v(vout) when v(x)=xth fall=1 from=0.5u
let x_fall_ns = (tx - 0.5u)*1e9
let droop_at_x_fall_mv = (vout0 - vx)*1000

echo "vout0_v = $&vout0"
echo "iq_ua = $&iq_ua"
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "ring1_mvpp = $&ring1"
echo "ring2_mvpp = $&ring2"
echo "ring_mvpp = $&ring_mvpp"
echo "x_fall_ns = $&x_fall_ns"
echo "sink_idle0_ua = $&sink_idle0_ua"
echo "sink_idle10_ua = $&sink_idle10_ua"
echo "sink_peak_ma = $&sink_peak_ma"
echo "droop_at_x_fall_mv = $&droop_at_x_fall_mv"
wrdata fvf_fast.dat v(vout) v(x) v(xc.xfvf.a) v(xc.xfvf.pg) v(xc.xfvf.f) v(xc.cn) v(vset) v(xc.xfvf.ag) v(xc.xfvf.y) @n.xc.xfvf.xmfs.nsg13_lv_nmos[ids]
.endc
.end
