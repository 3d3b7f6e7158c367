* loop_probe: operating point of loop 1 and loop 2 devices and both loop gains, code {nc},{nf}, load {iload}
* Loop 1 at X by the impedance ratio, as in fvf_loop (VOUT held by 1 F for the open run). Loop 2
* broken at the amplifier's inverting input, as in ea_loop. Tables are printed every fourth point.
.include benches/emeld_core_frozen.inc
.include benches/frozen_code.inc
.include benches/core_op.inc
.nodeset v(inn)={vref}
.param iload = 0
.param cbig = 1e-18 lbrk = 1e-9 cinj = 1e-18
.param acx = 1 acv = 0
Vsup vin 0 {vdd}
Ven en 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cl vout 0 200p
Cho vout 0 {cbig}
Il vout 0 {iload}
Lbrk vout inn {lbrk}
Cinj inn inj {cinj}
Vinj inj 0 dc 0 ac {acv}
Ii 0 x dc 0 ac {acx}
Xc vin 0 vout vref inn x vset xr en f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 emeld_core_frozen
.save all @n.xc.xfvf.xmpa.nsg13_lv_pmos[ids]
.control
set num_threads=1

* OPERATING POINT
op
foreach n vout x vset xr xc.xfvf.f xc.xfvf.m xc.xfvf.ud xc.xfvf.y xc.xfvf.dmp xc.xfvf.a xc.xfvf.ag xc.xfvf.pg xc.cn xc.nb xc.pb xc.xea.cs xc.xea.sp xc.xea.sn xc.xea.d1 xc.xea.k xc.xea.kb xc.xea.lift xc.xea.cmpw xc.xea.u xc.xea.ub xc.xea.q
  let vv = v($n)
  echo "node $n $&vv"
end
foreach d xmpa xm2 xmpl xmux xmpm xmmp xmpxu xmud
  let i = @n.xc.xfvf.{$d}.nsg13_lv_pmos[ids]*1e6
  let g = @n.xc.xfvf.{$d}.nsg13_lv_pmos[gm]*1e6
  let o = @n.xc.xfvf.{$d}.nsg13_lv_pmos[gds]*1e6
  echo "pmos $d ids_ua $&i gm_us $&g gds_us $&o"
end
foreach d xmbld xm3 xmfs xmfd xmfu xmnx xmz xmnb xman xmms
  let i = @n.xc.xfvf.{$d}.nsg13_lv_nmos[ids]*1e6
  let g = @n.xc.xfvf.{$d}.nsg13_lv_nmos[gm]*1e6
  let o = @n.xc.xfvf.{$d}.nsg13_lv_nmos[gds]*1e6
  echo "nmos $d ids_ua $&i gm_us $&g gds_us $&o"
end
foreach d xmp1 xmp2 xmt xmrv xmksw xmk
  let i = @n.xc.xea.{$d}.nsg13_lv_pmos[ids]*1e6
  let g = @n.xc.xea.{$d}.nsg13_lv_pmos[gm]*1e6
  let o = @n.xc.xea.{$d}.nsg13_lv_pmos[gds]*1e6
  echo "ea pmos $d ids_ua $&i gm_us $&g gds_us $&o"
end
foreach d xmc2 xmn2 xmpre xmud
  let i = @n.xc.xea.{$d}.nsg13_lv_nmos[ids]*1e6
  let g = @n.xc.xea.{$d}.nsg13_lv_nmos[gm]*1e6
  let o = @n.xc.xea.{$d}.nsg13_lv_nmos[gds]*1e6
  echo "ea nmos $d ids_ua $&i gm_us $&g gds_us $&o"
end
let itot = -i(vsup)*1e6
echo "iq_ua $&itot"

* LOOP 1 (loop 2 closed through the 1 nH)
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
let fr = real({$pc}.frequency)

* LOOP 1 CROSSINGS: lowest margin, highest frequency
set pmmin = 360
set ugf = 0
let mg = abs(t)
let pg = 57.29578*cph(t)
let fq = real(frequency)
let j = 1
while j lt length(mg)
  if mg[j-1] ge 1
    if mg[j] lt 1
      let pmx = 180 + pg[j]
      if pmx gt 180
        let pmx = pmx - 360
      end
      if pmx lt $pmmin
        set pmmin = $&pmx
      end
      let fx = fq[j]
      if fx gt $ugf
        set ugf = $&fx
      end
    end
  end
  let j = j + 1
end
let ugfm = $ugf / 1e6
echo "pm1_deg = $pmmin"
echo "ugf1_mhz = $&ugfm"
echo "LOOP 1"
let j = 0
while j lt length(fr)
  let a1 = fr[j]
  let a2 = mag[j]
  let a3 = ph[j]
  let a4 = zc[j]
  echo "f $&a1 tdb $&a2 ph $&a3 zxc $&a4"
  let j = j + 4
end

* LOOP 2 (broken at INN)
alterparam cbig = 1e-18
alterparam lbrk = 1e9
alterparam cinj = 1
alterparam acx = 0
alterparam acv = 1
reset
ac dec 20 10 1g
let t2 = -v(vout)/v(inn)
let mag2 = db(t2)
let ph2 = 57.29578*cph(t2)
let fr2 = real(frequency)

* LOOP 2 CROSSINGS
set pmmin = 360
set ugf = 0
let mg = abs(t2)
let pg = 57.29578*cph(t2)
let fq = real(frequency)
let j = 1
while j lt length(mg)
  if mg[j-1] ge 1
    if mg[j] lt 1
      let pmx = 180 + pg[j]
      if pmx gt 180
        let pmx = pmx - 360
      end
      if pmx lt $pmmin
        set pmmin = $&pmx
      end
      let fx = fq[j]
      if fx gt $ugf
        set ugf = $&fx
      end
    end
  end
  let j = j + 1
end
let ugfm = $ugf / 1e6
echo "pm2_deg = $pmmin"
echo "ugf2_mhz = $&ugfm"
echo "LOOP 2"
let j = 0
while j lt length(fr2)
  let a1 = fr2[j]
  let a2 = mag2[j]
  let a3 = ph2[j]
  let a5 = db(v(vset)[j]/v(inn)[j])
  echo "f $&a1 tdb $&a2 ph $&a3 vset_db $&a5"
  let j = j + 4
end
.endc
.end
