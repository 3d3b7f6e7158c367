* wake_frozen: wake of the analog core at code (0,0) (benches/emeld_core_frozen.inc, no controller)
.include benches/emeld_core_frozen.inc
.param rload = 1e12

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p
Ven ens 0 pwl(0 0 100n 0 105n {vdd})
Ren ens en 1k

* LANE
Cl vout 0 200p
Rl vout 0 {rload}

.ic v(vout)=0
* code (0,0): every array bit low
Xc vin 0 vout vref vout x vset xr en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 emeld_core_frozen
.save v(vin) v(vout) v(vset) v(x) v(en) v(vref) v(xc.done) v(xc.xea.ss) v(xc.xea.sp) v(xc.pb)
.control
set num_threads=1
set tstop = 5u
foreach rl 1e12 180
  alterparam rload = $rl
  reset
  if $rl eq 180
    set tag = "5ma"
    set wfile = wake_frozen_5ma.dat
  else
    set tag = "0ma"
    set wfile = wake_frozen_0ma.dat
  end
  tran 2n $tstop 0 5n

  * final value and band
  let half = 0.5 * v(vin)[0]
  meas tran ten when v(en)=$&half rise=1
  meas tran vfinal avg v(vout) from=4.5u to=$tstop
  meas tran vsetfinal avg v(vset) from=4.5u to=$tstop
  meas tran vpk max v(vout)
  let dev = abs(v(vout) - vfinal)
  meas tran tset when dev=0.01 cross=last
  meas tran tvlow when v(vset)=$&vsetfinal fall=1
  meas tran vsetpk max v(vset) from=$&tvlow to=$tstop
  meas tran tdone when v(xc.done)=$&half rise=1
  meas tran vrefmax max v(vref) from=0.5u to=$tstop
  meas tran vrefmin min v(vref) from=0.5u to=$tstop

  let vr = v(vref)[length(v(vref))-1]
  let pk = (vpk - vr) * 1000
  let ts = (tset - ten) * 1e6
  let sp = vsetpk * 1000
  let td = (tdone - ten) * 1e6
  echo "vout_peak_mv_$tag = $&pk"
  echo "wake_us_$tag = $&ts"
  echo "vset_peak_mv_$tag = $&sp"
  echo "done_us_$tag = $&td"
  let vsf = vsetfinal * 1000
  let kick = (vrefmax - vrefmin) * 1000
  echo "vref_kick_mv_$tag = $&kick"
  echo "vset_final_mv_$tag = $&vsf"
  wrdata $wfile v(vout) v(vset) v(x) v(en) v(xc.done) v(xc.xea.ss) v(xc.xea.sp) v(xc.pb) v(vref)
end
.endc
.end
