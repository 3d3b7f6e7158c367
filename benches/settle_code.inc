* settle_code.inc: control lines that find the settled code for the deck's load
* The smallest code n = 16 nc + nf at which the replica says IA <= IA_DC, XR below VIN/2 (CF's
* logic threshold), by bisection over 0..272 on the sources of benches/frozen_code.inc. Leaves the
* code there (the next analysis runs at it) and sets $ncode, $ncv, $nfv. Loop state is kept in
* `set`, since ngspice forgets `let` vectors at each new analysis.
set lo = 0
set hi = 272
alterparam nc = 0
alterparam nf = 0
reset
op
let xr0 = v(xr) - vhalf
if xr0 lt 0
  set hi = 0
end
let span = $hi - $lo
while span gt 1
  let mid = floor(($lo + $hi) / 2)
  let ncv = floor(mid / 16)
  let nfv = mid - 16 * ncv
  set mid = $&mid
  set ncv = $&ncv
  set nfv = $&nfv
  alterparam nc = $ncv
  alterparam nf = $nfv
  reset
  op
  let above = v(xr) - vhalf
  if above lt 0
    set hi = $mid
  else
    set lo = $mid
  end
  let span = $hi - $lo
end
let ncv = floor($hi / 16)
let nfv = $hi - 16 * ncv
set ncode = $hi
set ncv = $&ncv
set nfv = $&nfv
alterparam nc = $ncv
alterparam nf = $nfv
reset
