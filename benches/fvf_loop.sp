* fvf_loop: loop gain of the FVF loop (loop 1) of the whole analog core (benches/
* emeld_core_frozen.inc: every analog block as transistors, the error amplifier closing loop 2,
* code frozen), 200 pF lane, load {iload} (signoff sets 0, 1 mA, 10 mA).
* Method: the loop is broken at its own node X (the gate of MPA) by the impedance ratio
* T = Z_X(open) / Z_X(closed) - 1 (Blackman): Z_X(closed) is the impedance into X of the running
* core (an AC current into X), Z_X(open) the same with VOUT held at AC ground by 1 F (every return
* to X runs through VOUT). The 1 F (Cho, {cbig}) is swapped in by alterparam between two AC runs of
* one copy, so both see the same DC point. No element is added inside the macro;
* tests/cases/fvf_loop_method.sp checks the method on a toy loop with a known return ratio.
* pm_deg is the lowest phase margin over every 0 dB crossing from above, at code (0,0) and at the
* settled code for this load (benches/settle_code.inc); ugf_mhz is the highest crossing. No
* crossing at all prints no pm_deg.
.include benches/emeld_core_frozen.inc
.include benches/frozen_code.inc
.param iload = 0
.param cbig = 1e-18
Vsup vin 0 {vdd}
Ven en 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cl vout 0 200p
Cho vout 0 {cbig}
Il vout 0 {iload}
Xc vin 0 vout vref vout x vset xr en f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 emeld_core_frozen
Ii 0 x dc 0 ac 1
.save v(x) v(xr) v(vset) v(xc.nb) v(vout)
.control
set num_threads=1
set pmmin = 360
set ugf = 0
set ncross = 0
* code (0,0): closed and open AC runs (plot names kept in pc1, po1)
alterparam nc = 0
alterparam nf = 0
alterparam cbig = 1e-18
reset
ac dec 50 1k 10g
set pc1 = $curplot
alterparam cbig = 1
reset
ac dec 50 1k 10g
set po1 = $curplot
* settled code: the search leaves the code there; closed and open AC runs (pc2, po2)
alterparam cbig = 1e-18
.include benches/settle_code.inc
echo "settled_code_units = $ncode"
ac dec 50 1k 10g
set pc2 = $curplot
alterparam cbig = 1
reset
ac dec 50 1k 10g
set po2 = $curplot
foreach k 1 2
  if $k eq 1
    set pcl = $pc1
    set pop = $po1
  else
    set pcl = $pc2
    set pop = $po2
  end
  let t = {$pop}.v(x)/{$pcl}.v(x) - 1
  let mag = abs(t)
  let ph = 57.29578*cph(t)
  let fr = real({$pcl}.frequency)
  let n = length(mag)
  let j = 1
  while j lt n
    if mag[j-1] ge 1
      if mag[j] lt 1
        let pmx = 180 + ph[j]
        let fx = fr[j]
        let nc1 = $ncross + 1
        set ncross = $&nc1
        echo "crossing at $&fx Hz: pm $&pmx deg"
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
end
let ugfm = $ugf / 1e6
echo "crossings = $ncross"
if $ncross gt 0
  echo "pm_deg = $pmmin"
  echo "ugf_mhz = $&ugfm"
else
  echo "fvf_loop: no 0 dB crossing of the loop gain found"
end
.endc
.end
