* settle_code.inc: control lines (inlined into a deck's .control) that find the settled code for
* the deck's load: the smallest code n = 16 nc + nf (units) at which the replica says IA <= IA_DC,
* i.e. XR below NB (the level CF compares it with), by bisection over 0..272 with the code sources of benches/frozen_code.inc.
* Leaves the code there (alterparam; the next analysis runs at it) and sets $ncode, $ncv, $nfv.
* ngspice forgets `let` vectors at each new analysis, so the search keeps its state in `set`.
set lo = 0
set hi = 272
alterparam nc = 0
alterparam nf = 0
reset
op
let xr0 = v(xr) - v(xc.nb)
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
  let above = v(xr) - v(xc.nb)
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
