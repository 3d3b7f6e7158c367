* leak_unit: off-state leakage of one fine switch unit (switch and driver), measured on the
* fine array (emeld_sw_fine, 16 equal units) and divided by 16.
* Run first with the units on (EN high, every D high, VOUT at VREF), then EN low and VOUT pulled to
* 0 V as in a power-down with the lane discharged; the currents are read once settled.
* Prints ileak_na (one unit's switch current into VOUT), ivin_na (all one unit draws from VIN,
* switch and driver), ileak_na_per_um (ileak_na over the switch width, 1.48 um) and
* ileak_array_na (the 16 units); idrv_na = ivin_na - ileak_na is the driver's share (with D
* high its starved NMOS, off with NB at VSS, leaks from the gate node). The figure that matters is at fast_hot (ff, 1.2 V, 85 C).

VIN vin 0 {vdd}
* EN from a bench pulse through 1 kohm, 2 ns edges: high until 1 us, then low.
VEN en_s 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
REN en_s en 1k
* Every D held high (the code asks for all units), so only EN turns them off.
VD d_s 0 {vdd}
RD d_s d 1k
* Bench bias: 1 uA into a diode-connected unit NMOS (w=1u l=1u) and unit PMOS (w=2u l=1u),
* switched off with EN as emeld_bias does (NB to VSS, PB to VIN through 1 Mohm).
IBN vin nb PWL(0 1u 1u 1u 1.002u 0)
XMBN nb nb 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
RBN nb 0 1meg
IBP pb 0 PWL(0 1u 1u 1u 1.002u 0)
XMBP pb pb vin vin sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
RBP vin pb 1meg
* VOUT at VREF while running, then pulled to 0 V through the bench source (20 ohm).
VOUT vout_s 0 PWL(0 {vref} 1.5u {vref} 1.6u 0)
ROUT vout_s vout 20
* The array: VIN draws through a 0 V sense source.
VSENSE vin vin_a 0
XA vin_a vout en 0 nb pb d d d d d d d d d d d d d d d d emeld_sw_fine

.save v(vout) v(en) v(xa.xu0.g) i(VSENSE) i(VOUT)
.control
set num_threads=1
tran 2n 4u
meas tran ileak avg i(VOUT) from=3.5u to=4u
meas tran ivin avg i(VSENSE) from=3.5u to=4u
meas tran vgate avg v(xa.xu0.g) from=3.5u to=4u
meas tran vout_end avg v(vout) from=3.5u to=4u
* The units must have been on before the disable (gate near VSS).
meas tran vgate_on find v(xa.xu0.g) at=0.99u
let ileak_array_na = ileak*1e9
let ileak_na = ileak_array_na/16
let ivin_na = ivin*1e9/16
let idrv_na = ivin_na - ileak_na
let per_um = ileak_na/1.48
echo "ileak_na = $&ileak_na"
echo "ileak_array_na = $&ileak_array_na"
echo "ivin_na = $&ivin_na"
echo "idrv_na = $&idrv_na"
echo "ileak_na_per_um = $&per_um"
echo "vgate_off_v = $&vgate"
echo "vgate_on_v = $&vgate_on"
echo "vout_off_v = $&vout_end"
.endc
.end
