* cpu_slice: 2 us of the whole circuit at 1 mA for timing the transient (timepoints a clock edge, ms a timepoint)
.include spice/emeld_top.spice

Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p
Vclk clks 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
Rclk clks clk 100
Ven ens 0 pwl(0 0 10n 0 15n {vdd})
Ren ens en 1k
Cl vout 0 200p
Iload vout 0 1m

.ic v(vout)={vref}
Xtop vin 0 vout vref clk en 0 0 0 0 emeld_top

.save v(vout) v(clk)
.control
set num_threads=1
tran 10n 3u 0 20n
wrdata cpu_slice.dat v(vout) v(clk)
rusage totiter trancuriters traniter tranpoints tranaccepts tranrejects
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
