* EMELD load_step: the whole circuit (every analog block as transistors, the controller
* cosimulated) regulating 0.9 V at 0, 10 and 1 mA, 200 pF lane load.
* Timeline: EN rises at 100 ns with zero load and PRESET = 0; 2 to 6 us zero-load window (err0,
* toggles0, iq); 0 to 10 mA at 6 us with 5 ns edges (undershoot); 10 to 14 us, 20 clocks from
* 4 us after the step (err10, lco10, toggles10); 10 to 1 mA at 14 us (overshoot, recovery);
* 18 to 22 us (err1, lco1, toggles1). Figures are computed by benches/ldo_measure.py.
.include spice/emeld_top.spice

* Supply: the corner's VIN through the rail's resistance (0.1 ohm; --at rsup=0.2).
.param rsup=0.1
Vsup vsup 0 {vdd}
Rsup vsup vin {rsup}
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
Iload vout 0 pwl(0 0 6u 0 6.005u 10m 14u 10m 14.005u 1m)

* The lane is discharged before wake (a power-gated domain starts at 0 V).
.ic v(vout)=0
Xtop vin 0 vout vref clk en 0 0 0 0 emeld_top

.save v(vout) i(vsup) v(xtop.x) v(xtop.vset) v(xtop.xr) v(xtop.cf) v(xtop.ch) v(xtop.cl)
.save v(xtop.f0) v(xtop.f1) v(xtop.f2) v(xtop.f3) v(xtop.f4) v(xtop.f5) v(xtop.f6) v(xtop.f7) v(xtop.f8) v(xtop.f9) v(xtop.f10) v(xtop.f11) v(xtop.f12) v(xtop.f13) v(xtop.f14) v(xtop.f15)
.save v(xtop.c0) v(xtop.c1) v(xtop.c2) v(xtop.c3) v(xtop.c4) v(xtop.c5) v(xtop.c6) v(xtop.c7) v(xtop.c8) v(xtop.c9) v(xtop.c10) v(xtop.c11) v(xtop.c12) v(xtop.c13) v(xtop.c14) v(xtop.c15)
* reltol 2e-4 with trtol 7 (below) and a 10 ns step limit. At 1e-4 the fast_hot run stopped on
* 'timestep too small', and at 1e-3 a rejected step fell behind the controller's Icarus time
* (doc/design_notes.md).
.option reltol=2e-4
* step limit; design runs may set a finer one (--at tmax=1e-9)
.param tmax=10n
.csparam tmax={tmax}
* end; an undershoot-only run stops 2 us after the 10 mA step (--at tstop=8e-6)
.param tstop=22.2u
.csparam tstop={tstop}
* zstart=1: start from every node at 0 V, the rail switched on at 0 with EN low, where the DC
* operating point fails (tt, 1.2 V, -20 C)
.param zstart=0
.csparam zstart={zstart}
.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the whole circuit when any XSPICE device is in it; the
* controller's bridges integrate nothing, so the analog parts keep the usual 7
set xtrtol=7
if zstart
  tran 10n $&tstop 0 $&tmax uic
else
  tran 10n $&tstop 0 $&tmax
end
let iin = -i(vsup)
* Units on, as summed drive voltages (thermometer codes: sum / VIN = units on).
let fsum = v(xtop.f0)+v(xtop.f1)+v(xtop.f2)+v(xtop.f3)+v(xtop.f4)+v(xtop.f5)+v(xtop.f6)+v(xtop.f7)+v(xtop.f8)+v(xtop.f9)+v(xtop.f10)+v(xtop.f11)+v(xtop.f12)+v(xtop.f13)+v(xtop.f14)+v(xtop.f15)
let csum = v(xtop.c0)+v(xtop.c1)+v(xtop.c2)+v(xtop.c3)+v(xtop.c4)+v(xtop.c5)+v(xtop.c6)+v(xtop.c7)+v(xtop.c8)+v(xtop.c9)+v(xtop.c10)+v(xtop.c11)+v(xtop.c12)+v(xtop.c13)+v(xtop.c14)+v(xtop.c15)
wrdata load_step.dat v(vout) iin fsum csum
wrdata load_step_nodes.dat v(xtop.x) v(xtop.vset) v(xtop.xr) v(xtop.cf) v(xtop.ch) v(xtop.cl)
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
