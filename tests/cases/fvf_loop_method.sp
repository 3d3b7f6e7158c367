* fvf_loop_method: known-answer test of the loop-gain method of benches/fvf_loop.sp.
* A two-node loop of ideal elements shaped like the FVF (X: 50 kohm || 1.5 pF, driven by
* 0.1 mS x v(VOUT); VOUT: 10 kohm || 200 pF, driven by -50 mS x v(X); 0.1 pF from X to VOUT).
* Its exact return ratio is taken by breaking the control input of the 50 mS source (copy 3);
* the bench's method is T = Z_X(VOUT held by 1 F) / Z_X(closed) - 1 (copies 1 and 2).
* Prints the unity-gain frequency and phase margin by both, and their differences, which must be
* under 1 % and 0.5 deg; the loop's own PM (about 13 deg) is not what is tested.
GX1 x1 0 v1 0 -1e-4
RX1 x1 0 50k
CX1 x1 0 1.5p
CGD1 x1 v1 0.1p
GA1 v1 0 x1 0 0.05
RO1 v1 0 10k
CL1 v1 0 200p
I1 0 x1 dc 0 ac 1
GX2 x2 0 v2 0 -1e-4
RX2 x2 0 50k
CX2 x2 0 1.5p
CGD2 x2 v2 0.1p
GA2 v2 0 x2 0 0.05
RO2 v2 0 10k
CL2 v2 0 200p
CH2 v2 0 1
I2 0 x2 dc 0 ac 1
GX3 x3 0 v3 0 -1e-4
RX3 x3 0 50k
CX3 x3 0 1.5p
CGD3 x3 v3 0.1p
GA3 v3 0 xt 0 0.05
VT xt 0 dc 0 ac 1
RO3 v3 0 10k
CL3 v3 0 200p
.control
set num_threads=1
ac dec 100 1k 10g
let t1 = v(x2)/v(x1) - 1
let t3 = -v(x3)
let tdb1 = db(t1)
let tdb3 = db(t3)
let ph1 = 57.29578*cph(t1)
let ph3 = 57.29578*cph(t3)
meas ac u1 when tdb1=0
meas ac u3 when tdb3=0
meas ac p1 find ph1 when tdb1=0
meas ac p3 find ph3 when tdb3=0
let ugf_err_pct = 100*abs(u1-u3)/u3
let pm_err_deg = abs(p1-p3)
let pm_exact_deg = 180 + p3
echo "ugf_err_pct = $&ugf_err_pct"
echo "pm_err_deg = $&pm_err_deg"
echo "pm_exact_deg = $&pm_exact_deg"
.endc
.end
