* bias_startup: start-up of emeld_bias from all nodes at 0 V (uic).
* Case 1: VIN up, EN rises at 1 us through 1 kohm with a 2 ns edge.
* Case 2: EN tied to VIN through 1 kohm, VIN ramps 0 to vdd in 1 us from 0.1 us.
* Each case loads NB and PB with its next stages: 16 unit consumers on each plus 0.5 pF of
* wire and gate estimate (cparasitic_*), and one unit consumer on each with an ammeter: the
* reference current as a consumer sees it. startup_us is the worse case: time from EN at
* 50% (case 1) or VIN at 90% (case 2) until both consumer currents reach 90% of their final
* values. ready_us: the same start until READY rises through vdd/2.
VREFV vddref 0 {vdd}
* consumer ammeters sit at mid-rail, a typical consumer's drain voltage
VMID1 mid1 0 {vdd/2}

* ---- case 1
V1 vin1 0 {vdd}
* consumers draw from their own source, so i(V1) is the block's own current
V1C vin1c 0 {vdd}
VEN1 en1s 0 PWL(0 0 1u 0 1.002u {vdd})
REN1 en1s en1 1k
XB1 vin1 en1 0 rdy1 nb1 pb1 emeld_bias
XLN1 vin1c nb1 0 0 sg13_lv_nmos w=1u l=1u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP1 0 pb1 vin1c vin1c sg13_lv_pmos w=2u l=1u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cparasitic_nb1 nb1 0 0.5p
Cparasitic_pb1 pb1 0 0.5p
VAN1 mid1 an1 0
XAN1 an1 nb1 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VAP1 ap1 mid1 0
XAP1 ap1 pb1 vin1c vin1c sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CR1 rdy1 0 5f

* ---- case 2
V2 vin2 0 PWL(0 0 0.1u 0 1.1u {vdd})
REN2 vin2 en2 1k
XB2 vin2 en2 0 rdy2 nb2 pb2 emeld_bias
XLN2 vin2 nb2 0 0 sg13_lv_nmos w=1u l=1u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP2 0 pb2 vin2 vin2 sg13_lv_pmos w=2u l=1u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cparasitic_nb2 nb2 0 0.5p
Cparasitic_pb2 pb2 0 0.5p
EMID2 mid2 0 vin2 0 0.5
VAN2 mid2 an2 0
XAN2 an2 nb2 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VAP2 ap2 mid2 0
XAP2 ap2 pb2 vin2 vin2 sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CR2 rdy2 0 5f

* the bias block's own supply current, case 1: i(V1), EN low and EN high
.save v(vddref) v(en1) v(rdy1) v(rdy2) v(vin2) v(nb1) v(pb1) i(VAN1) i(VAP1) i(VAN2) i(VAP2) i(V1)
.control
set num_threads=1
tran 1n 5u uic
let vdd = v(vddref)[0]
let in1 = i(VAN1)
let ip1 = i(VAP1)
let in2 = i(VAN2)
let ip2 = i(VAP2)
meas tran inf1 avg in1 from=4.5u to=5u
meas tran ipf1 avg ip1 from=4.5u to=5u
meas tran inf2 avg in2 from=4.5u to=5u
meas tran ipf2 avg ip2 from=4.5u to=5u
let hv = vdd/2
let v90 = 0.9*vdd
meas tran ten1 when v(en1)=$&hv rise=1
meas tran tv2 when v(vin2)=$&v90 rise=1
let a = 0.9*inf1
meas tran tn1 when in1=$&a rise=last
let a = 0.9*ipf1
meas tran tp1 when ip1=$&a rise=last
let a = 0.9*inf2
meas tran tn2 when in2=$&a rise=last
let a = 0.9*ipf2
meas tran tp2 when ip2=$&a rise=last
meas tran tr1 when v(rdy1)=$&hv rise=1
meas tran tr2 when v(rdy2)=$&hv rise=last
meas tran rdyoff max v(rdy1) from=0.2u to=0.99u
meas tran ioff avg i(V1) from=0.5u to=0.95u
meas tran ion avg i(V1) from=4.5u to=5u
let s1 = (tn1 gt tp1 ? tn1 : tp1) - ten1
let s2 = (tn2 gt tp2 ? tn2 : tp2) - tv2
let s1 = s1*(s1 gt 0)
let s2 = s2*(s2 gt 0)
let startup = (s1 gt s2 ? s1 : s2)
let su1 = s1*1e6
let su2 = s2*1e6
let su = startup*1e6
let r1 = (tr1 - ten1)*1e6
let r2 = (tr2 - tv2)*1e6
let ibn = inf1*1e6
let ibp = ipf1*1e6
echo "startup_case1_us = $&su1"
echo "startup_case2_us = $&su2"
echo "startup_us = $&su"
echo "ready_case1_us = $&r1"
echo "ready_case2_us = $&r2"
echo "ref_nb_ua = $&ibn"
echo "ref_pb_ua = $&ibp"
let ioffn = -ioff*1e9
let ionu = -ion*1e6
echo "ibias_off_na = $&ioffn"
echo "ibias_ua = $&ionu"
.endc
.end
