* fvf_fast: the fast path of the FVF core (emeld_fvf + emeld_c1) on a 0 to 10 mA load step.
* Code (0,0): no array current, MPA alone carries the step. 200 pF at VOUT; the load current
* steps 0 -> 10 mA with a 5 ns edge at t = 100 ns.
* Bench elements (outside the macro): VIN, 1 uA into diode-connected unit bias devices (NB, PB),
* the load, and VSET: it stands in for the error amplifier's output: a bench source (a servo of
* gain 30 on VREF - VOUT that only sets the DC point) through 1 Mohm onto 10 pF, so during the
* 300 ns run VSET holds its DC value as the EA's compensated output would (loop 2 is far slower).
* Prints: undershoot_mv (VOUT before the step minus its minimum), x_fall_v (X before the step
* minus its minimum), droop_at_x_fall_mv (VOUT droop at the moment X has fallen 0.3 V) and
* x_fall_ns (from the start of the load edge to that moment). A run in which X never falls
* 0.3 V prints no droop_at_x_fall_mv and fails.
.param tstep = 100n
VVIN vin 0 {vdd}
VEN en 0 {vdd}
IBN vin nb 1u
XBN nb nb 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
IBP pb 0 1u
XBP pb pb vin vin sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VREF vref 0 {vref}
BSRV vs 0 v = max(0, min({vdd}, 0.45 + 30*(v(vref)-v(vout))))
RSET vs vset 1meg
CSET vset 0 10p
XF vin vout x vset cn en 0 nb pb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 emeld_fvf
XC1 vout cn emeld_c1
CL vout 0 200p
IL vout 0 pwl(0 0 {tstep} 0 {tstep+5n} 10m)
.save v(vout) v(x) v(cn) v(xf.a) v(xf.b) v(xf.g) v(xf.gs) v(vset)
.control
set num_threads=1
tran 20p 400n
meas tran vout0 avg v(vout) from=80n to=100n
meas tran x0 avg v(x) from=80n to=100n
meas tran voutmin min v(vout) from=100n to=400n
meas tran xmin min v(x) from=100n to=400n
let undershoot_mv = (vout0 - voutmin)*1000
let x_fall_v = x0 - xmin
let xth = x0 - 0.3
meas tran tx when v(x)=xth fall=1 from=100n
meas tran vx find v(vout) when v(x)=xth fall=1 from=100n
let droop_at_x_fall_mv = (vout0 - vx)*1000
let x_fall_ns = (tx - 100n)*1e9
meas tran vout_end avg v(vout) from=380n to=400n
let settle_mv = (vout0 - vout_end)*1000
echo "undershoot_mv = $&undershoot_mv"
echo "x_fall_v = $&x_fall_v"
echo "droop_at_x_fall_mv = $&droop_at_x_fall_mv"
echo "x_fall_ns = $&x_fall_ns"
echo "droop_end_mv = $&settle_mv"
.endc
.end
