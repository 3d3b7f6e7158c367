* ea_probe: loop 2's gain at code (0,0) from a nodeset operating point, load {iload}
* Broken at INN as in ea_loop; the nodesets are benches/probe_nodes.inc (see probe_state).
.include benches/emeld_core_frozen.inc
.include benches/frozen_code.inc
.include benches/first_guess.inc
.include benches/probe_nodes.inc
.nodeset v(inn)=0.8995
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
.control
set num_threads=1
ac dec 20 10k 100meg
let t = -v(vout)/v(inn)
let mag = db(t)
let ph = 57.29578*cph(t)
let fr = real(frequency)
let tv = v(vset)/v(inn)
let mv = db(tv)
let pv = 57.29578*cph(tv)
let j = 0
while j lt length(fr)
  let a1 = fr[j]
  let a2 = mag[j]
  let a3 = ph[j]
  let a4 = mv[j]
  let a5 = pv[j]
  echo "f $&a1 t2db $&a2 ph $&a3 vset_db $&a4 vset_ph $&a5"
  let j = j + 1
end
op
let it = @n.xc.xea.xmt.nsg13_lv_pmos[ids]*1e6
let ib = @n.xc.xea.xmtb.nsg13_lv_pmos[ids]*1e6
let vq = v(xc.xea.q)
echo "tail_ua $&it boost_ua $&ib q $&vq"
.endc
.end
