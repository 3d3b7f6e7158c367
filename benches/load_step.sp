* EMELD load_step: the whole circuit (every analog block as transistors, the controller
* cosimulated) regulating 0.9 V at 0, 10 and 1 mA, 200 pF lane load.
* Timeline (architecture, section 6): EN rises at 100 ns with zero load and PRESET = 0;
* 2 to 6 us zero-load window (err0, toggles0, iq); 0 to 10 mA at 6 us with 5 ns edges
* (undershoot); 10 to 11 us (err10, lco10); 10 to 1 mA at 11 us (overshoot); 15 to 16 us
* (err1, lco1). Figures are computed by benches/ldo_measure.py (the bench's post command).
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
Iload vout 0 pwl(0 0 6u 0 6.005u 10m 11u 10m 11.005u 1m)

Xtop vin 0 vout vref clk en 0 0 0 0 emeld_top

.options method=gear reltol=1e-4
.save v(vout) i(vsup) v(vin) v(xtop.fsum) v(xtop.csum)
.control
set num_threads=1
tran 1n 16.2u 0 5n
let iin = -i(vsup)
wrdata load_step.dat v(vout) iin v(xtop.fsum) v(xtop.csum)
rusage totcputime
.endc
.end
