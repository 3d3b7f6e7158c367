* EMELD load_step_mid: load_step's circuit and timeline at mid loads, 0 to 3 mA at 6.05 us and 3
* to 6 mA at 11.05 us (5 ns edges, 50 ns after load_step's: at 6.0 and 6.02 us typical stopped on
* 'timestep too small'). Settled windows 10 to 11 us (3 mA) and 15 to 16 us (6 mA): VOUT's
* error and peak-to-peak, and the code's span in units (0: no toggle).
.include spice/emeld_top.spice

* Supply: the corner's VIN through 0.1 ohm of rail resistance.
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
* VREF from the bench through 1 kohm, filtered by 1 pF at the pin.
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p
* 5 MHz clock, 1 ns edges, through 100 ohm.
Vclk clks 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
Rclk clks clk 100
* Enable at 100 ns, 5 ns edge, through 1 kohm.
Ven ens 0 pwl(0 0 100n 0 105n {vdd})
Ren ens en 1k
* Lane: 200 pF of domain capacitance and the load current, 5 ns edges.
Cl vout 0 200p
Iload vout 0 pwl(0 0 6.05u 0 6.055u 3m 11.05u 3m 11.055u 6m)

* The lane is discharged before wake (a power-gated domain starts at 0 V).
.ic v(vout)=0
Xtop vin 0 vout vref clk en 0 0 0 0 emeld_top

.save v(vout) v(vref) v(vin) i(vsup) v(xtop.x) v(xtop.vset) v(xtop.xr) v(xtop.xrl) v(xtop.cf) v(xtop.cfl) v(xtop.ch) v(xtop.cl)
.save v(xtop.f0) v(xtop.f1) v(xtop.f2) v(xtop.f3) v(xtop.f4) v(xtop.f5) v(xtop.f6) v(xtop.f7) v(xtop.f8) v(xtop.f9) v(xtop.f10) v(xtop.f11) v(xtop.f12) v(xtop.f13) v(xtop.f14) v(xtop.f15)
.save v(xtop.c0) v(xtop.c1) v(xtop.c2) v(xtop.c3) v(xtop.c4) v(xtop.c5) v(xtop.c6) v(xtop.c7) v(xtop.c8) v(xtop.c9) v(xtop.c10) v(xtop.c11) v(xtop.c12) v(xtop.c13) v(xtop.c14) v(xtop.c15)
* reltol 2e-4 with trtol 7 (below) and a 10 ns step limit. At 1e-4 the fast_hot run stopped on
* 'timestep too small', and at 1e-3 a rejected step fell behind the controller's Icarus time
* (doc/design_notes.md).
.option reltol=2e-4
.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the whole circuit when any XSPICE device is in it; the
* controller's bridges integrate nothing, so the analog parts keep the usual 7
set xtrtol=7
tran 10n 16.2u 0 10n
let iin = -i(vsup)
* Units on, as summed drive voltages (thermometer codes: sum / VIN = units on).
let fsum = v(xtop.f0)+v(xtop.f1)+v(xtop.f2)+v(xtop.f3)+v(xtop.f4)+v(xtop.f5)+v(xtop.f6)+v(xtop.f7)+v(xtop.f8)+v(xtop.f9)+v(xtop.f10)+v(xtop.f11)+v(xtop.f12)+v(xtop.f13)+v(xtop.f14)+v(xtop.f15)
let csum = v(xtop.c0)+v(xtop.c1)+v(xtop.c2)+v(xtop.c3)+v(xtop.c4)+v(xtop.c5)+v(xtop.c6)+v(xtop.c7)+v(xtop.c8)+v(xtop.c9)+v(xtop.c10)+v(xtop.c11)+v(xtop.c12)+v(xtop.c13)+v(xtop.c14)+v(xtop.c15)
wrdata load_step_mid.dat v(vout) iin fsum csum
wrdata load_step_mid_nodes.dat v(xtop.x) v(xtop.vset) v(xtop.xr) v(xtop.xrl) v(xtop.cf) v(xtop.cfl) v(xtop.ch) v(xtop.cl)

* SETTLED WINDOWS
let vinv = v(vin)
let code = (fsum + 16*csum)/vinv
meas tran vref_v find v(vref) at=2u
meas tran v3avg avg v(vout) from=10u to=11u
meas tran v3max max v(vout) from=10u to=11u
meas tran v3min min v(vout) from=10u to=11u
meas tran k3max max code from=10u to=11u
meas tran k3min min code from=10u to=11u
meas tran v6avg avg v(vout) from=15u to=16u
meas tran v6max max v(vout) from=15u to=16u
meas tran v6min min v(vout) from=15u to=16u
meas tran k6max max code from=15u to=16u
meas tran k6min min code from=15u to=16u
meas tran k3end find code at=11u
meas tran k6end find code at=16u
let err3_mv = (v3avg - vref_v)*1000
let vpp3_mv = (v3max - v3min)*1000
let span3 = k3max - k3min
let err6_mv = (v6avg - vref_v)*1000
let vpp6_mv = (v6max - v6min)*1000
let span6 = k6max - k6min
echo "err3_mv = $&err3_mv"
echo "vpp3_mv = $&vpp3_mv"
echo "code3 = $&k3end"
echo "code3_span = $&span3"
echo "err6_mv = $&err6_mv"
echo "vpp6_mv = $&vpp6_mv"
echo "code6 = $&k6end"
echo "code6_span = $&span6"

shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
