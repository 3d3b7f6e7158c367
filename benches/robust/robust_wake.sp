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
* KLU and 0.1 nS from every node to ground: a PSP103 device's induced-gate-noise node (NOI) has
* no DC path but 1/mig, which swings from 0 to 1e40 S with bias. Sparse 1.3 then solves on a stale
* tiny pivot and a Newton step goes to kilovolts (PSP returns NaN, 'timestep too small'); KLU
* alone stops where the row is exactly singular (doc/design_notes.md)
.option klu rshunt=1e10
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
