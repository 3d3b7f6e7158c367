* cosim_demo: the controller (rtl/emeld_ctrl.sv through d_cosim, spice/emeld_ctrl_cosim.spice)
* driving the fine and coarse switch arrays into VOUT, held at VREF by a bench source.
* Clock 5 MHz from a bench pulse through 100 ohm (1 ns edges; rising edges at 0, 200 ns, ...).
* EN rises at 50 ns, READY at 250 ns (rst_n = EN AND READY releases then); preset 1. The first
* rising edge after release (400 ns) loads the preset and its decision is discarded. CF is high
* (fine up) until 4.1 us, then low; CH and CL stay low (no window trip, so no escalation).
* Expected code after the edge at 0.4 us + 0.2 us k, k = 0..27 (coarse, fine):
*   k = 0: (1, 0); k = 1..16: (1, k); k = 17: carry (2, 1); k = 18: (2, 2);
*   k = 19, 20: (2, 1), (2, 0); k = 21: borrow (1, 15); then one down a clock to (1, 9) at k = 27.
* At each k, 150 ns after the edge, the code on the D pins is decoded (a bit is on above 0.8 VIN,
* off below 0.2 VIN, unknown between) and compared with the expectation; 190 ns after the edge
* the array current is compared with (16 C + F) IF, IF taken from this run at (1, 16) (32 units),
* within 2% + 1 uA. Prints n_errors (code, thermometer, unknown-bit and current mismatches),
* n_checks, the code at set times (code_c_T / code_f_T, T in ns), if_ua, and cpu_s (CPU time of
* the whole run, Icarus included, from the process's rusage: tools/ngspice_cpu.sh).
* Bench bias: 1 uA into a diode-connected unit NMOS and PMOS (NB, PB).
.include $ROOT/spice/emeld_ctrl_cosim.spice

VIN vin 0 {vdd}
VOUT vout 0 {vref}
VBIAS vbias 0 {vdd}
IBN vbias nb 1u
XMBN nb nb 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
IBP pb 0 1u
XMBP pb pb vbias vbias sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

VCLK clk_s 0 PULSE(0 {vdd} 0 1n 1n 99n 200n)
RCLK clk_s clk 100
VEN en_s 0 PWL(0 0 50n 0 52n {vdd})
REN en_s en 1k
VRDY rdy_s 0 PWL(0 0 250n 0 252n {vdd})
RRDY rdy_s rdy 1k
VCF cf_s 0 PWL(0 {vdd} 4.1u {vdd} 4.102u 0)
RCF cf_s cf 1k
RCH ch 0 1k
RCL cl 0 1k
* preset = 1: P0 high, P1..P3 low.
VP0 p0_s 0 {vdd}
RP0 p0_s p0 1k
RP1 p1 0 1k
RP2 p2 0 1k
RP3 p3 0 1k

XCTL clk en rdy rdy cf cf ch cl p0 p1 p2 p3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 emeld_ctrl_cosim
XF vin vout en 0 pb f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 emeld_sw_fine
XC vin vout en 0 pb c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 emeld_sw_coarse

.save v(vin) i(VOUT) v(clk) v(xf.xu0.g) v(xc.xu1.g) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15)
.control
set num_threads=1
tran 5n 6.1u
meas tran vin_v find v(vin) at=10n
let vth = 0.8*vin_v
let vlo = 0.2*vin_v
let ncode_c = (v(c0) gt vth) + (v(c1) gt vth) + (v(c2) gt vth) + (v(c3) gt vth) + (v(c4) gt vth) + (v(c5) gt vth) + (v(c6) gt vth) + (v(c7) gt vth) + (v(c8) gt vth) + (v(c9) gt vth) + (v(c10) gt vth) + (v(c11) gt vth) + (v(c12) gt vth) + (v(c13) gt vth) + (v(c14) gt vth) + (v(c15) gt vth)
let ncode_f = (v(f0) gt vth) + (v(f1) gt vth) + (v(f2) gt vth) + (v(f3) gt vth) + (v(f4) gt vth) + (v(f5) gt vth) + (v(f6) gt vth) + (v(f7) gt vth) + (v(f8) gt vth) + (v(f9) gt vth) + (v(f10) gt vth) + (v(f11) gt vth) + (v(f12) gt vth) + (v(f13) gt vth) + (v(f14) gt vth) + (v(f15) gt vth)
let nundef = (v(c0) gt vlo)*(v(c0) lt vth) + (v(c1) gt vlo)*(v(c1) lt vth) + (v(c2) gt vlo)*(v(c2) lt vth) + (v(c3) gt vlo)*(v(c3) lt vth) + (v(c4) gt vlo)*(v(c4) lt vth) + (v(c5) gt vlo)*(v(c5) lt vth) + (v(c6) gt vlo)*(v(c6) lt vth) + (v(c7) gt vlo)*(v(c7) lt vth) + (v(c8) gt vlo)*(v(c8) lt vth) + (v(c9) gt vlo)*(v(c9) lt vth) + (v(c10) gt vlo)*(v(c10) lt vth) + (v(c11) gt vlo)*(v(c11) lt vth) + (v(c12) gt vlo)*(v(c12) lt vth) + (v(c13) gt vlo)*(v(c13) lt vth) + (v(c14) gt vlo)*(v(c14) lt vth) + (v(c15) gt vlo)*(v(c15) lt vth) + (v(f0) gt vlo)*(v(f0) lt vth) + (v(f1) gt vlo)*(v(f1) lt vth) + (v(f2) gt vlo)*(v(f2) lt vth) + (v(f3) gt vlo)*(v(f3) lt vth) + (v(f4) gt vlo)*(v(f4) lt vth) + (v(f5) gt vlo)*(v(f5) lt vth) + (v(f6) gt vlo)*(v(f6) lt vth) + (v(f7) gt vlo)*(v(f7) lt vth) + (v(f8) gt vlo)*(v(f8) lt vth) + (v(f9) gt vlo)*(v(f9) lt vth) + (v(f10) gt vlo)*(v(f10) lt vth) + (v(f11) gt vlo)*(v(f11) lt vth) + (v(f12) gt vlo)*(v(f12) lt vth) + (v(f13) gt vlo)*(v(f13) lt vth) + (v(f14) gt vlo)*(v(f14) lt vth) + (v(f15) gt vlo)*(v(f15) lt vth)
let nviol = (v(c1) gt vth)*(v(c0) lt vth) + (v(c2) gt vth)*(v(c1) lt vth) + (v(c3) gt vth)*(v(c2) lt vth) + (v(c4) gt vth)*(v(c3) lt vth) + (v(c5) gt vth)*(v(c4) lt vth) + (v(c6) gt vth)*(v(c5) lt vth) + (v(c7) gt vth)*(v(c6) lt vth) + (v(c8) gt vth)*(v(c7) lt vth) + (v(c9) gt vth)*(v(c8) lt vth) + (v(c10) gt vth)*(v(c9) lt vth) + (v(c11) gt vth)*(v(c10) lt vth) + (v(c12) gt vth)*(v(c11) lt vth) + (v(c13) gt vth)*(v(c12) lt vth) + (v(c14) gt vth)*(v(c13) lt vth) + (v(c15) gt vth)*(v(c14) lt vth) + (v(f1) gt vth)*(v(f0) lt vth) + (v(f2) gt vth)*(v(f1) lt vth) + (v(f3) gt vth)*(v(f2) lt vth) + (v(f4) gt vth)*(v(f3) lt vth) + (v(f5) gt vth)*(v(f4) lt vth) + (v(f6) gt vth)*(v(f5) lt vth) + (v(f7) gt vth)*(v(f6) lt vth) + (v(f8) gt vth)*(v(f7) lt vth) + (v(f9) gt vth)*(v(f8) lt vth) + (v(f10) gt vth)*(v(f9) lt vth) + (v(f11) gt vth)*(v(f10) lt vth) + (v(f12) gt vth)*(v(f11) lt vth) + (v(f13) gt vth)*(v(f12) lt vth) + (v(f14) gt vth)*(v(f13) lt vth) + (v(f15) gt vth)*(v(f14) lt vth)
let iarr = i(VOUT)
compose expc values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 2 2 2 2 1 1 1 1 1 1 1
compose expf values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 1 2 1 0 15 14 13 12 11 10 9
* IF from the (1, 16) state, edge k = 16 (3.6 us), read at 3.79 us.
meas tran i32 find iarr at=3.79u
let if_a = i32/32
let if_ua = if_a*1e6
let n_errors = 0
let n_checks = 0
let k = 0
while k < 28
  let tc = 0.55e-6 + 0.2e-6*k
  let ti = 0.59e-6 + 0.2e-6*k
  let kc = expc[k]
  let kf = expf[k]
  meas tran gc find ncode_c at=$&tc
  meas tran gf find ncode_f at=$&tc
  meas tran gu find nundef at=$&tc
  meas tran gv find nviol at=$&tc
  meas tran gi find iarr at=$&ti
  let iexp = (16*kc + kf)*if_a
  let ierr = abs(gi - iexp)
  let n_checks = n_checks + 1
  if abs(gc - kc) > 0.5
    let n_errors = n_errors + 1
    echo "mismatch: edge $&k coarse $&gc, expected $&kc"
  end
  if abs(gf - kf) > 0.5
    let n_errors = n_errors + 1
    echo "mismatch: edge $&k fine $&gf, expected $&kf"
  end
  if gu > 0.5
    let n_errors = n_errors + 1
    echo "mismatch: edge $&k has $&gu unknown bits"
  end
  if gv > 0.5
    let n_errors = n_errors + 1
    echo "mismatch: edge $&k code is not a thermometer code"
  end
  if ierr > (0.02*iexp + 1e-6)
    let n_errors = n_errors + 1
    echo "mismatch: edge $&k array current $&gi, expected $&iexp"
  end
  let k = k + 1
end
* The code at set times (during reset, after the discarded edge, full fine, carry, borrow, end).
foreach tn 350 550 3750 3950 4750 5950
  let tt = $tn*1e-9
  meas tran cc find ncode_c at=$&tt
  meas tran ff find ncode_f at=$&tt
  echo "code_c_$tn = $&cc"
  echo "code_f_$tn = $&ff"
end
echo "if_ua = $&if_ua"
echo "n_checks = $&n_checks"
echo "n_errors = $&n_errors"
echo
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
