* clamp_margin: distance of the two lower VSET clamps of emeld_ea from VSET's settled level
* The frozen analog core (benches/emeld_core_frozen.inc) at code (0,0): VSET settles lowest at
* zero load, so the settled levels are taken at 0 and 1 mA. Each clamp's threshold is then found
* in the same circuit and mismatch sample: the amplifier's inverting input is moved off VOUT onto
* a source above VREF, so the pair pulls VSET down until the clamp holds it.
*   vref_clamp_margin_mv: lowest settled VSET minus the VREF-referred clamp's hold level, with
*   CH forced high (the clamp armed, as during a release)
*   mk_margin_mv: the VSG that MK needs to trip (INN - VSET at its hold level) minus the lowest
*   settled VOUT - VSET, with CH low
.include benches/emeld_core_frozen.inc
.include benches/frozen_code.inc
.include benches/core_op.inc
.nodeset v(inn)={vref}
.param iload = 0
.param rsense = 1e-3 rforce = 1e12 vforce = 0.93 vch = 0
.csparam vclamp = {vref + 0.03} vmk = {vref + 0.15} vhigh = {vdd}
Vsup vin 0 {vdd}
Ven en 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cl vout 0 200p
Il vout 0 {iload}
Rsense vout inn {rsense}
Rforce inn innf {rforce}
Vforce innf 0 {vforce}
* CH of the frozen core's window comparator, overridden through its flattened name
Vch xc.ch 0 {vch}
Xc vin 0 vout vref inn x vset xr en f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 emeld_core_frozen
.save v(vout) v(vref) v(inn) v(vset) v(xc.xea.lift) v(xc.xea.cmpw) v(xc.xea.kb)
.control
set num_threads=1

* SETTLED LEVELS AT 0 AND 1 MA
set vsmin = 10
set sgmin = 10
foreach il 0 1m
  alterparam iload = $il
  reset
  op
  let vs = v(vset)
  let sg = v(vout) - v(vset)
  let lf = (v(xc.xea.lift) - v(vref))*1e3
  echo "settled at $il: vout $&v(vout) vset $&vs lift_over_vref_mv $&lf cmpw $&v(xc.xea.cmpw)"
  if vs lt $vsmin
    set vsmin = $&vs
  end
  if sg lt $sgmin
    set sgmin = $&sg
  end
end

* VREF-REFERRED CLAMP, ARMED
alterparam iload = 0
alterparam rsense = 1e12
alterparam rforce = 1e-3
alterparam vforce = $&vclamp
alterparam vch = $&vhigh
reset
op
let hold = v(vset)
let mv = ($vsmin - hold)*1e3
echo "vref clamp hold: vset $&hold cmpw $&v(xc.xea.cmpw)"
echo "vref_clamp_margin_mv = $&mv"

* MK, THE VOUT-REFERRED CLAMP
alterparam vforce = $&vmk
alterparam vch = 0
reset
op
let sgk = v(inn) - v(vset)
let mk = (sgk - $sgmin)*1e3
echo "mk hold: vset $&v(vset) kb $&v(xc.xea.kb)"
echo "mk_margin_mv = $&mk"
.endc
.end
