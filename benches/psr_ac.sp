* psr_ac: small-signal supply rejection and loop 1 of the frozen-code core at load {iload}
* Code {ncode} units (16 nc + nf); a negative ncode takes the settled code of benches/settle_code.inc.
* Every run has the same circuit (the runs switch the AC sources with alter), so an operating
* point that falls back to the transient search still serves. Prints loop 1's return ratio at X
* with its crossings, the gain from VOUT to X at 1 MHz, psr_ac_db = -20 log10 |VOUT / VIN| at
* 1 MHz, and loop 1's devices.
.include benches/emeld_core_frozen.inc
.include benches/frozen_code.inc
.include benches/core_op.inc
.param iload = 0.01
.param ncode = -1
.csparam ncodec = {ncode}
Vsup vin 0 dc {vdd} ac 0
Ven en 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p
Cl vout 0 200p
* VSET held by 1 F ({cvs} = 1) takes loop 2 out
.param cvs = 1e-18
.nodeset v(xc.xfvf.vsetu)=0.45
Cvs vset 0 {cvs}
Il vout 0 {iload}
Xc vin 0 vout vref vout x vset xr en f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 emeld_core_frozen
Ii 0 x dc 0 ac 1
Iv 0 vout dc 0 ac 0
.save all
.control
set num_threads=1

* CODE
if ncodec lt 0
  .include benches/settle_code.inc
else
  let ncv = floor(ncodec / 16)
  let nfv = ncodec - 16 * ncv
  set ncode = "$&ncodec"
  set ncv = $&ncv
  set nfv = $&nfv
  alterparam nc = $ncv
  alterparam nf = $nfv
  reset
end
echo "code_units = $ncode"

* OPERATING POINT
op
let vx = v(x)
let vs = v(vset)
let vf = v(xc.xfvf.f)
let vo = v(vout)
echo "op vout $&vo x $&vx vset $&vs f $&vf"
foreach d xmpa xm2 xmpl
  let i = @n.xc.xfvf.{$d}.nsg13_lv_pmos[ids]*1e6
  let g = @n.xc.xfvf.{$d}.nsg13_lv_pmos[gm]*1e6
  let o = @n.xc.xfvf.{$d}.nsg13_lv_pmos[gds]*1e6
  echo "pmos $d ids_ua $&i gm_us $&g gds_us $&o"
end
foreach d xm3 xmnb xmfs xmnx xmbld
  let i = @n.xc.xfvf.{$d}.nsg13_lv_nmos[ids]*1e6
  let g = @n.xc.xfvf.{$d}.nsg13_lv_nmos[gm]*1e6
  let o = @n.xc.xfvf.{$d}.nsg13_lv_nmos[gds]*1e6
  echo "nmos $d ids_ua $&i gm_us $&g gds_us $&o"
end
let iin = -i(vsup)*1e3
echo "iin_ma $&iin"

* RETURN RATIO AT X
* T = -(X / VOUT with a current into VOUT) (VOUT / X with a current into X), which equals
* fvf_loop's impedance ratio Z_X(VOUT held) / Z_X - 1 and needs no second operating point.
ac dec 50 10k 1g
set px = $curplot
alter ii acmag = 0
alter iv acmag = 1
ac dec 50 10k 1g
set pv = $curplot
let t = -({$pv}.v(x)/{$pv}.v(vout))*({$px}.v(vout)/{$px}.v(x))
let mag = abs(t)
let ph = 57.29578*cph(t)
let gmag = abs({$pv}.v(x)/{$pv}.v(vout))
let fr = real({$px}.frequency)
let j = 1
while j lt length(mag)
  if mag[j-1] ge 1
    if mag[j] lt 1
      let pmx = 180 + ph[j]
      if pmx gt 180
        let pmx = pmx - 360
      end
      let fx = fr[j]/1e6
      echo "crossing_mhz $&fx pm_deg $&pmx"
    end
  end
  let j = j + 1
end
let j = 0
while j lt length(mag)
  let a1 = fr[j]
  let a2 = mag[j]
  let a3 = ph[j]
  let a4 = gmag[j]
  echo "f $&a1 t $&a2 ph $&a3 x_over_vout $&a4"
  let j = j + 10
end
ac lin 1 1meg 1meg
let g1 = abs(v(x)/v(vout))
echo "loop1_gain_1mhz = $&g1"

* SUPPLY REJECTION
alter iv acmag = 0
alter vsup acmag = 1
ac dec 10 100k 100meg
let pdb = -db(v(vout))
let rx = abs(v(x)/v(vin))
let j = 0
while j lt length(pdb)
  let a1 = real(frequency[j])
  let a2 = pdb[j]
  let a3 = rx[j]
  echo "psr f $&a1 db $&a2 x_over_vin $&a3"
  let j = j + 1
end
ac lin 1 1meg 1meg
let p1 = -db(v(vout))
let ivin = abs(i(vsup))*1e3
echo "psr_ac_db = $&p1"
echo "vin_current_ma_per_v = $&ivin"
.endc
.end
