* EMELD robust_ramp: a 0 to 5 mA step, a slow 5 to 10 mA ramp, then 10 to 1 mA
.include spice/emeld_top.spice

* SOURCES (as load_step)
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p
Vclk clks 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
Rclk clks clk 100
Ven ens 0 pwl(0 0 100n 0 105n {vdd})
Ren ens en 1k
Cl vout 0 200p

* LOAD: 0 to 5 mA at 3 us (5 ns), 5 to 10 mA from 4 to 6 us, 10 to 1 mA at 7 us (5 ns)
Iload vout 0 pwl(0 0 3u 0 3.005u 5m 4u 5m 6u 10m 7u 10m 7.005u 1m)

.ic v(vout)=0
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
tran 10n 9u 0 10n
wrdata robust.dat v(vout) v(xtop.x) v(xtop.vset)
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
