* cf_sample: emeld_cf with XR ramped slowly rail to rail under the 5 MHz clock

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1

* CLOCK
* falls at 150 ns + k 200 ns, where CF samples
Vclk clks 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
Rclk clks clk 100
Cparasitic_clk clk 0 50f

* ENABLE
* on at 0.3 us, off from 21.5 to 22.3 us while XR is high
Ven ens 0 pwl(0 0 0.3u 0 0.305u {vdd} 21.5u {vdd} 21.505u 0 22.3u 0 22.305u {vdd})
Ren ens en 1k

* XR
* through 100 kohm, about the replica's output resistance; up from 1 to 21 us, down from 23 to 43 us
Vxr xrs 0 pwl(0 0 1u 0 21u {vdd} 23u {vdd} 43u 0)
Rxr xrs xr 100k

Xcf vin xr clk en cf 0 emeld_cf
* the controller's bridge
Ccf cf 0 10f

.save v(vsup) v(xr) v(clk) v(en) v(cf) i(Vsup)
.control
set num_threads=1
tran 1n 43.2u 0 10n
let vdd = v(vsup)[0]
let hv = vdd/2
let tper = 200e-9
let tfall = 150.5e-9

* EN LOW
meas tran cfoff find v(cf) at=22.2u
meas tran xroff find v(xr) at=22.2u
let enok = (cfoff lt 0.1*vdd) * (xroff gt 0.9*vdd)
echo "en_low_ok = $&enok"

* THRESHOLDS
* XR at the edge that first samples high (low) and at the edge a clock before it bracket the
* threshold: the figure is their mean (the ramp moves 11 to 13 mV a clock).
meas tran tup when v(cf)=hv rise=1 from=1u to=21u
let kup = floor((tup - tfall)/tper)
let tupd = tfall + kup*tper
let tupp = tupd - tper
meas tran xup1 find v(xr) at=tupd
meas tran xup0 find v(xr) at=tupp
let xup = (xup1 + xup0)/2
meas tran tdn when v(cf)=hv fall=1 from=23u to=43.2u
let kdn = floor((tdn - tfall)/tper)
let tdnd = tfall + kdn*tper
let tdnp = tdnd - tper
meas tran xdn1 find v(xr) at=tdnd
meas tran xdn0 find v(xr) at=tdnp
let xdn = (xdn1 + xdn0)/2
let upfrac = xup/vdd
let dnfrac = xdn/vdd
let hys = (xup - xdn)*1e3
echo "cf_up_v = $&xup"
echo "cf_dn_v = $&xdn"
echo "cf_up_frac = $&upfrac"
echo "cf_dn_frac = $&dnfrac"
echo "cf_hyst_mv = $&hys"

* TIMING
* CF moves only after a falling CLK edge: delay from that edge to CF at half swing
let dup = (tup - tupd)*1e9
let ddn = (tdn - tdnd)*1e9
echo "cf_delay_up_ns = $&dup"
echo "cf_delay_dn_ns = $&ddn"

* CURRENT
meas tran ion avg i(Vsup) from=1u to=21u
meas tran ioff avg i(Vsup) from=21.7u to=22.2u
let ionu = -ion*1e6
let ioffn = -ioff*1e9
echo "icf_ua = $&ionu"
echo "icf_off_na = $&ioffn"
.endc
.end
