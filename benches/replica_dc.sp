* replica_dc: the hold band of emeld_replica at codes (0,0), (4,0) and (8,8)
* XR (upper edge) and XRL (lower edge) are read against VIN/2 (CF and CFL sample them as logic
* levels). IA_DC is the band's centre. A bench servo on VSET holds VOUT at
* VREF; NB and PB come from emeld_bias. IA is taken as the load current (IA = load + I2, I2 a few uA). The array current of a code
* is measured on bench PMOS devices of the switch unit's geometry (gate on, drain at VREF):
* alpha = (IA_DC(C,F) - IA_DC(0)) / I_array(C,F). ia_dc10_ma is IA_DC at the code where
* IA_DC + I_array = 10 mA. The band's width is given in fine units (IF = I_array(4,0) / 64); a
* fine step moves IA - IA_DC by (1 + alpha) IF, so the band must be wider than that.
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
XR00 vin x vset xr00 xrl00 en 0 nb pb lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo emeld_replica
XR40 vin x vset xr40 xrl40 en 0 nb pb en en en en lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo emeld_replica
XR88 vin x vset xr88 xrl88 en 0 nb pb en en en en en en en en lo lo lo lo lo lo lo lo en en en en en en en en lo lo lo lo lo lo lo lo emeld_replica
* array current references at the code (bench devices of the unit geometry)
VA40 vref a40 0
XA40 a40 0 vin vin sg13_lv_pmos w=92.8u l=0.18u ng=64 as=0 ad=0 ps=0 pd=0
VA88 vref a88 0
XA88 a88 0 vin vin sg13_lv_pmos w=197.2u l=0.18u ng=136 as=0 ad=0 ps=0 pd=0
.save v(xr00.voutr) v(xr88.voutr) v(x) v(vset) v(vout) v(xr00) v(xr40) v(xr88) v(xrl00) v(xrl40) v(xrl88) i(va40) i(va88)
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
dc IL 0 12m 2u

* EDGES
let d00 = v(xr00) - vhalf
let d40 = v(xr40) - vhalf
let d88 = v(xr88) - vhalf
let l00 = v(xrl00) - vhalf
let l40 = v(xrl40) - vhalf
let l88 = v(xrl88) - vhalf
meas dc hi00 when d00=0 rise=1
meas dc hi40 when d40=0 rise=1
meas dc hi88 when d88=0 rise=1
meas dc lo00 when l00=0 rise=1
meas dc lo40 when l40=0 rise=1
meas dc lo88 when l88=0 rise=1

* CENTRE, ALPHA, WIDTH
let ia00 = (hi00 + lo00)/2
let ia40 = (hi40 + lo40)/2
let ia88 = (hi88 + lo88)/2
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
let ifu = $i40v/64
let ifu_ua = ifu*1e6
let up0_ma = hi00*1000
let dn0_ma = lo00*1000
let band0_if = (hi00 - lo00)/ifu
let band40_if = (hi40 - lo40)/ifu
let band88_if = (hi88 - lo88)/ifu
let step_if = 1 + alpha
echo "if_ua = $&ifu_ua"
echo "up0_ma = $&up0_ma"
echo "dn0_ma = $&dn0_ma"
echo "band0_if = $&band0_if"
echo "band40_if = $&band40_if"
echo "band88_if = $&band88_if"
echo "step_if = $&step_if"
.endc
.end
