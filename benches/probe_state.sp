* probe_state: wake of the frozen core at code (0,0) into its settled state, load {iload}
* Writes the node voltages at 8 us as .ic lines (state.ns). As .nodeset lines in
* benches/probe_nodes.inc they let loop_probe and ea_probe converge on the settled state directly.
.include benches/emeld_core_frozen.inc
.include benches/frozen_code.inc
.include benches/first_guess.inc
.param iload = 0
Vsup vin 0 {vdd}
Ven ens 0 pwl(0 0 100n 0 105n {vdd})
Ren ens en 1k
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cl vout 0 200p
Il vout 0 {iload}
.ic v(vout)=0
Xc vin 0 vout vref vout x vset xr en f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 emeld_core_frozen
.control
set num_threads=1
tran 5n 8u 0 10n
wrnodev state.ns
meas tran vout_end avg v(vout) from=7.5u to=8u
.endc
.end
