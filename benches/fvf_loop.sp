* fvf_loop: loop gain of the FVF loop (emeld_fvf + emeld_c1, 200 pF) at a frozen code.
* Method: the loop is broken at its own node X (the gate of MPA) by the impedance ratio
* T = Z_X(open) / Z_X(closed) - 1 (Blackman): Z_X(closed) is the impedance into X of the running
* circuit, Z_X(open) that of an identical copy whose VOUT is held at AC ground by 1 F (the loop's
* only return is through VOUT). Both copies share the DC point (the 1 F is open at DC). This
* needs no ideal element inside the macro; a toy loop with a known return ratio (tests/cases)
* checks the method (tests/cases/fvf_loop_method.sp). PM is taken at every 0 dB crossing of |T|
* from above; pm_deg is the lowest over both codes: (0,0) and the settled code for this load; a
* code whose |T| stays under 1 has no crossing and adds none; no crossing at all prints no pm_deg.
* ugf_mhz is the highest crossing frequency.
* Bench elements (outside the macro): VIN, 1 uA into diode-connected unit bias devices (NB, PB),
* the load current, 200 pF, and VSET: a bench servo (gain 30 from VREF - VOUT) through 1 Mohm
* onto 1 F standing in for the error amplifier's output, so VSET is AC-fixed (loop 2 is far slower).
* The settled code is stood in by one PMOS of the switch unit's length (L = 0.18 um, gate on) whose
* width is iterated until it carries the array share (iload - IA_DC(0)) / (1 + alpha) with
* IA_DC(0) = 0.25 mA, alpha = 0.25 (code quantisation ignored); at iload = 0 both codes are (0,0).
.param iload = 0
.param warr = 10u
.param garr = 0
VVIN vin 0 {vdd}
VEN en 0 {vdd}
IBN vin nb 1u
XBN nb nb 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
IBP pb 0 1u
XBP pb pb vin vin sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VREF vref 0 {vref}
* code (0,0): closed copy (c0) and open copy (o0)
BS_C0 vs_c0 0 v = 0.45 + 30*(v(vref)-v(vout_c0))
RS_C0 vs_c0 vset_c0 1meg
CS_C0 vset_c0 0 1
XF_C0 vin vout_c0 x_c0 vset_c0 cn_c0 en 0 nb pb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 emeld_fvf
XC1_C0 vout_c0 cn_c0 emeld_c1
CL_C0 vout_c0 0 200p
IL_C0 vout_c0 0 {iload}
II_C0 0 x_c0 dc 0 ac 1
BS_O0 vs_o0 0 v = 0.45 + 30*(v(vref)-v(vout_o0))
RS_O0 vs_o0 vset_o0 1meg
CS_O0 vset_o0 0 1
XF_O0 vin vout_o0 x_o0 vset_o0 cn_o0 en 0 nb pb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 emeld_fvf
XC1_O0 vout_o0 cn_o0 emeld_c1
CL_O0 vout_o0 0 200p
CH_O0 vout_o0 0 1
IL_O0 vout_o0 0 {iload}
II_O0 0 x_o0 dc 0 ac 1
* settled code: closed copy (cs) and open copy (os), each with the array stand-in
BS_CS vs_cs 0 v = 0.45 + 30*(v(vref)-v(vout_cs))
RS_CS vs_cs vset_cs 1meg
CS_CS vset_cs 0 1
XF_CS vin vout_cs x_cs vset_cs cn_cs en 0 nb pb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 emeld_fvf
XC1_CS vout_cs cn_cs emeld_c1
CL_CS vout_cs 0 200p
IL_CS vout_cs 0 {iload}
II_CS 0 x_cs dc 0 ac 1
VGA ga 0 {garr}
VPI pi 0 {iload}
VPV pv 0 {vdd}
VAM_CS vout_cs va_cs 0
XARR_CS va_cs ga vin vin sg13_lv_pmos w={warr} l=0.18u ng=1 as={warr*0.34u} ad={warr*0.34u} ps={2*(warr+0.34u)} pd={2*(warr+0.34u)}
BS_OS vs_os 0 v = 0.45 + 30*(v(vref)-v(vout_os))
RS_OS vs_os vset_os 1meg
CS_OS vset_os 0 1
XF_OS vin vout_os x_os vset_os cn_os en 0 nb pb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 emeld_fvf
XC1_OS vout_os cn_os emeld_c1
CL_OS vout_os 0 200p
CH_OS vout_os 0 1
IL_OS vout_os 0 {iload}
II_OS 0 x_os dc 0 ac 1
XARR_OS vout_os ga vin vin sg13_lv_pmos w={warr} l=0.18u ng=1 as={warr*0.34u} ad={warr*0.34u} ps={2*(warr+0.34u)} pd={2*(warr+0.34u)}
.save v(x_c0) v(x_o0) v(x_cs) v(x_os) v(pi) v(pv) i(vam_cs) v(vout_c0) v(vout_cs)
.control
set num_threads=1
* array share of the settled code
op
let vddv = v(pv)
let itgt = (v(pi) - 0.25m) / 1.25
set wav = 10u
if itgt <= 0
  alterparam garr = $&vddv
  reset
else
  repeat 6
    op
    let itgt = (v(pi) - 0.25m) / 1.25
    let ia = -i(vam_cs)
    let wa = $wav * itgt / ia
    set wav = $&wa
    alterparam warr = $wav
    reset
  end
end
op
let ia = -i(vam_cs)
echo "array_ma = $&ia"
print v(vout_c0) v(vout_cs) v(x_c0) v(x_cs)
ac dec 100 100 10g
let tc0 = v(x_o0)/v(x_c0) - 1
let tcs = v(x_os)/v(x_cs) - 1
let pmmin = 360
let ugf = 0
let ncross = 0
foreach tv tc0 tcs
  let t = $tv
  let mag = abs(t)
  let ph = 57.29578*cph(t)
  let n = length(mag)
  let j = 1
  while j < n
    if mag[j-1] >= 1
      if mag[j] < 1
        let pmx = 180 + ph[j]
        let fx = real(frequency[j])
        let ncross = ncross + 1
        if pmx < pmmin
          let pmmin = pmx
        end
        if fx > ugf
          let ugf = fx
        end
      end
    end
    let j = j + 1
  end
end
let ugfm = ugf/1e6
echo "crossings = $&ncross"
* no 0 dB crossing at all means the break or the operating point is wrong: print no pm_deg
if ncross > 0
  echo "pm_deg = $&pmmin"
  echo "ugf_mhz = $&ugfm"
else
  echo "fvf_loop: no 0 dB crossing of the loop gain found"
end
.endc
.end
