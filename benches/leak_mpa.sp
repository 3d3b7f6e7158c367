* leak_mpa: power-down leakage of the FVF core (MPA and all of emeld_fvf) and of the replica.
* EN low, bias off (NB at VSS, PB at VIN, as emeld_bias gives them with EN low), VOUT held at
* 0 V by a bench source, VSET left to the block (its EN pull-up holds it at VIN).
* Prints ileak_ua: the current emeld_fvf draws from VIN (MPA's off current dominates: 400 um
* at L = 0.13 um), and ileak_rep_ua: the same for emeld_replica. Meant for fast_hot (1.2 V, 85 C).
VVIN vin 0 {vdd}
VVINR vinr 0 {vdd}
VEN en 0 0
VNB nb 0 0
VPB pb 0 {vdd}
VOUT vout 0 0
XF vin vout x vset cn en 0 nb pb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 emeld_fvf
XC1 vout cn emeld_c1
XR vinr x vset xr xrl en 0 nb pb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 emeld_replica
.control
set num_threads=1
op
let ileak_ua = -i(vvin)*1e6
let ileak_rep_ua = -i(vvinr)*1e6
let x_v = v(x)
let vset_v = v(vset)
echo "ileak_ua = $&ileak_ua"
echo "ileak_rep_ua = $&ileak_rep_ua"
echo "x_v = $&x_v"
echo "vset_v = $&vset_v"
.endc
.end
