* ea_clamp: the VREF-referred lower VSET clamp of emeld_ea, with emeld_bias as its bias.
* INN (VOUT) sits at VREF through the soft start and start-done, then steps 20 mV above VREF
* at 5 us, so the pair pulls OUT (VSET) down with its whole tail onto the clamp, and back at 8 us.
* A copy of M2 (source at VREF, drain at 0.2 V, near F) reads the clamp as M2's current:
*   averages from 7 to 7.9 us on the clamp: vset_v, clamp_i2_ua (the target is 6) and trip_mv
*   (LIFT - VREF); vset_pp_mv (the clamp's ripple over the same span), q_us (start-done),
*   iq_ua (the amplifier and bias supply on the clamp, 7 to 7.9 us).
* The step is 20 mV because at 60 mV the VOUT-referred clamp (MK) holds VSET first.
VB vin 0 {vdd}
VEN ens 0 PWL(0 0 0.1u 0 0.102u {vdd})
REN ens en 1k
XB vin en 0 rdy nb pb emeld_bias
VREFS refs 0 {vref}
RREF refs inp 1k
CREF inp 0 1p
VINN inn 0 PWL(0 {vref} 5u {vref} 5.2u {vref+0.02} 8u {vref+0.02} 8.2u {vref})
XEA vin inp inn vset en 0 nb pb rdy done emeld_ea
CL vset 0 2p
VS2 s2 0 {vref}
XM2C d2 vset s2 s2 sg13_lv_pmos w=4u l=0.5u ng=1
VD2 d2 0 0.2
.control
set num_threads=1
tran 5n 9u
meas tran qt when v(xea.q)=0.55 rise=1
meas tran i2 avg i(vd2) from=7u to=7.9u
meas tran lift avg v(xea.lift) from=7u to=7.9u
meas tran ref avg v(inp) from=7u to=7.9u
meas tran vset_v avg v(vset) from=7u to=7.9u
meas tran vset_pp pp v(vset) from=7u to=7.9u
meas tran ib avg i(vb) from=7u to=7.9u
let clamp_i2_ua = i2*1e6
let trip_mv = (lift - ref)*1e3
let q_us = qt*1e6
let iq_ua = -ib*1e6
let vset_pp_mv = vset_pp*1e3
echo "clamp_i2_ua = $&clamp_i2_ua"
echo "trip_mv = $&trip_mv"
echo "q_us = $&q_us"
echo "iq_ua = $&iq_ua"
echo "vset_pp_mv = $&vset_pp_mv"
.endc
.end
