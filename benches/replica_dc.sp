* replica_dc: IA_DC of emeld_replica at codes (0,0), (4,0) and (8,8)
* XR is read against VIN/2 (CF samples it as a logic level). A bench servo on VSET holds VOUT at
* VREF; NB and PB come from emeld_bias. IA is taken as the load current (IA = load + I2, I2 a few uA). The array current of a code
* is measured on bench PMOS devices of the switch unit's geometry (gate on, drain at VREF):
* alpha = (IA_DC(C,F) - IA_DC(0)) / I_array(C,F). ia_dc10_ma is IA_DC at the code where
* IA_DC + I_array = 10 mA.
.csparam vhalf = {vdd/2}
VVIN vin 0 {vdd}
VEN en 0 {vdd}
VLO lo 0 0
XBIAS vin en 0 ready nb pb emeld_bias
.nodeset v(nb)=0.3 v(pb)=0.65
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
dc IL 0 12m 10u
let d00 = v(xr00) - vhalf
let d40 = v(xr40) - vhalf
let d88 = v(xr88) - vhalf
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
let ia_dc10_ma = (ia00 + alpha*10m)/(1 + alpha)*1000
echo "ia_dc10_ma = $&ia_dc10_ma"
.endc
.end
