* psr_frozen: supply rejection of the frozen-code core at its 10 mA settled code
* The whole analog core (error amplifier closing loop 2) at the code benches/settle_code.inc finds
* for 10 mA, 200 pF lane. 40 mVpp of 1 MHz ripple on VIN through 0.1 ohm from 1 us; psr_db =
* 20 log10 of the ratio of the 1 MHz components of VIN and VOUT over 3 to 6 us (ldo_measure.py).
.include benches/emeld_core_frozen.inc
.include benches/frozen_code.inc
.include benches/first_guess.inc
.param iload = 0.01
.param ripple = 0
Vsup vsup 0 dc {vdd} sin({vdd} {ripple} 1meg 1u 0 0)
Rsup vsup vin 0.1
Ven en 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p
Cl vout 0 200p
Il vout 0 {iload}
Xc vin 0 vout vref vout x vset xr en f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 emeld_core_frozen
.save v(vin) v(vout) v(x) v(xr) v(vset) v(xc.nb)
.control
set num_threads=1
.include benches/settle_code.inc
echo "settled_code_units = $ncode"
alterparam ripple = 20m
reset
tran 2n 6u 0 2n

meas tran vout_avg avg v(vout) from=3u to=6u
echo "vout_avg = $&vout_avg"
wrdata psr_frozen.dat v(vout) v(vin)
.endc
.end
