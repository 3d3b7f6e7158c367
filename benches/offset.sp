* offset: VOUT - VREF of the frozen-code core at 1 mA, code (0,0), one run a mismatch sample
* The replica's offset moves IA_DC, not VOUT, so it is printed apart: ia_dc_ua is the MPA current at
* which XR crosses CF's threshold (VIN/2), from a load sweep at code (0,0).
.param iload = 1m
.include benches/emeld_core_frozen.inc
.include benches/frozen_code.inc
.include benches/core_op.inc
Vsup vin 0 {vdd}
Ven en 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cl vout 0 200p
Il vout 0 {iload}
Xc vin 0 vout vref vout x vset xr en f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 emeld_core_frozen
.save v(vout) v(vref) v(xr) v(xc.nb)
.control
set num_threads=1
* one load sweep: its first point is the run's only fresh operating point
dc il 0.5m 4m 0.25m
meas dc vout_1ma find v(vout) at=1m
meas dc vref_1ma find v(vref) at=1m
let off = (vout_1ma - vref_1ma) * 1000
echo "offset_mv = $&off"
let d = v(xr) - vhalf
meas dc ia_dc when d=0 rise=1
let ia_dc_ua = ia_dc * 1e6
echo "ia_dc_ua = $&ia_dc_ua"
.endc
.end
