* sw_array: the fine and coarse switch arrays (emeld_sw_fine, emeld_sw_coarse) into VOUT held at
* VREF by a bench source. Steps through: all off; fine unit 0 on; coarse unit 0 on instead; all off;
* every unit of both arrays on; EN low. Prints
*   if_ua    one fine unit's current (fine unit 0 on minus all off)
*   ic_ua    one coarse unit's current (coarse unit 0 on minus all off)
*   ratio    ic_ua / if_ua (16 by design)
*   ifs_ma   full scale, every unit of both arrays on, minus all off
*   edge_ns  the slowest of the four gate edges (10-90%): fine and coarse unit 0, on and off;
*            edge_min_ns the fastest; each edge also on its own
*   idle_na  drivers' VIN current with no bit changing (coarse unit 0 on), switch current excluded
*   ioff_ua  VIN current with EN low, VOUT at VREF
*   ready_v  emeld_bias's READY at 0.8 us (must be VIN: the bias was up before the first step)

VIN vin 0 {vdd}
VOUT vout 0 {vref}
* Bias from emeld_bias, the macro's own reference (NB, PB: 1 uA in a unit device at typical,
* PTAT, so the edges are slower cold and faster hot), on its own supply so that VIN's current
* is the arrays' alone. It starts when EN rises at 10 ns; READY is up well before 0.8 us.
VBIAS vbias 0 {vdd}
XB vbias en 0 rdy nb pb emeld_bias
* EN high from 10 ns until 5 us, then low; bench edges 2 ns through 1 kohm.
VEN en_s 0 PWL(0 0 10n 0 12n {vdd} 5u {vdd} 5.002u 0)
REN en_s en 1k
* Code bits from bench sources through 1 kohm, 2 ns edges; they fall with EN, as the
* controller's reset makes them.
VF0 f0_s 0 PWL(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0)
RF0 f0_s f0 1k
VC0 c0_s 0 PWL(0 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0)
RC0 c0_s c0 1k
VALL all_s 0 PWL(0 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0)
RALL all_s all 1k

XF vin vout en 0 pb f0 all all all all all all all all all all all all all all all emeld_sw_fine
XC vin vout en 0 pb c0 all all all all all all all all all all all all all all all emeld_sw_coarse

.save v(rdy) v(vin) v(xf.xu0.g) v(xc.xu0.g) i(VIN) i(VOUT) v(f0) v(c0)
.control
set num_threads=1
tran 2n 6u
* VOUT source current: positive into the source, which is the arrays' current.
meas tran i0 avg i(VOUT) from=0.8u to=0.95u
meas tran i1 avg i(VOUT) from=1.8u to=1.95u
meas tran i2 avg i(VOUT) from=2.8u to=2.95u
meas tran i3 avg i(VOUT) from=3.8u to=3.95u
meas tran i4 avg i(VOUT) from=4.8u to=4.95u
meas tran i5 avg i(VOUT) from=5.8u to=5.95u
* VIN supply current (negative i(VIN) is what VIN delivers).
meas tran s2 avg i(VIN) from=2.8u to=2.95u
meas tran s0 avg i(VIN) from=0.8u to=0.95u
meas tran s5 avg i(VIN) from=5.8u to=5.95u
* Gate edges, 10-90% of VIN.
meas tran vin_v find v(vin) at=0.5u
let vhi = 0.9*vin_v
let vlo = 0.1*vin_v
meas tran ef_on trig v(xf.xu0.g) val=vhi fall=1 targ v(xf.xu0.g) val=vlo fall=1
meas tran ef_off trig v(xf.xu0.g) val=vlo rise=1 targ v(xf.xu0.g) val=vhi rise=1
meas tran ec_on trig v(xc.xu0.g) val=vhi fall=1 targ v(xc.xu0.g) val=vlo fall=1
meas tran ec_off trig v(xc.xu0.g) val=vlo rise=1 targ v(xc.xu0.g) val=vhi rise=1
let if_ua = (i1 - i0)*1e6
let ic_ua = (i2 - i0)*1e6
let ratio = ic_ua/if_ua
let ifs_ma = (i4 - i0)*1e3
let ioff_ua = -s5*1e6
let idle_na = (-s2 - i2)*1e9
let idle_off_na = (-s0 - i0)*1e9
let e1 = ef_on*1e9
let e2 = ef_off*1e9
let e3 = ec_on*1e9
let e4 = ec_off*1e9
let emax = e1
if e2 > emax
  let emax = e2
end
if e3 > emax
  let emax = e3
end
if e4 > emax
  let emax = e4
end
let emin = e1
if e2 < emin
  let emin = e2
end
if e3 < emin
  let emin = e3
end
if e4 < emin
  let emin = e4
end
echo "if_ua = $&if_ua"
echo "ic_ua = $&ic_ua"
echo "ratio = $&ratio"
echo "ifs_ma = $&ifs_ma"
echo "edge_ns = $&emax"
echo "edge_min_ns = $&emin"
echo "edge_fine_on_ns = $&e1"
echo "edge_fine_off_ns = $&e2"
echo "edge_coarse_on_ns = $&e3"
echo "edge_coarse_off_ns = $&e4"
echo "idle_na = $&idle_na"
echo "idle_off_na = $&idle_off_na"
echo "ioff_ua = $&ioff_ua"
meas tran rdy_at find v(rdy) at=0.8u
echo "ready_v = $&rdy_at"
.endc
.end
