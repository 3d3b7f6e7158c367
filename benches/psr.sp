* EMELD psr: the whole circuit at 10 mA with 40 mVpp of 1 MHz ripple on VIN (the rail through its
* 0.1 ohm), 200 pF lane capacitance and a 90 ohm lane load (10 mA at 0.9 V, nothing while the lane
* is unpowered). The ripple starts at 4 us, and psr_db = 20 log10(ripple at VIN / ripple at VOUT) at
* 1 MHz over 6 to 10 us (benches/ldo_measure.py). PRESET = 4: four coarse units carry less than
* the load at every corner (2.2 to 8.8 mA), so the preset errs low from the first clock.
.include spice/emeld_top.spice

Vsup vsup 0 dc {vdd} sin({vdd} 20m 1meg 4u 0 0)
Rsup vsup vin 0.1
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p
Vclk clks 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
Rclk clks clk 100
Ven ens 0 pwl(0 0 100n 0 105n {vdd})
Ren ens en 1k
Cl vout 0 200p
Rl vout 0 90
Vp2 p2 0 {vdd}

* The lane is discharged before wake (a power-gated domain starts at 0 V).
.ic v(vout)=0
Xtop vin 0 vout vref clk en 0 0 p2 0 emeld_top

.save v(vout) v(vin)
* reltol 2e-4 and a 10 ns step limit with trtol 7 (below), as load_step: every corner ran to the
* end; at 1e-4 with 5 ns the typical wake and the slow_cold psr stopped on 'timestep too small'
* after the M2 units came in (doc/design_notes.md)
.option reltol=2e-4
.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the whole circuit when any XSPICE device is in it; the
* controller's bridges integrate nothing, so the analog parts keep the usual 7
set xtrtol=7
tran 10n 10.2u 0 10n
wrdata psr.dat v(vout) v(vin)
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
