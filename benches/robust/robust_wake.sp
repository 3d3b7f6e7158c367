* EMELD robust_wake: EN rises on a lane that still holds 0.9 V (a short sleep), no load
.include spice/emeld_top.spice

* SOURCES (as load_step; EN at 200 ns)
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

* the lane kept its charge through the sleep
.ic v(vout)=0.9
Xtop vin 0 vout vref clk en 0 0 0 0 emeld_top

.save v(vout) v(xtop.x) v(xtop.vset)
* rshunt: a PSP103 device's induced-gate-noise node (NOI) has no DC conductance once the device
* is far off, so the matrix is singular there; 0.1 nS from every node to ground gives it one
* (doc/design_notes.md)
.option rshunt=1e10
.param rtol=2e-4
.csparam rtol={rtol}
.control
set num_threads=1
set xtrtol=7
option reltol=$&rtol
print rtol
tran 10n 5u 0 10n
wrdata robust.dat v(vout) v(xtop.x) v(xtop.vset)
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
