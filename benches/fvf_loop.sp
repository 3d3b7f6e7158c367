* fvf_loop: loop gain of loop 1 of the whole analog core, 200 pF lane, load {iload}
* The loop is broken at X by the impedance ratio T = Z_X(open) / Z_X(closed) - 1 (Blackman):
* Z_X(closed) is the impedance into X of the running core, Z_X(open) the same with VOUT held at
* AC ground by 1 F ({cbig}, swapped in by alterparam so both runs share one DC point).
* tests/cases/fvf_loop_method.sp checks the method on a toy loop. pm_deg is the lowest phase
* margin over every 0 dB crossing at code (0,0) and at the settled code for this load
* (benches/settle_code.inc); ugf_mhz is the highest crossing. loop1_gain_1mhz is |v(X)/v(VOUT)|
* at 1 MHz at the settled code with an AC current into VOUT: loop 1's gain from VOUT to X.
.include benches/emeld_core_frozen.inc
.include benches/frozen_code.inc
.include benches/core_op.inc
.param iload = 0
.param cbig = 1e-18
.param acx = 1 acv = 0
Vsup vin 0 {vdd}
Ven en 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cl vout 0 200p
Cho vout 0 {cbig}
Il vout 0 {iload}
Xc vin 0 vout vref vout x vset xr en f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 emeld_core_frozen
Ii 0 x dc 0 ac {acx}
Iv 0 vout dc 0 ac {acv}
.save v(x) v(xr) v(vset) v(xc.nb) v(vout) v(xc.xfvf.f) @n.xc.xfvf.xmfs.nsg13_lv_nmos[ids]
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
alterparam cbig = 1e-18
alterparam acx = 0
alterparam acv = 1
reset
ac lin 1 1meg 1meg
let g1 = abs(v(x)/v(vout))
set loop1 = "$&g1"

* OUTPUT SINK AT REST, SETTLED CODE
op
let fold_f = v(xc.xfvf.f)
let sink_ua = @n.xc.xfvf.xmfs.nsg13_lv_nmos[ids]*1e6
echo "fold_f_v = $&fold_f"
echo "sink_rest_ua = $&sink_ua"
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
        if pmx gt 180
          let pmx = pmx - 360
        end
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
  echo "loop1_gain_1mhz = $loop1"
else
  echo "fvf_loop: no 0 dB crossing of the loop gain found"
end
.endc
.end
