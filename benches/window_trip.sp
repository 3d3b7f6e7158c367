* window_trip: CH and CL in place, VOUT ramped across the window under the 5 MHz clock

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
* the comparators' own feed, so that its source current is theirs
Vsupc vsupc 0 {vdd}
Rsupc vsupc vinc 0.1

* BIAS
* NB carries the comparators alone here, without the rest of the macro's gates, so its kick is
* an upper bound of the kick in place.
Ven ens 0 pwl(0 0 0.3u 0 0.305u {vdd})
Ren ens en 1k
Xbias vin en 0 ready nb pb emeld_bias

* REFERENCE
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p

* CLOCK
* falls at 150 ns + k 200 ns, where the comparators decide
Vclk clks 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
Rclk clks clk 100
* clock wire to the three comparators and the controller
Cparasitic_clk clk 0 50f

* LANE
* VREF - 30 mV to VREF + 30 mV in 12 us (1 mV a clock) from 1 us, then back from 13.5 us
Vout outs 0 pwl(0 {vref-0.03} 1u {vref-0.03} 13u {vref+0.03} 13.5u {vref+0.03} 25.5u {vref-0.03})
Rout outs vout 10
Cl vout 0 200p
.ic v(vout)={vref-0.03}

* COMPARATORS
Xch vinc vout vref clk en ch chb 0 nb emeld_cmp_win
Xcl vinc vref vout clk en cl clb 0 nb emeld_cmp_win
* the controller's bridges
Cch ch 0 10f
Cchb chb 0 10f
Ccl cl 0 10f
Cclb clb 0 10f

.save v(vsup) v(vout) v(vref) v(vrefs) v(nb) v(clk) v(en) v(ch) v(chb) v(cl) v(clb) i(Vsupc)
.control
set num_threads=1
* A 20 ns maximum step stopped on 'timestep too small' at a clock edge at fast_hot.
tran 1n 25.6u 0 10n
let vdd = v(vsup)[0]
let hv = vdd/2
let dv = v(vout) - v(vrefs)
let tper = 200e-9
let tfall = 150.5e-9

* EN LOW
meas tran chlo find v(ch) at=0.25u
meas tran chblo find v(chb) at=0.25u
meas tran cllo find v(cl) at=0.25u
meas tran clblo find v(clb) at=0.25u
let enok = (chlo lt 0.1*vdd) * (cllo lt 0.1*vdd) * (chblo gt 0.9*vdd) * (clblo gt 0.9*vdd)
echo "en_low_ok = $&enok"
meas tran ioff avg i(Vsupc) from=0.05u to=0.25u
let ioffn = -ioff*1e9
echo "icmp_off_na = $&ioffn"

* TRIP POINTS
* The decision that first comes out high, and the one a clock before it, bracket the trip: the
* figure is their mean (the ramp moves 1 mV a clock).
meas tran tch when v(ch)=hv rise=1 from=1u to=13.5u
let kch = floor((tch - tfall)/tper)
let tchd = tfall + kch*tper
let tchp = tchd - tper
meas tran dch1 find dv at=tchd
meas tran dch0 find dv at=tchp
let chtrip = (dch1 + dch0)/2*1e3
echo "ch_trip_mv = $&chtrip"
meas tran tcl when v(cl)=hv rise=1 from=13.5u to=25.6u
let kcl = floor((tcl - tfall)/tper)
let tcld = tfall + kcl*tper
let tclp = tcld - tper
meas tran dcl1 find dv at=tcld
meas tran dcl0 find dv at=tclp
let cltrip = (dcl1 + dcl0)/2*1e3
echo "cl_trip_mv = $&cltrip"
let wche = abs(chtrip) - 15
let wcle = abs(cltrip) - 15
echo "w_ch_err_mv = $&wche"
echo "w_cl_err_mv = $&wcle"

* HYSTERESIS
* CH releases on the way down and CL on the way up, each bracketed the same way.
meas tran tchr when v(ch)=hv fall=1 from=13.5u to=25.6u
let kchr = floor((tchr - tfall)/tper)
let tchrd = tfall + kchr*tper
let tchrp = tchrd - tper
meas tran dchr1 find dv at=tchrd
meas tran dchr0 find dv at=tchrp
let chhys = chtrip - (dchr1 + dchr0)/2*1e3
echo "ch_hyst_mv = $&chhys"
meas tran tclr when v(cl)=hv fall=1 from=1u to=13.5u
let kclr = floor((tclr - tfall)/tper)
let tclrd = tfall + kclr*tper
let tclrp = tclrd - tper
meas tran dclr1 find dv at=tclrd
meas tran dclr0 find dv at=tclrp
let clhys = (dclr1 + dclr0)/2*1e3 - cltrip
echo "cl_hyst_mv = $&clhys"

* KICK
meas tran vrefpp pp v(vref) from=1u to=25.6u
meas tran nbpp pp v(nb) from=1u to=25.6u
let vrefk = vrefpp*1e3
let nbk = nbpp*1e3
echo "vref_kick_mvpp = $&vrefk"
echo "nb_kick_mvpp = $&nbk"

* CURRENT
* average enabled and clocked, and static: late in a low CLK phase, once the latches have settled
meas tran ion avg i(Vsupc) from=1u to=25.6u
let ionu = -ion*1e6
echo "icmp_ua = $&ionu"
meas tran istat avg i(Vsupc) from=24.21u to=24.25u
let istatu = -istat*1e6
echo "icmp_static_ua = $&istatu"

* TIMEPOINTS
* points within 30 ns of each falling and each rising CLK edge, and a whole period, from 1 us
let tv = time
let phf = tv - tfall - tper*floor((tv - tfall)/tper)
let phr = tv - 50.5e-9 - tper*floor((tv - 50.5e-9)/tper)
let run = tv ge 1e-6
let nper = (25.6e-6 - 1e-6)/tper
let infall = run * (phf lt 30e-9)
let inrise = run * (phr lt 30e-9)
let pfall = mean(infall)*length(infall)/nper
let prise = mean(inrise)*length(inrise)/nper
let pper = mean(run)*length(run)/nper
echo "points_fall_edge = $&pfall"
echo "points_rise_edge = $&prise"
echo "points_period = $&pper"
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
