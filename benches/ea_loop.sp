* ea_loop: loop gain of loop 2 (error amplifier -> VSET -> FVF -> VOUT -> error amplifier) of the
* whole analog core (benches/emeld_core_frozen.inc: every analog block as transistors, code
* frozen), 200 pF lane, load {iload} (signoff sets 0, 1 mA, 10 mA). The loop is broken at the
* amplifier's inverting input, a gate: 1 GH carries the DC point from VOUT, 1 F injects the test
* signal, and T = -v(vout)/v(inn) exactly (the input draws no current). pm_deg is the lowest phase
* margin over every 0 dB crossing, at code (0,0) and at the settled code for this load (found by
* benches/settle_code.inc); ugf_mhz is the highest crossing. No crossing prints no pm_deg.
.include benches/emeld_core_frozen.inc
.include benches/frozen_code.inc
.include benches/core_op.inc
.nodeset v(inn)={vref}
.param iload = 0
Vsup vin 0 {vdd}
Ven en 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cl vout 0 200p
Il vout 0 {iload}
Lbrk vout inn 1G
Cinj inn inj 1
Vinj inj 0 dc 0 ac 1
Xc vin 0 vout vref inn x vset xr en f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 emeld_core_frozen
.save v(vout) v(inn) v(xr) v(vset) v(xc.nb)
.control
set num_threads=1
set pmmin = 360
set ugf = 0
set ncross = 0
foreach code 0 1
  if $code eq 0
    alterparam nc = 0
    alterparam nf = 0
    reset
  else
.include benches/settle_code.inc
    echo "settled_code_units = $ncode"
  end
  ac dec 50 10 1g
  let t = -v(vout)/v(inn)
  let mag = abs(t)
  let ph = 57.29578*cph(t)
  let n = length(mag)
  let j = 1
  while j lt n
    if mag[j-1] ge 1
      if mag[j] lt 1
        let pmx = 180 + ph[j]
        let fx = real(frequency[j])
        let nc1 = $ncross + 1
        set ncross = $&nc1
        if pmx lt $pmmin
          set pmmin = $&pmx
        end
        if fx gt $ugf
          set ugf = $&fx
        end
      end
    end
    let j = j + 1
  end
  let dcg = db(mag[0])
  echo "ea_loop_dc_gain_db_$code = $&dcg"
end
let ugfm = $ugf / 1e6
echo "crossings = $ncross"
if $ncross gt 0
  echo "pm_deg = $pmmin"
  echo "ugf_mhz = $&ugfm"
else
  echo "ea_loop: no 0 dB crossing of the loop gain found"
end
.endc
.end
