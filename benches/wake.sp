* EMELD wake: the whole circuit wakes from EN with 5 mA applied (a 180 ohm lane load, which
* draws 5 mA at 0.9 V and nothing while the lane is unpowered), 200 pF lane capacitance.
* wake_us: from EN crossing VIN/2 to VOUT within 10 mV of its final value (benches/ldo_measure.py).
.include spice/emeld_top.spice

Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p
Vclk clks 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
Rclk clks clk 100
Ven ens 0 pwl(0 0 200n 0 205n {vdd})
Ren ens en 1k
Cl vout 0 200p
Rl vout 0 180

* PRESET = 0: the coarse code starts low and climbs (every preset errs low).
* The lane is discharged before wake (a power-gated domain starts at 0 V).
.ic v(vout)=0
Xtop vin 0 vout vref clk en 0 0 0 0 emeld_top

.save v(vout) v(en)
* reltol 2e-4 and a 10 ns step limit with trtol 7 (below), as load_step: every corner ran to the
* end; at 1e-4 with 5 ns the typical wake and the slow_cold psr stopped on 'timestep too small'
* after the M2 units came in (doc/design_notes.md)
.option reltol=2e-4
.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the whole circuit when any XSPICE device is in it; the
* controller's bridges integrate nothing, so the analog parts keep the usual 7
set xtrtol=7
tran 10n 6u 0 10n
wrdata wake.dat v(vout) v(en)
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
