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

* STACK NODES OF THE COMPARATORS
.save v(vout) v(clk) v(vin) v(xtop.cf) v(xtop.ch) v(xtop.cl)
.save v(xtop.xcf.pk) v(xtop.xcf.nj) v(xtop.xcf.nk) v(xtop.xcf.pj) v(xtop.xcf.nv) v(xtop.xcf.sn) v(xtop.xcf.sp)
.save v(xtop.xch.nq1) v(xtop.xch.nqb1) v(xtop.xch.ns1) v(xtop.xch.nr1) v(xtop.xch.ts) v(xtop.xch.te) v(xtop.xch.dp) v(xtop.xch.dn)
.save v(xtop.xcl.nq1) v(xtop.xcl.nqb1) v(xtop.xcl.ns1) v(xtop.xcl.nr1) v(xtop.xcl.ts) v(xtop.xcl.te) v(xtop.xcl.dp) v(xtop.xcl.dn)
* the load_step deck's tolerances and step limit
.option reltol=2e-4
.control
set num_threads=1
set xtrtol=7
tran 10n 2u 0 10n
wrdata cpu_slice.dat v(vout) v(clk) v(vin) v(xtop.cf) v(xtop.ch) v(xtop.cl)
wrdata cpu_slice_stack.dat v(xtop.xcf.pk) v(xtop.xcf.nj) v(xtop.xcf.nk) v(xtop.xcf.pj) v(xtop.xcf.nv) v(xtop.xcf.sn) v(xtop.xcf.sp) v(xtop.xch.nq1) v(xtop.xch.nqb1) v(xtop.xch.ns1) v(xtop.xch.nr1) v(xtop.xch.ts) v(xtop.xch.te) v(xtop.xcl.nq1) v(xtop.xcl.nqb1) v(xtop.xcl.ns1) v(xtop.xcl.nr1) v(xtop.xcl.ts) v(xtop.xcl.te)
rusage totiter traniter tranpoints tranaccepts tranrejects
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
