* loop_probe: operating point of loop 1's devices and its loop gain at code (0,0), load {iload}
* Loop gain at X by the impedance ratio, as in fvf_loop, with VSET free and with VSET held by 1 F.
* The operating point starts from benches/probe_nodes.inc (made from probe_state's state.ns).
.include benches/emeld_core_frozen.inc
.include benches/frozen_code.inc
.include benches/first_guess.inc
.include benches/probe_nodes.inc
.param iload = 0
Vsup vin 0 {vdd}
Ven en 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cl vout 0 200p
Cho vout 0 {cbig}
Cvs vset 0 {cvs}
.param cbig = 1e-18 cvs = 1e-18
Il vout 0 {iload}
Xc vin 0 vout vref vout x vset xr en f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 emeld_core_frozen
Ii 0 x dc 0 ac 1
.save all @n.xc.xfvf.xmpa.nsg13_lv_pmos[ids]
.control
set num_threads=1
foreach hold 1e-18 1
  alterparam cvs = $hold
  alterparam cbig = 1e-18
  reset
  ac dec 20 10k 1g
  set pc = $curplot
  alterparam cbig = 1
  reset
  ac dec 20 10k 1g
  set po = $curplot
  let t = {$po}.v(x)/{$pc}.v(x) - 1
  let mag = db(t)
  let ph = 57.29578*cph(t)
  let zc = abs({$pc}.v(x))
  let zo = abs({$po}.v(x))
  let fr = real({$pc}.frequency)
  echo "VSET hold $hold"
  let j = 0
  while j lt length(fr)
    let a1 = fr[j]
    let a2 = mag[j]
    let a3 = ph[j]
    let a4 = zc[j]
    let a5 = zo[j]
    echo "f $&a1 tdb $&a2 ph $&a3 zxc $&a4 zxo $&a5"
    let j = j + 2
  end
end
op
wrnodev probe_nodes.ns
foreach n vout x vset xc.xfvf.f xc.xfvf.m xc.xfvf.ud xc.xfvf.y xc.xfvf.a xc.xfvf.ag xc.xfvf.pg xc.cn xc.nb xc.pb xc.xea.cs xc.xea.sp xc.xea.sn xc.xea.k xc.xea.kb xc.xea.u xc.xea.ub
  let vv = v($n)
  echo "node $n $&vv"
end
foreach d xmpa xm2 xmpl xmux xmpm xmmp xmpxu xmud
  let i = @n.xc.xfvf.{$d}.nsg13_lv_pmos[ids]*1e6
  let g = @n.xc.xfvf.{$d}.nsg13_lv_pmos[gm]*1e6
  let o = @n.xc.xfvf.{$d}.nsg13_lv_pmos[gds]*1e6
  echo "pmos $d ids_ua $&i gm_us $&g gds_us $&o"
end
foreach d xmbld xm3 xmfs xmfd xmfu xmnx xmzs xmz xmnb xman xmms
  let i = @n.xc.xfvf.{$d}.nsg13_lv_nmos[ids]*1e6
  let g = @n.xc.xfvf.{$d}.nsg13_lv_nmos[gm]*1e6
  let o = @n.xc.xfvf.{$d}.nsg13_lv_nmos[gds]*1e6
  echo "nmos $d ids_ua $&i gm_us $&g gds_us $&o"
end
let itot = -i(vsup)*1e6
echo "iq_ua $&itot"
.endc
.end
