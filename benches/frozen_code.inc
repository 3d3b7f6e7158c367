* frozen_code.inc: code sources F0..F15, C0..C15 (thermometer, nf and nc units on)
* nf and nc are set by the deck (alterparam); vhalf is CF's threshold for settle_code.inc.
.param nf = 0 nc = 0
.csparam vhalf = {vdd/2}
VF0 f0 0 {(nf > 0) ? vdd : 0}
VF1 f1 0 {(nf > 1) ? vdd : 0}
VF2 f2 0 {(nf > 2) ? vdd : 0}
VF3 f3 0 {(nf > 3) ? vdd : 0}
VF4 f4 0 {(nf > 4) ? vdd : 0}
VF5 f5 0 {(nf > 5) ? vdd : 0}
VF6 f6 0 {(nf > 6) ? vdd : 0}
VF7 f7 0 {(nf > 7) ? vdd : 0}
VF8 f8 0 {(nf > 8) ? vdd : 0}
VF9 f9 0 {(nf > 9) ? vdd : 0}
VF10 f10 0 {(nf > 10) ? vdd : 0}
VF11 f11 0 {(nf > 11) ? vdd : 0}
VF12 f12 0 {(nf > 12) ? vdd : 0}
VF13 f13 0 {(nf > 13) ? vdd : 0}
VF14 f14 0 {(nf > 14) ? vdd : 0}
VF15 f15 0 {(nf > 15) ? vdd : 0}
VC0 c0 0 {(nc > 0) ? vdd : 0}
VC1 c1 0 {(nc > 1) ? vdd : 0}
VC2 c2 0 {(nc > 2) ? vdd : 0}
VC3 c3 0 {(nc > 3) ? vdd : 0}
VC4 c4 0 {(nc > 4) ? vdd : 0}
VC5 c5 0 {(nc > 5) ? vdd : 0}
VC6 c6 0 {(nc > 6) ? vdd : 0}
VC7 c7 0 {(nc > 7) ? vdd : 0}
VC8 c8 0 {(nc > 8) ? vdd : 0}
VC9 c9 0 {(nc > 9) ? vdd : 0}
VC10 c10 0 {(nc > 10) ? vdd : 0}
VC11 c11 0 {(nc > 11) ? vdd : 0}
VC12 c12 0 {(nc > 12) ? vdd : 0}
VC13 c13 0 {(nc > 13) ? vdd : 0}
VC14 c14 0 {(nc > 14) ? vdd : 0}
VC15 c15 0 {(nc > 15) ? vdd : 0}
