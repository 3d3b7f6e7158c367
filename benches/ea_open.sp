* ea_open: emeld_ea open loop, with emeld_bias as its bias and 2 pF on OUT (the M2 and M2r gates).
* The FVF between VSET and VOUT is stood in for, in this block bench only, by its DC level shift:
* VOUT = VSET + VSH (VSH 0.5 V, M2's VSG), an ideal bench element that is no part of the macro.
* Instance A (AC): the loop OUT -> VSH -> INN is closed for DC through 1 GH and opened for AC
* through 1 F, so the DC point is the regulating one and the AC response is the open loop:
*   gain_db (at 1 Hz), ugf_mhz and pm_deg (at the EA's own unity gain), offset_mv (INN - INP at
*   the regulating point: systematic offset, plus the random one in mismatch samples);
*   swing: VSH stepped 0.15 to 0.85 V moves OUT from 0.75 to 0.05 V; the gain at each point
*   gives out_lo_v and out_hi_v, the ends of the range where the gain is at least 40 dB, and
*   gain_at_015_db, gain_at_070_db.
* Instance B (transient): the same loop closed directly; EN rises at 1 us through 1 kohm with
* a 2 ns edge, from the EN-low operating point (the bias starts from zero current):
* iq_ua (the EA's own supply, settled, 4.5 to 5 us), vset_settle_us (EN at 50% to OUT within
* 10 mV of its final value), vset_min_wake_v (lowest OUT after EN), ioff_na (EN low).
VREFS refs 0 {vref}
RREF refs inp 1k

* ---- instance A: AC
VBA vba 0 {vdd}
VEA vea 0 {vdd}
RENA vba ena 1k
XBA vba ena 0 rdya nba pba emeld_bias
XEA vea inp inna outa ena 0 nba pba rdya donea emeld_ea
CLA outa 0 2p
EFA fa 0 outa 0 1
VSH fa2 fa 0.5
LBRK fa2 inna 1G
CBRK inna acin 1
VAC acin 0 DC 0 AC 1

* ---- instance B: transient
VBB vbb 0 {vdd}
VEB veb 0 {vdd}
VENB enbs 0 PWL(0 0 1u 0 1.002u {vdd})
RENB enbs enb 1k
XBB vbb enb 0 rdyb nbb pbb emeld_bias
VREFB refb 0 {vref}
RREFB refb inpb 1k
XEB veb inpb innb outb enb 0 nbb pbb rdyb doneb emeld_ea
CLB outb 0 2p
EFB fb 0 outb 0 1
VSHB innb fb 0.5

.save v(outa) v(inp) v(inna) v(outb) v(enb) i(VEB) v(xeb.pre) v(innb) v(xea.kg) v(xea.sp) v(xea.cs) v(xea.e1) v(xea.e2) v(xea.d1) v(xea.vcn)
.control
set num_threads=1
* ---- AC at the regulating point
op
let offs = (v(inna) - v(inp))*1e3
let vop = v(outa)
echo "offset_mv = $&offs"
echo "out_op_v = $&vop"
let kg = v(xea.kg)
let sp = v(xea.sp)
let cs = v(xea.cs)
let e2 = v(xea.e2)
let d1 = v(xea.d1)
let e1 = v(xea.e1)
let vcn = v(xea.vcn)
echo "nodes: KG $&kg SP $&sp CS $&cs E2 $&e2 D1 $&d1 E1 $&e1 VCN $&vcn"
ac dec 40 1 1g
let h = v(outa)/(v(inp) - v(inna))
let hdb = db(h)
let ph = 180/pi*cph(h)
meas ac gain_db find hdb at=1
meas ac ugf when hdb=0 fall=1
meas ac phu find ph when hdb=0 fall=1
let ugfm = ugf/1e6
let pm = 180 + phu
echo "ugf_mhz = $&ugfm"
echo "pm_deg = $&pm"

* ---- swing: gain at 1 Hz against OUT; OUT ~ 0.9 V - VSH, falling as VSH rises
set hi = 0
set lo = 0
set g015 = 0
set g070 = 0
echo "swing: VSH, OUT (V), gain at 1 Hz (dB)"
foreach vs 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5 0.525 0.55 0.575 0.6 0.625 0.65 0.675 0.7 0.725 0.75 0.775 0.8 0.825 0.85
  alter VSH dc = $vs
  op
  let vo = v(outa)
  set vov = "$&vo"
  ac lin 1 1 1
  let gs = db(v(outa)/(v(inp) - v(inna)))
  echo "swing: $vs $vov $&gs"
  if gs ge 40
    if $hi eq 0
      set hi = "$vov"
    end
    set lo = "$vov"
  end
  if $vs eq 0.75
    set g015 = "$&gs"
  end
  if $vs eq 0.2
    set g070 = "$&gs"
  end
end
echo "out_hi_v = $hi"
echo "out_lo_v = $lo"
echo "gain_at_015_db = $g015"
echo "gain_at_070_db = $g070"
alter VSH dc = 0.5
* ---- transient: wake and idle current (instance B); instance A's loop-break elements are
* made small first (they only stiffen the transient, A is not measured in it)
alter @lbrk[inductance] = 1e-6
alter @cbrk[capacitance] = 1e-9
tran 2n 5u
meas tran iqb avg i(VEB) from=4.5u to=5u
meas tran ioffb avg i(VEB) from=0.8u to=0.99u
meas tran voutf avg v(outb) from=4.8u to=5u
meas tran minout min v(outb) from=1u to=5u
meas tran ten when v(enb)=0.5 rise=1
let verr = abs(v(outb) - voutf)
meas tran tin when verr=0.01 fall=last
let tset = tin - ten
let settle = tset*1e6
let iq = -iqb*1e6
let ioff = -ioffb*1e9
echo "iq_ua = $&iq"
echo "ioff_na = $&ioff"
echo "vset_final_v = $&voutf"
echo "vset_min_wake_v = $&minout"
echo "vset_settle_us = $&settle"
.endc
.end
