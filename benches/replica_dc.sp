* replica_dc: XR of emeld_replica against the MPA current IA at codes (0,0), (4,0) and (8,8).
* One emeld_fvf (with emeld_c1 and 200 pF) carries a DC load swept 0 to 8 mA; VSET comes from a
* bench servo (gain 30 on VREF - VOUT, standing in for the error amplifier) so that VOUT stays at
* VREF. Three emeld_replica instances share its X and VSET, one at each code. IA is taken as the
* load current (IA = load + I2, and I2 is 4 uA: under 2 % of IA_DC(0)).
* The array current of a code is measured on bench PMOS devices of the switch unit's geometry
* (w = 1.45 um per unit, l = 0.18 um, gate on, drain held at VREF): 64 units for (4,0), 136 for (8,8).
* Prints: ia_dc0_ma (IA at which XR crosses VSET, code (0,0)), ia_dc40_ma, ia_dc88_ma,
* iarr40_ma, iarr88_ma, alpha (from (8,8)) and alpha40 (from (4,0)): alpha = (IA_DC(C,F) - IA_DC(0)) / I_array(C,F).
VVIN vin 0 {vdd}
VEN en 0 {vdd}
VLO lo 0 0
IBN vin nb 1u
XBN nb nb 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
IBP pb 0 1u
XBP pb pb vin vin sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VREF vref 0 {vref}
BSRV vs 0 v = max(0, min({vdd}, 0.45 + 30*(v(vref)-v(vout))))
RSET vs vset 1k
XF vin vout x vset cn en 0 nb pb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 emeld_fvf
XC1 vout cn emeld_c1
CL vout 0 200p
IL vout 0 0
XR00 vin x vset xr00 en 0 nb pb lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo emeld_replica
XR40 vin x vset xr40 en 0 nb pb en en en en lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo emeld_replica
XR88 vin x vset xr88 en 0 nb pb en en en en en en en en lo lo lo lo lo lo lo lo en en en en en en en en lo lo lo lo lo lo lo lo emeld_replica
* array current references at the code (bench devices of the unit geometry)
VA40 vref a40 0
XA40 a40 0 vin vin sg13_lv_pmos w=92.8u l=0.18u ng=64 as=0 ad=0 ps=0 pd=0
VA88 vref a88 0
XA88 a88 0 vin vin sg13_lv_pmos w=197.2u l=0.18u ng=136 as=0 ad=0 ps=0 pd=0
.save v(xr00.voutr) v(xr88.voutr) v(x) v(vset) v(vout) v(xr00) v(xr40) v(xr88) i(va40) i(va88)
.control
set num_threads=1
op
let iarr40 = -i(va40)
let iarr88 = -i(va88)
let iarr40_ma = iarr40*1000
let iarr88_ma = iarr88*1000
echo "iarr40_ma = $&iarr40_ma"
echo "iarr88_ma = $&iarr88_ma"
set i40v = $&iarr40
set i88v = $&iarr88
dc IL 0 8m 10u
let d00 = v(xr00) - v(vset)
let d40 = v(xr40) - v(vset)
let d88 = v(xr88) - v(vset)
meas dc ia00 when d00=0 rise=1
meas dc ia40 when d40=0 rise=1
meas dc ia88 when d88=0 rise=1
let ia_dc0_ma = ia00*1000
let ia_dc40_ma = ia40*1000
let ia_dc88_ma = ia88*1000
let alpha = (ia88 - ia00) / $i88v
let alpha40 = (ia40 - ia00) / $i40v
echo "ia_dc0_ma = $&ia_dc0_ma"
echo "ia_dc40_ma = $&ia_dc40_ma"
echo "ia_dc88_ma = $&ia_dc88_ma"
echo "alpha = $&alpha"
echo "alpha40 = $&alpha40"
.endc
.end
