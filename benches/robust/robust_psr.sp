* EMELD robust_psr: psr's circuit with 40 mVpp of ripple at 0.3, 3 and 10 MHz in turn
.include spice/emeld_top.spice

* RIPPLE: whole periods from 3.5 us, 0.3 MHz for one period, 3 MHz for three, 10 MHz for ten,
* so each burst starts and ends at a zero crossing
Vdc vdc 0 {vdd}
Brip vsup vdc v = 20m*(time >= 3.5u && time < 6.8333u ? sin(2*pi*0.3meg*(time-3.5u)) : 0)
+ + 20m*(time >= 6.8333u && time < 7.8333u ? sin(2*pi*3meg*(time-6.8333u)) : 0)
+ + 20m*(time >= 7.8333u && time < 8.8333u ? sin(2*pi*10meg*(time-7.8333u)) : 0)
Rsup vsup vin 0.1

* SOURCES (as psr: 90 ohm lane load, PRESET = 4)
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

.ic v(vout)=0
Xtop vin 0 vout vref clk en 0 0 p2 0 emeld_top

.save v(vout) v(vin) v(xtop.x)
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
tran 10n 8.9u 0 10n
wrdata robust.dat v(vout) v(vin) v(xtop.x)
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
