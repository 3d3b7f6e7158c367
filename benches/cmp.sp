* cmp: emeld_cmp (CF) and emeld_cmp_win (CH, CL) at 5 MHz.
* CLK: 0 to vdd, 5 MHz, 1 ns edges, through 1 kohm; it falls at 100 ns + k 200 ns, where the
* comparators decide. EN rises at 0.5 us through 1 kohm (OUTP low, OUTN high before: en_ok).
* Inputs come through 10 kohm with 1 pF (VSET's and VOUT's own impedances are lower), so the
* latch's kickback is seen as it would be.
* A (emeld_cmp, INN = 0.4 V, VSET-like): INP ramps from INN - 15 mV to INN + 15 mV over 6 us
*   (1 mV a clock) and back: cmp_offset_mv = mean of the up and down trip points (INP - INN
*   when OUTP changes); icmp_ua = its average supply current over the ramps.
* B (emeld_cmp_win, INN = vref): INP ramps from INN - 5 mV to INN + 35 mV over 8 us and back
*   (1 mV a clock): w_mv = mean of the up and down trip points; iwin_ua its supply current.
* C, D (emeld_cmp at INN = 0.3 V and at 0.9 V): INP = INN -/+ 1 mV, the sign changed at each
*   rising CLK edge, so OUTP toggles at every falling edge: t_decide_ns = worst delay from CLK
*   falling through vdd/2 to OUTP or OUTN crossing vdd/2, over 8 decisions each.
VREFV vddref 0 {vdd}
VCK cks 0 PULSE(0 {vdd} 0 1n 1n 99n 200n)
RCK cks clk 1k
VEN ens 0 PWL(0 0 0.5u 0 0.502u {vdd})
REN ens en 1k

* ---- A: emeld_cmp, offset and current
VA via 0 {vdd}
VINNA innas 0 0.4
RINNA innas inna 10k
CINNA inna 0 1p
VINPA inpas 0 PWL(0 0.385 1u 0.385 7u 0.415 13u 0.385)
RINPA inpas inpa 10k
CINPA inpa 0 1p
XA via inpa inna clk en outpa outna 0 emeld_cmp
CLA1 outpa 0 10f
CLA2 outna 0 10f

* ---- B: emeld_cmp_win, window
VB vib 0 {vdd}
VINNB innbs 0 {vref}
RINNB innbs innb 10k
CINNB innb 0 1p
VINPB inpbs 0 PWL(0 {vref-0.005} 1u {vref-0.005} 9u {vref+0.035} 17u {vref-0.005})
RINPB inpbs inpb 10k
CINPB inpb 0 1p
XB vib inpb innb clk en outpb outnb 0 emeld_cmp_win
CLB1 outpb 0 10f
CLB2 outnb 0 10f

* ---- C, D: emeld_cmp decision time at 1 mV, common mode 0.3 V and 0.9 V
VC vic 0 {vdd}
VINNC inncs 0 0.3
RINNC inncs innc 10k
CINNC innc 0 1p
VINPC inpcs 0 PULSE(0.299 0.301 1u 1n 1n 199n 400n)
RINPC inpcs inpc 10k
CINPC inpc 0 1p
XC vic inpc innc clk en outpc outnc 0 emeld_cmp
CLC1 outpc 0 10f
CLC2 outnc 0 10f
VD vid 0 {vdd}
VINNDS innds 0 0.9
RINND innds innd 10k
CINND innd 0 1p
VINPD inpds 0 PULSE(0.899 0.901 1u 1n 1n 199n 400n)
RINPD inpds inpd 10k
CINPD inpd 0 1p
XD vid inpd innd clk en outpd outnd 0 emeld_cmp
CLD1 outpd 0 10f
CLD2 outnd 0 10f

.save v(vddref) v(clk) v(en) v(inpa) v(inna) v(outpa) v(outna) v(inpb) v(innb) v(outpb) v(outnb) v(outpc) v(outnc) v(outpd) v(outnd) i(VA) i(VB)
.control
set num_threads=1
tran 1n 17u
let vdd = v(vddref)[0]
let hv = vdd/2
let da = v(inpa) - v(inna)
let db = v(inpb) - v(innb)
* ---- EN low: OUTP low and OUTN high
meas tran pa0 find v(outpa) at=0.45u
meas tran na0 find v(outna) at=0.45u
meas tran pb0 find v(outpb) at=0.45u
meas tran nb0 find v(outnb) at=0.45u
let enok = (pa0 lt 0.1*vdd) * (pb0 lt 0.1*vdd) * (na0 gt 0.9*vdd) * (nb0 gt 0.9*vdd)
echo "en_ok = $&enok"
* ---- A: trip points (ramp up 1 to 7 us, down 7 to 13 us)
meas tran tau when v(outpa)=$&hv rise=1 from=1u to=7u
meas tran tad when v(outpa)=$&hv fall=1 from=7u to=13u
meas tran dau find da at=tau
meas tran dad find da at=tad
let offs = (dau + dad)/2*1e3
let hys = (dau - dad)*1e3
echo "cmp_offset_mv = $&offs"
echo "cmp_hyst_mv = $&hys"
meas tran iaa avg i(VA) from=1u to=13u
let icmp = -iaa*1e6
echo "icmp_ua = $&icmp"
* ---- B: window
meas tran tbu when v(outpb)=$&hv rise=1 from=1u to=9u
meas tran tbd when v(outpb)=$&hv fall=1 from=9u to=17u
meas tran dbu find db at=tbu
meas tran dbd find db at=tbd
let w = (dbu + dbd)/2*1e3
let whys = (dbu - dbd)*1e3
echo "w_mv = $&w"
echo "w_hyst_mv = $&whys"
meas tran ibb avg i(VB) from=1u to=17u
let iwin = -ibb*1e6
echo "iwin_ua = $&iwin"
* ---- C, D: decision time; CLK falls at 100 ns + k 200 ns; decisions from 1.1 us on
let tworst = 0
foreach k 0 1 2 3 4 5 6 7
  let tf = 1.1e-6 + $k*200e-9
  let tfe = tf + 80e-9
  meas tran tck when v(clk)=$&hv fall=1 from=$&tf to=$&tfe
  meas tran tpc when v(outpc)=$&hv cross=1 from=$&tf to=$&tfe
  meas tran tpd when v(outpd)=$&hv cross=1 from=$&tf to=$&tfe
  let dc = tpc - tck
  let dd = tpd - tck
  let tworst = (dc gt tworst ? dc : tworst)
  let tworst = (dd gt tworst ? dd : tworst)
end
let td = tworst*1e9
echo "t_decide_ns = $&td"
.endc
.end
