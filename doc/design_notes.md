# EMELD design notes

Each design failure met while building EMELD: what failed, its cause, its fix. Figures are from
`signoff sim` runs of the named bench on the schematic (no layout exists yet), at the corner named.

## Switch arrays and drivers (emeld_sw_fine, emeld_sw_coarse)
- **L = 0.13 um could not meet the unit-current window.** A unit's current rises 4.8x from slow_cold
  to fast_hot; the window (IF >= 35 uA at slow, <= 150 uA at fast) allows 4.3x. Cause: VSD moves
  from 0.1 to 0.3 V and the threshold spreads. Fix: L = 0.18 um (3.95x, and 3x less leakage a um).
  benches/sw_array.sp: IF 35.1 / 79.7 / 138.0 uA at slow_cold / typical / fast_hot.
- **EN low drew 31.6 uA at typical** (benches/sw_array.sp). With the bias still on, each starved pull-down fought the EN
  pull-up. Cause: EN was not in the pull-down path. Fix: an EN NMOS in series; it also cut a driver's
  leakage at fast_hot from 7.4 to 0.2 nA.
- **Gate edges too fast with the real bias** (benches/sw_array.sp, fast_hot). The fine turn-on edge was 29.2 ns at fast_hot, under
  the 30 ns floor. Cause: emeld_bias gives more current hot, and the falling edge was 1.4x faster.
  Fix: fine pull-down NMOS at L = 2.8 um, coarse slew capacitor 13 to 24 fF: edges 37.6 to 82.6 ns.

## Controller (rtl/emeld_ctrl.sv)
- **Outputs unknown in Icarus after reset.** A bench that declares rst_n = 0 gives the asynchronous
  reset no edge, so the flops stay x. Fix (bench): rst_n starts unknown and is driven low at time 0,
  as the adc_bridge does in the cosimulation.

## FVF core (emeld_fvf, emeld_c1, emeld_replica)
- **MPA headroom** (a block operating point of emeld_fvf, slow_cold). 100 um at VSD 125 mV, carries 1.70 mA with X at 0.2 V and 2.63 mA
  with X at 0.1 V. Cause: the 800 um leakage budget caps MPA at 400 um, so X must reach about 0.1 V.
  Fix: the cascode bias holds the fold node at 0.12 to 0.17 V and the fast path pulls X lower still.
- **X could not rise above VOUT (second review, case 1).** A plain FVF leaves MPA at VSG >= 0.3 V at
  fast_hot. Fix: M2's current is folded through an NMOS cascode into X, with a PMOS current-source
  load from VIN; X rests at VIN - 0.10 V at fast_hot, zero load.
- **One fixed resistance at X cannot damp both loads.** 10 mA needs <= 4.5 kohm, zero load >= 8 kohm.
  Fix: 60 kohm rppd in parallel with an NMOS (gate at EN) into 6 pF to VIN: the NMOS conducts more as
  MPA's overdrive rises, so the damping follows the load. benches/fvf_loop.sp: 53.7 to 121 deg.
- **Adaptive M2 bias not used (second review, case 3).** By hand analysis: a sink driven from X
  through an MPr copy is positive feedback on X and can flip the sign of the FVF loop; a code-driven
  bias lags a load step and does nothing at code (0,0). The X damping network above takes its place;
  fvf_loop takes the lower margin of code (0,0) and the settled code at each load.
- **Fast path, first version: 278 mV undershoot** (benches/fvf_fast.sp, typical). The gain stage's output carried about 50 fF of
  L = 1 um gates on 2 uA and slewed at 40 mV/ns. Fix: a class-AB stage with short devices there.
- **A bang-bang boost stage turned on at rest** at typical (VOUT went to VIN) and oscillated at
  fast_hot: its threshold sat too near the resting level. Fix: removed for a proportional pull-down.
- **The X pull-down, driven directly, relied on Vt offset alone.** Its idle current broke the DC
  point at slow_cold and its idle gm made a 30 to 40 MHz crossing (PM 14 to 32 deg at fast_hot). Fix:
  its gate is AC-coupled and its DC level set by a mirror (idle 0.13 uA at every corner).
- **X stuck low after an undershoot** (benches/fvf_fast.sp, typical). The 4 uA pull-up against 6 pF left VOUT at 1.01 V for 0.5 us.
  Fix: a small pull-up of X by the overshoot detector, and the proportional pull-down.
- **Replica XR stuck at 0.495 V at slow_cold** (benches/replica_dc.sp). The replica fold's 0.2 uA margin (1 uA sink against
  0.8 uA source) was lost to the sink's DIBL at low VDS. Fix: source 0.5 uA, M2r 0.5 um wide.
- **Replica unit current 4x the estimate.** The device stack carries about IF/11, not IF/39. Fix: the
  mirror diode set from the measured alpha (benches/replica_dc.sp: alpha 0.22 to 0.26).
- **Fast path short of its target (first cut).** X fell 0.3 V in 3.7 to 4.2 ns at 66 to 88 mV of
  droop; that block bench had ideal bias and VSET and no replica, and its comparator made the
  ringing of review R12.

- **The class-AB fast path, first sizing: 198 mV undershoot** (benches/fvf_fast.sp, typical, code (0,0)).
  The comparator, its inverters and the class-B devices were replaced by a class-AB path: stage A
  drives the X pull-down MNX, and through PG the X pull-up MPXU and the output sink MNS. At 2 uA the
  stage's output carried a 20 um drain and a 96 fF coupling capacitor, and X took 6.8 ns to fall
  0.3 V. Fix: a 6 um input device, AG coupled from A through 63 fF, and the stage at 4.5 uA
  (fast-path idle 5.8 uA in all). The figure is still 132 to 177 mV at typical (open, below).
- **10 mA settled code crossed over at 32 to 40 MHz, PM 16 to 31 deg** (benches/fvf_loop.sp,
  typical, 10 mA). With the damping off, X was dominant as planned, but the capacitance at X was
  only 0.54 pF (from Z_X at 1 GHz), not the 1.5 pF estimated, and the fast path's idle
  transconductance was four times M2's. Fix: fast-path idle currents of 0.1 to 0.2 uA and 1 pF
  of MIM from X to VIN: 51.5 deg at 16.6 MHz, loop gain from VOUT to X 6.8 at 1 MHz.
- **A derivative fast path let VOUT collapse** (benches/fvf_fast.sp, typical). With a 30 kohm
  rppd in place of stage A's pseudo-resistor feedback, A follows only the rate of VOUT; once the
  droop stopped falling, X was held by the damping capacitor's charge and the fold's 4 uA, and
  VOUT fell below 0 V. Taken back; the stage keeps its Mohm feedback.
- **slow_cold operating point settled with VOUT at 0.41 V** (frozen-code core, 0 mA). The PG
  and AG pseudo-resistors had gates at NB and PB; at ss, -20 C they did not conduct, PG floated low
  and MPXU held X up against the fold. The nodesets also put PB and X above VIN's working levels
  at VIN = 1.0 V. Fix: pseudo-resistor gates at the rails, nodesets relative to vdd.
- **fvf_loop printed a phase margin of 385 deg.** The margin 180 + phase was not wrapped. Fix:
  margins above 180 deg are taken less 360.
- **IA_DC(0) was 0.2 mA** (review R20). Fix: IREP0 of 15 NB units; benches/replica_dc.sp with
  emeld_bias: 2.29 / 1.78 / 2.80 mA at typical / slow_cold / fast_hot.
- **Fast path short (open).** benches/fvf_fast.sp, code (0,0): undershoot 177 / 207 / 158 mV,
  overshoot 177 / 88 / 280 mV, ring 83 / 28 / 136 mVpp at typical / slow_cold / fast_hot. The stage
  swings A rail to rail within 2 ns, X overshoots to about 0.16 V, and VOUT rings at 20 to 50 MHz.
  On a release, A can fall only about 0.35 V, so PG falls 0.25 V and MPXU lifts X slowly. After the
  0 to 10 mA edge X is pulled back by the damping capacitor CZ, which still holds X's zero-load
  level, and only the fold's 4 uA recharges it. To be tried: a lower stage gain with a limited
  MNX current, CZ precharged to X's level through a follower, a stronger fold while VOUT is out of
  band.

## Error amplifier and bias (emeld_ea, emeld_bias)

- **Supply rejection short at every corner (open).** benches/psr_frozen.sp at the 10 mA settled
  code: 11.6 / 4.1 / 4.9 dB at typical / slow_cold / fast_hot (codes 80, 192, 44 units); fvf_loop
  gives loop 1's gain from VOUT to X at 1 MHz of 6.1 / 6.6 / 1.4. At fast_hot the 10 mA code has
  only two coarse units, so C3 leaves the damping on and X is held near 5 kohm. At slow_cold the
  gain is half of what 16 dB needs, and there, as at typical, the ripple exceeds what eq. (1)
  predicts from the measured gain, so a second path from VIN to VOUT is left (suspects: VSET
  through the amplifier's compensation, the fast path's bias nodes). Next: damping switched by
  array current rather than one coarse bit, and M2's fold bias rising with the code.

- **FVF margin 42 deg at fast_hot, 1 mA (open).** benches/fvf_loop.sp with the fast path's idle
  gain in the loop: 59.1 / 59.3 / 61.8 deg at typical, 57.0 / 62.0 / 96.0 deg at slow_cold and
  48.9 / 42.2 / 70.8 deg at fast_hot (0 / 1 / 10 mA). At fast_hot, 1 mA, the crossing sits at
  13 MHz, where MZ's resistance at X has not fallen far enough. The slow_cold operating point now
  converges at every load.
- **Wake (open).** X is still released only by the fold's 4 uA into the damping capacitor.

- **Nothing sank a sustained excess at VOUT.** In a whole-circuit run at zero load VOUT went
  through a relaxation cycle every 1.5 us and came back from VIN only on the 20 uA bleed; the
  PG-driven sink was AC-coupled and forgot the excess within 0.1 us. Fix: a DC-coupled class-AB
  sink from the fold. Once I2 passes Ib, M3 turns off and F rises onto a diode MFD mirrored 1:240
  into MFS at VOUT, and 1:4 through a PMOS mirror into X (MUX). benches/fvf_fast.sp: MFS idles
  at 0.4 nA at slow_cold but 23.5 uA at fast_hot, where F rests at 0.19 V on a hot, low-threshold
  diode, and benches/fvf_loop.sp at fast_hot, 1 mA, fell from 42.2 to 25.8 deg. Open: F's rest
  level and the diode's threshold need a wider gap (K = 60 cut the idle to about 6 uA).
- **The fold sink barely acts after a release** (benches/fvf_fast.sp, typical, 10 to 1 mA). It
  peaked at 2 mA: F must charge the 120 um sink gate from the excess of I2 over Ib, about 5 ns,
  and the amplifier's VSET clamp trips at the same I2 (its copy of M2 switches at I2 = 8 uA, which
  is Ib) and lifts VSET by 44 mV within 150 ns, so M2 loses the overdrive the sink needs and VOUT
  settles 50 to 70 mV high for microseconds. Open: the clamp's threshold must sit above the
  sink's range (I2 of about 40 uA).
- **The damping network holds X back** (benches/fvf_fast.sp, typical). After either edge X
  follows CZ (6 pF through MZ, strongly on with X low) rather than the fast path: on a release X
  climbs from 0.39 to 0.6 V in 100 ns with X - Y under 50 mV, so MPA stays on. Driving Y with
  copies of the X pull-down and pull-ups (3.5x) took that hold-back away, and the fast path then
  rang at 20 to 40 MHz, 117 and 179 mVpp: the hold-back is also what damps the fast path's
  large-signal loop. Taken back; the fast path needs its own large-signal damping first.
- **Stronger fast path cost the zero-load margin** (benches/fvf_loop.sp, typical, 0 mA). Stage A
  at 9 uA, 300 fF into AG and MNX 4u (first-cut sizes) took the undershoot from 177 to 128 mV
  and kept 60.9 deg. With C1 at 2 pF, MNX 8u and its idle at 0.2 uA the undershoot fell to
  111 mV but the margin to 25 deg (44 deg with the idle at 0.08 uA): the fast path's idle gain
  into X was twice M2's. Kept at the first-cut sizes.

## Error amplifier, bias, comparators (emeld_ea, emeld_bias, emeld_cmp, emeld_cmp_win)
- **EA gain stuck near 34.5 dB** (benches/ea_open.sp, typical). An uncascoded 5T: an lv NMOS has an Early voltage of 1 to 4 V at any
  length. Fix: a low-voltage cascode on the NMOS mirror.
- **Cascode mirror in triode (38 dB, benches/ea_open.sp, typical).** Biased only by its own two voltages, the bottom devices sat at
  VDS 0.13 V. Fix: a separate cascode bias diode.
- **NMOS pair not possible, PMOS pair chosen.** The plan's NMOS pair behind a level shift; the pair
  in the built amplifier is PMOS (40/4 um, gm/ID about 23) with an NMOS cascoded mirror, behind matched
  NMOS source followers (4/20 um, about 0.4 V shift). With 2/40 um followers the shift was 0.56 V and
  at fast_hot the pair had 0.18 V of VSD (38.5 dB, offset -3 mV).
- **EA systematic offset -3.1 mV** (benches/ea_open.sp, typical). A weakly inverted mirror put the diode-side cascode in triode.
  Fix: mirror at 6/10 um.
- **Slow wake (VSET settling 1.8 us, benches/ea_open.sp, typical).** The precharge switch sat above its diode with little drive,
  and the follower outputs floated to VIN while EN was low. Fix: diode at OUT with the switch at VSS,
  and the precharge pulse also pulls the followers down (VSET settles in 0.43 to 0.51 us).
- **ea_open transient stopped on 'timestep too small'** at slow_cold: the 1 GH / 1 F break elements
  with uic. Fix: start from the EN-low operating point and shrink the elements before tran.
- **Bias reference read 40% high** (benches/bias_startup.sp, typical) with the consumer's drain at VIN (NMOS DIBL). Fix: the bench
  measures consumers at mid-rail.
- **EA gain 49.6 to 54.8 dB against a 60 dB target** (benches/ea_open.sp at typical, slow_cold and fast_hot). The PMOS pair's own output resistance limits
  it and a telescopic cascode has no headroom at 1.0 V. Open.

## Comparators (emeld_cmp_win, emeld_cf)
- **Comparator hysteresis 14 mV** (first cut, benches/cmp.sp, typical). A latch gate hung on one
  regeneration node, so its load depended on the stored state. Fix: identical NAND2 isolation
  gates feeding a NOR SR latch (2.8 mV left). The SR latch is kept in emeld_cmp_win.
- **StrongARM kick collapsed the window (review R11).** The first cut's CH and CL put VREF on a
  latch input, and the kick moved the bench's VREF pin by -56 / +53 mV each clock: CH tripped at
  VREF + 0 mV. CF's StrongARM on NB kicked every current source. Fix: CH and CL take VOUT and VREF
  on a continuous two-stage preamplifier ahead of the latch, and CF became a Schmitt trigger into
  a static flip-flop on XR alone (emeld_cf). benches/window_trip.sp: 0.11 / 0.03 / 0.17 mVpp on
  the VREF pin at typical / slow_cold / fast_hot.
- **A width ratio alone made W PTAT.** A 2:3 pair of equal devices gave 15.2 / 12.2 / 19.1 mV at
  typical / slow_cold / fast_hot (a DC sweep of the preamplifier on the real bias). Cause: n UT
  ln(ratio). Fix: the INN device is also longer (6/3 um against 7.9/3.5 um), and its lower
  threshold at long L falls with temperature: window_trip gives 15.2 / 15.2 / 15.2 mV for CH.
- **The latch kicked the preamplifier into VREF: 5.9 mVpp** (window_trip, typical, one stage).
  The latch inputs' channel charge moved the preamplifier outputs by 0.25 to 0.4 V at each clock
  edge, and the pair's gate-drain capacitance carried it to VREF. Fix: latch inputs of 0.5/0.5 um,
  a weak tail and weak precharge (TS falls in about 4 ns), long triode loads whose channel holds
  the outputs: 0.5 mVpp.
- **VREF kick 1.0 mVpp at fast_hot** (window_trip). The linear load's full swing left the VREF
  device at VDS 0.05 V, in triode, where half its channel capacitance sits at the drain. Fix: a
  lower load resistance, for 0.15 V of headroom at full swing.
- **Mismatch: W from 7.7 to 23.2 mV** in six mismatch samples at typical (window_trip with the kit's
  mismatch models, one preamplifier stage). A single stage has a gain of about 3.4, since its
  swing is bounded by the pair's headroom, and the latch pair's 11 mV sigma stayed at 3 mV at the
  input. Fix: a second stage of the same kind (gain about 12 in all): ten samples gave a mean of
  15.5 mV and a sigma of 1.8 mV over CH and CL, 10.2 to 20.8 mV at 3 sigma.
- **window_trip stopped on 'timestep too small' at a clock edge** (fast_hot and once at typical,
  trouble at the supply node), with a 20 ns maximum step. A 10 pF rail capacitor, a larger gmin,
  rshunt and itl4 did not help; a 5 or 10 ns maximum step, or trapezoidal integration, did. The
  bench runs with a 10 ns maximum step. Cause not found.
- **CF drew 8.2 uA with EN low** (benches/cf_sample.sp, typical). The slave's keeper, a weak
  inverter from NAND(S, EN), fought the pass gate whenever EN was low. Fix: clocked keepers, off
  while their pass gate drives: 34 nA with EN low, from the clock alone.
- **CF's hysteresis 0.41 to 0.70 V** (cf_sample at typical and slow_cold). The Schmitt trigger's
  output had to overwrite the master's weak keeper through the pass gate. Fix: the clocked
  keeper above, and a stronger NMOS stack: CF rises at 0.60 / 0.65 / 0.57 VIN and falls at 0.42 /
  0.35 / 0.45 VIN (typical / slow_cold / fast_hot).

## Whole circuit
- **CF asked for more current when the arrays overdrove VOUT.** With the code above the load, VOUT
  rises, the error amplifier pulls VSET to about 0 V, and XR, at its low level of 0.05 V, sat above
  VSET: CF voted up (found by an operating-point sweep of the frozen-code core, typical, 1 mA: XR
  0.0496 V, VSET 0.001 V at code (1,0)). Cause: the plan compared XR with VSET, which is not a fixed
  level. Fix: CF compares XR with NB (about 0.3 V), a fixed level inside XR's rail-to-rail swing.
- **Loop 2 rang at 10 deg of margin.** benches/ea_loop.sp (whole analog core, typical) gave 10 deg
  at 1 mA with 1.5 pF of compensation: the amplifier's own second pole (about 1.6 MHz) sat near the
  loop's 1.4 MHz crossing. With 6 pF, 46 to 53 deg at 1 and 10 mA but 9 deg at zero load. Cause at
  zero load: MPA carried only the fold's few uA, so the FVF, the follower inside loop 2, crossed
  over at 0.56 MHz. Fix: a 20 uA minimum MPA current (a 16-unit NB sink at VOUT in emeld_fvf) and
  9 pF of compensation: ea_loop 60 / 65 / 58 deg at 0 / 1 / 10 mA, typical.
- **VSET wound to 0 V while the arrays overdrove VOUT, then VOUT dipped.** With one coarse unit too
  many at zero load VOUT rose to VIN, the amplifier pulled VSET to 0 V, and when the code came down
  M2 held VOUT near VSET + VSG2 until VSET slewed back (2 uA into 9 pF): VOUT fell to 0.82 V, CL
  tripped, and a 2.5 us CL/CH cycle followed (load_step, typical). Fix (review R7, "clamped to its
  working range"): a clamp in emeld_ea holds VSET >= VOUT - VSG2 - about 25 mV (a 1/4-width copy
  of M2 from VOUT against 2 uA, which switches 4 uA into VSET); a frozen-code step bench (one coarse
  unit over a 1 mA load for 1 us) then showed no dip on recovery.
- **Window trips during wake stepped the code into an empty lane.** VOUT rises from 0 V at wake,
  so CL tripped on the first decisions and the coarse code rose at zero load (load_step, typical).
  Fix: the controller discards the first five decisions after release (1 us, the wake hold), the
  plan's "first decision discarded" widened; tests/rtl/tb_ctrl_smoke.sv checks it. Replaced later
  by the start-done signal (see the wake section below): the controller now discards only the first
  decision.
- **Wake is slow: X starts at VIN.** With EN low X is held at VIN; at wake the fold pulls it down with
  4 uA into the 6 pF damping capacitor, so MPA starts conducting after about 0.8 us and VOUT reaches
  its band late (wake, typical: 4.3 us against 3 us). Open: listed in signoff/pending.
- **Supply rejection far short.** psr, typical: 6.7 dB at 1 MHz against 16 dB: the FVF's loop gain at
  1 MHz (crossover 10 to 17 MHz) leaves an output impedance of about 10 ohm against the arrays'
  VIN-modulated current (about 2 mApp). Open: listed in signoff/pending.
- **Zero-load wake drives VOUT to VIN (open).** load_step, typical, with the VSET clamp and the
  wake hold: the code stays at (0,0), yet VOUT passes VREF during wake, reaches VIN and comes down
  only through the 20 uA minimum current (back in band by 3.5 us; err0 131 mV over 2 to 6 us). The
  fast path bursts at about 20 MHz while VOUT rises. Two attempts, on a 4 us cut of the load_step
  deck (build-only debug deck, typical), did not mend it and were taken back: (1) holding the X
  pull-down's gate (AG) at VSS for 0.4 us after EN, against the kick of A through CAG; (2) a
  10x smaller output sink (1 um). With both and the lane starting from 0 V, VOUT rose to 0.45 V
  in 1.2 us and then sat at VIN to 4 us. Cause not yet found; suspects: the fast path's two
  class-B devices driving each other, and X held low while VOUT is high.
- **A coarse step is not absorbed at 10 mA (open).** load_step, typical: each escalated coarse step
  (1.27 mA, gate edge about 50 ns) lifts VOUT by about 100 mV, CH trips and takes it back, and the
  escalation re-arms: the code climbs by fine steps only (err10 22.9 mV, lco10 33 mV). Cause: X rises
  only on the fold's 4 uA, so MPA cannot hand 1.27 mA over within the gate edge.
- **The digital loop does not take the DC current over (open).** signoff run, load_step at typical:
  at 10 mA the fine code dithers between 3 and 4 units (0.3 mA) and MPA carries about 9.7 mA; the
  frozen-code operating-point search of the same core (benches/settle_code.inc, typical) puts the
  settled code at 100 units. So CF votes down in the running circuit where the replica, at DC,
  says up. Suspects, not yet run apart: CF's decision with XR against NB under the clock, and
  the replica's XR during the fast-path bursts. The analog loop holds VOUT meanwhile (err10
  3.5 mV at typical), which is why the 10 mA rows are close while the integral loop is not working.
- **Two wake attempts on the error amplifier, taken back.** A frozen-core wake bench (code 0, zero
  load, lane from 0 V, typical) showed the cause of the zero-load overshoot: VOUT ramps for about
  1 us, the amplifier winds VSET up to 0.85 V meanwhile (VOUT is below VREF), and when VOUT passes
  VREF the FVF drives it to VIN. (1) A 3x longer precharge pulse (CD 0.6 pF, 1.2 us) held VSET to
  0.64 V; (2) with a 3x wider precharge diode as well, 0.58 V: VOUT still reached 1.09 V, then came
  back to 0.88 V by 3 us instead of staying at VIN. Both were taken back before the sign-off run so
  that the recorded figures stand for one design; the precharge level (a PMOS diode carrying the
  amplifier's whole 2 uA) is the part to rework.

## Wake: soft start and start-done (emeld_ea)
The error amplifier's positive input is the lower of VREF's follower output SP and a ramp SS (one
PB unit into 2.2 pF), taken by a quarter-size input device beside MP1. A latch sets start-done once
the ramp has reached SP and VOUT has stayed within about 16 mV of VREF for 0.45 us, or after a
time-out of about 4 us. DONE
(start-done AND READY) holds the controller in reset. Until then the tail carries 2 uA more, VSET
is kept inside a band around VOUT - VSG2, and VSET starts from 0 V. Figures below come from benches/wake_frozen.sp (code (0,0),
lane from 0 V), run on this branch's FVF unless they name the FVF of branch h-fvf.
- **The ramp alone did not stop the wind-up.** With only the soft-start input, VSET still rose to
  0.64 V while VOUT was at 0.3 V (typical, zero load) and VOUT ran to VIN (peak +196 mV). Cause:
  below about 0.4 V the INN follower gives no output (SN sits at 0 V), so the pair compares the ramp
  with 0 V and drives VSET up. X, which starts at VIN, made VOUT lag as well. Fix: until start-done
  an upper clamp (a quarter copy of M2 against 0.25 uA) pulls VSET down with 12 uA when it rises
  about 45 mV above VOUT - VSG2. VSET's peak then fell from 0.66 to 0.44 V at 5 mA, 18 mV above
  its final value.
- **The ramp's slope depended on VOUT.** With MP3 as large as MP1, the ramp ran at 0.27 V/us
  where VOUT stayed above it (h-fvf's FVF) and at 0.55 V/us where VOUT lagged (this branch's FVF),
  both at typical. Cause: the boosted tail
  puts the mirror's diode at 0.55 V, so at low SS the soft-start device sits in triode and its gate
  sees about 1 pF to D1. Fix: MP3 at a quarter of MP1's width, with the comparator's ratio moved to
  keep the same hand-over.
- **Start-done released the controller with VOUT 100 mV low.** With a 1.5 pF ramp, start-done rose
  at 0.26 us with VOUT at 0.78 V (typical, 5 mA, h-fvf's FVF). Cause: the bias current overshoots
  about threefold for the first 0.3 us, so the ramp runs three times fast while SP is still low, and
  X's inrush at EN leaves VOUT below the ramp when it recovers. Fix: 2.2 pF, and a device on SN in
  the start-done comparator that holds the latch until VOUT is within nUT ln 1.6 of VREF. A first
  version of that device, with a 10 mV band, never set the latch at typical, 5 mA, h-fvf's FVF
  (VOUT settled 1.1 mV low). Its comparator output idled at the trip point and the run stopped on 'timestep too
  small'. The band is now 14 to 19 mV, and once the latch is set the SN device is switched out.
- **Start-done fired while VOUT fell through the band.** fast_hot, zero load, h-fvf's FVF: X's
  inrush took VOUT to 1.06 V at EN, and the bias start (about three times its current for 0.3 us)
  pulled SP 90 mV below its final level. Both tests of the comparator passed at 0.43 us while VOUT
  came down through VREF, and VOUT then dipped to 0.836 V. Fix: DO must stay high for 0.4 us before
  the latch sets, and SP lost its precharge pull-down. Start-done then rose at 1.35 us with VOUT at
  0.909 V.
- **With the VOUT test, start-done could wait for ever.** This branch's FVF at slow_cold keeps X
  near VIN and VOUT at 0 V (its non-regulating state, listed in signoff/pending), so start-done
  never rose and the controller stayed in reset. In the first cut the controller, released at
  READY, stepped the coarse code up and the arrays lifted VOUT (wake 5.65 us). Fix: a time-out
  sets the latch as well. A first time-out fed from PB fired at 0.45 us at fast_hot: for the first
  0.5 us after EN the bias runs at many times its current there (PB 0.53 V against 0.82 V), and a
  PB-fed filter passed in 0.1 us for the same reason. Both delays are now long PMOS resistors into
  MIM (about 6 Mohm into 1 pF, and 3 Mohm into 0.2 pF): start-done then rose at 1.38 us at
  fast_hot, zero load, h-fvf's FVF, after VOUT had come back into the band.
- **Start-done kicked SP by 50 mV.** Cutting the comparator's tail and the 4 uA boost at the moment
  the latch was set moved SP by 50 mV and the VREF pin by 3.5 mV (typical). Fix: the comparator
  stays biased (1 uA), and the boost fades through PBW (50 nA into 0.5 pF, about 1 us). The pin then
  moved by 0.53 mV after 0.5 us. A 15 mV dip at EN came from SP's precharge pull-down, which is
  gone now (previous entry).
- **A 6 uA tail overshot at zero load.** With the tail at 6 uA during wake, VOUT went 29 mV above
  VREF at typical, zero load, h-fvf's FVF, after recovering from X's inrush. The boosted loop has
  less margin, and at zero load only the bleed and sink bring VOUT back. Fix: 4 uA (2 uA of boost):
  +10 mV there, at the cost of a 5 mA wake of 2.0 us instead of 1.5 us at slow_cold. The run's
  first peak, +27 mV at 60 ns after EN, is X's inrush, before VSET has any say.
- **After start-done the upper clamp could pull VSET to the floor.** benches/ea_open.sp swing
  sweep at typical (the deck run directly by ngspice in a run folder): with VSH from 0.15 to 0.35 V
  OUT sat at 13 mV instead of 0.75 to 0.55 V, so out_hi_v was 0.524 V and the gain at OUT = 0.7 V
  was -74 dB. Cause: once QB falls MUW cuts MUS, U floats and can settle low while VSET is high,
  and its inverter turns on MUD's 12 uA. Fix: UB = NOR(U, Q), so Q holds the drive off after
  start-done. out_hi_v 0.698 V, gain at 0.7 V 41.4 dB; offset, gain and margin at the working
  point unchanged (-0.39 mV, 48.7 dB, 75.4 deg).
- **The time-out ran on after start-done.** TS kept creeping through MI7's threshold for
  microseconds after the latch had set, and MI7 conducted: ea_open's iq_ua (4.5 to 5 us) was
  8.66 uA. Fix: DONE stops the ramp (a PMOS in series) and clears TS (a long NMOS): 7.15 uA.
- **Clearing the time-out from Q left the latch half set.** Q to TS to TSB and back to Q is three
  inversions around one slow pole, so it has a stable middle state, and ea_open's DC sweep landed
  on it (Q 0.37 V, TS 0.47 V, UB high, OUT 23 mV). Fix: the clear comes from DONE, which follows
  the latch.
- **A strong clear from DONE made the time-out oscillate.** Time-out-only case (ea_open's
  transient instance with INN held at 0.3 V, typical): DONE began to rise as Q crossed the NAND
  threshold, a 0.5/0.13 um clear pulled TS back under MI7's threshold before the latch had
  regenerated, and Q fell again. TS then cycled between 0.37 and 0.44 V and the latch never set.
  Fix: a 0.15/10 um clear, slow against the latch. Start-done by time-out then rises 4.39 us
  after EN (4.38 us before), TS is back at 0 V 1.1 us later, and the amplifier's supply from 7 to
  8 us is 6.36 uA against 7.38 uA before. At slow_cold the same case sets at 6.42 us (6.41 us
  before).
- **Whole circuit with both repairs** (and TC1's reset, below). `signoff sim signoff/emeld.toml
  load_step --corner typical --samples 0`: err0 21.36, err10 13.01, err1 31.38 mV, iq 62.52 uA,
  wake peak 23.77 mV, undershoot 127.6 mV (before: 22.65, 13.01, 31.38, 63.58, 23.77, 128.0).

## Bench traps met (ngspice control language)
- `>` in a control-section `if` is output redirection: it silently wrote files. Use `gt`, `lt`.
- Each `op`, `ac` or `tran` makes a new plot, and `let` vectors of earlier plots are out of reach
  by plain name: keep loop state in `set` variables, and reach an earlier plot's vector as
  `{$name}.v(x)` with the plot's name saved from `$curplot` (plot numbers are not predictable).
- A DC operating point of the whole core with its comparators clocked low (evaluating) did not
  converge and fell back to ngspice's transient operating point (1.5 minutes a point); with the
  clocks held high (precharge, one DC state) it converges directly (16 s a run).
- `rusage` cannot hand its times to `echo`; tools/ngspice_cpu.sh reads the process's CPU time.
- A third instance in benches/ea_open.sp (the time-out case, INN held at 0.3 V) made the
  transient's starting point fail into ngspice's transient search (over 4 CPU-minutes, typical),
  so the time-out case stays a separate probe deck and ea_open keeps its two instances.
- **The loop benches' operating points, and where they landed.** fvf_loop and ea_loop find the
  settled code by a bisection of fresh operating points. At slow_cold most of them failed Newton,
  both gmin steppings and source stepping, and fell into ngspice's transient search (up to 26
  minutes a run in CI). Run one at a time on this branch (`signoff sim -j 1 signoff/emeld.toml
  ea_loop --corner slow_cold --samples 0`, and probe decks cut from its run folders):
  - with this branch's amplifier and no guesses beyond frozen_code.inc's, the slow_cold,
    zero-load point converged with READY low, VSET precharged to 1 mV and VOUT at 0.52 V: the
    bias's READY Schmitt trigger and the start-done latch each have a second DC state, and a loop
    gain measured there is not loop 2's;
  - with guesses on those states, 10 mA still failed at code 204 (X guessed at VIN - 0.4 V); a
    guess of 0.3 V fixed that code and broke code 136, where the transient search then returned
    VOUT 0.94 V, VSET 0.72 V, X 0.03 V, which is not the regulating state;
  - with the guesses and Newton's first pass allowed 1000 iterations instead of 100, every point
    of the bisection converged at slow_cold and typical (benches/core_op.inc, included by both
    benches; tolerances untouched).
  Figures (user CPU of the three loads in one `signoff sim -j 1` run; pm_deg at 0 / 1 / 10 mA):
  ea_loop slow_cold 268 s, 49.6 / 62.3 / 60.2 deg (CI: no crossing / no value / no value, up to
  1800 s a run); ea_loop typical 238 s, 50.9 / 59.9 / 55.0 (CI: no value / 59.9 / 55.0);
  fvf_loop slow_cold 433 s, 56.5 / 64.5 / 94.5 (CI: 18.0 / no value / no value, up to 1586 s);
  fvf_loop typical 398 s, 59.5 / 51.1 / 50.5 (CI: 16.6 / 20.6 / 50.5). Where CI's point had
  converged directly the figure is unchanged (ea 59.9 and 55.0, fvf 50.5 at typical). The FVF's
  16.6 deg is a figure of the transient search's points: the previous revision's cells and deck
  at typical, zero load, run alone, sent every point of the run into that search and gave
  16.61 deg in 338 s; with the guesses the same load gives 59.5 deg with no point in it.
  The previous revision at typical, zero load, ea_loop: the first point was still in the
  search after 3.2 CPU-minutes when we stopped it. fast_hot with the guesses: ea_loop 263 s,
  44.2 / 47.4 / 45.7 deg, fvf_loop 431 s, 42.7 / 26.1 / 55.0 deg, both as in CI. The two benches
  at the three corners now take 34 core-minutes (CI: about 124).

## CPU of the whole-circuit transient
- **A 3 us slice of the first cut cost 285 s at typical** (benches/cpu_slice.sp: EN at 10 ns, 1 mA,
  lane from 0.9 V; run through a temporary bench entry with `signoff sim`). 12,574 timepoints at
  23 ms each (3.3 iterations a point). After the wake, 110 to 160 accepted points sat within
  30 ns of each clock edge, rising and falling alike, and only 6 to 20 in the quiet between. The
  same slice with the clock held high took 10 points every 200 ns after the wake, so the clock
  edges (comparator precharge and regeneration, their latches) are the cost. With reltol 1e-3 the
  slice took 3,506 timepoints but 8.2 iterations a point, and it stopped on 'timestep too small'
  at 0.77 us, inside the fast path's bursts.
- **The array drivers were 42% of the devices.** Each unit had an EN pull-up and an EN device in
  its pull-down. Fix: one enable gate per array drives the starved pull-ups' bias (PBS: PB while
  EN is high, VSS while EN is low), which holds every gate at VIN; D is low whenever EN is low
  because the controller is then in reset. 64 devices fewer. benches/sw_array.sp (bits now fall
  with EN, as the controller's reset makes them): IF 79.7 / 138.1 uA, gate edges 45 to 58 /
  36 to 44 ns, EN-low current 0.01 / 0.38 uA at typical / fast_hot.
- **load_step at slow_cold stops on 'timestep too small' at a clock edge, and ngspice names no
  node** (the step falls to 1.25e-20 s and the log says "cause unrecorded").
  Runs of benches/load_step.sp at slow_cold, decks from `signoff sim signoff/emeld.toml load_step
  --corner slow_cold --samples 0` run directly by ngspice:
  - the previous revision stops at 10.850 us, the first point of a rising CLK edge, in a quiet
    state (code (12,14), VOUT 0.8989 V, no node moving by more than 0.6 mV over the last step);
    194 s of CPU;
  - this branch's amplifier, before TC1's reset, stopped earlier, at 2.3507 us, 66 ps after the
    controller bridge's event for CLK's falling edge; each of its two repairs alone ran through
    3 us. The time-out's TC1, between two off devices until READY, was coupled to -2.7 V when GOB
    fell. Held low in reset (MTR1), the branch runs to 10.850 us on the same code trajectory as the
    previous revision (`signoff sim ... load_step --corner slow_cold`, 177 s of CPU);
  - in both runs stacked internal nodes of the comparators float outside the rails between
    edges, held only by junction leakage, which is tiny at -20 C (previous revision at 10.85 us:
    CF's PK and CH's and CL's NQ1 at 1.17 V with VIN at 1.0 V; this branch at 2.35 us: CF's NJ
    at -0.19 V). With 1 Gohm from each of those nodes to its rail (a test in the run folder,
    not in the cells) the branch without TC1's reset also ran past 2.35 us and stopped at
    10.850 us (182 s of CPU).
  The early stop points to floating nodes, and the proposed circuit-side remedy for the
  comparators is the one used for TC1: a minimum device that returns each stack node to its rail
  while the stack is off. The 10.850 us stop remains in every version run and is not explained
  yet (open).

## Whole circuit, second round
Figures below are from `signoff sim signoff/emeld.toml load_step --corner typical --samples 0` on
the integration tree at each step (schematic, reltol 1e-3), one run a step, in the order made.
- **With the first-round FVF and the new comparators the integral loop worked, but zero load
  relaxed.** 10 mA settled at code (5,1) with err10 2.1 mV and lco10 2.2 mVpp, and 1 mA held code
  (0,0) with 0.4 mV. At zero load VOUT cycled every 1.5 us between 0.79 V and VIN (err0 191 mV):
  MPA parked at X = VIN after each overshoot, nothing sank the excess, and X came back on 4 uA.
  Fix: the fold sink (K = 240) in emeld_fvf. The amplifier's lower VSET clamp, a quarter copy of
  M2, tripped at I2 = Ib, exactly where the sink starts, so it was cut to a 1/16 copy (trips at
  I2 = 32 uA).
- **X still parked at VIN after a coarse unit left an empty lane** (err0 77 mV, 10 toggles: CL and
  CH stepped coarse 0 and 1 in turn, because X took 0.5 us to come back on the fold's 4 uA into
  the 6 pF damping capacitor). Fix: a minimum MPA current (MPM, one finger of MPA, against 0.15 uA
  pulls X down below about 12 uA of MPA current). X then stayed at 0.81 V instead of 1.098 V.
- **The controller was released while loop 2 still rang from the soft start.** VOUT overshot
  +20 mV at 1.2 us and fell to -17 mV by 1.9 us (benches/wake_frozen.sp: peak 19.9 mV, within
  10 mV at 2.39 us), and CL tripped at coarse 0. Fix: start-done waits 1.2 us instead of 0.45 us
  with VOUT in band. Zero load then held code (0,0) with no toggle and iq fell from 285 to 63 uA;
  err0 stayed 27 mV, the tail of the wake ringing inside the 2 to 6 us window (open).
- **At 10 mA the code climbed one fine unit a clock and reached only (1,8) by 11 us.** The
  analog path held VOUT inside the window, so no window trip armed escalation. Fix: escalation
  is armed from reset, as the controller rules read (only a reversal disarms it);
  tests/rtl/tb_ctrl_smoke.sv has the case.
- **The 1.2 us start-done filter hides the wake ringing; it does not damp it.** It keeps window
  decisions out of loop 2's ringing, but the ringing itself (about 0.8 MHz, +20 / -36 mV at
  typical, zero load) is still there and still sets err0. The fix belongs in loop 2's large-signal
  damping at zero load (the amplifier slews near its tail current while VSET tracks the ramp);
  the filter should shrink again once that is done.
- **A coarse step down at light load was not absorbed** (VOUT -45 mV, CL, coarse back up). Fix:
  the minimum MPA current rises to about 0.2 mA while a coarse unit is on, and the coarse gate
  edges were slowed with the starved devices at 1.8x length. benches/sw_array.sp after the change
  (`make design BENCH=sw_array`): coarse on / off 68.6 / 95.8 ns at typical, 81.9 / 118.3 ns at
  slow_cold (past the plan's 100 ns) and 55.8 / 74.0 ns at fast_hot; EN-low current 0.01 / 0.001 /
  0.38 uA.
- **Ending the amplifier's wake boost at the ramp's hand-over made the ringing worse** (err0 55 mV,
  VOUT 0.845 V at 2 us). Taken back. Three more single changes, each one run: a 3 uA amplifier tail
  (err0 22.7, err1 31.4 mV: kept), a 30 uA bleed (err0 23.1 mV but iq 82 uA: taken back), 12 pF of
  compensation (err0 25.2 mV: taken back).
- **The release from 10 to 1 mA does not settle in 4 us (open).** While the arrays exceed the
  load the fold sink carries the excess and the error amplifier holds VOUT at VREF by moving VSET
  about 100 mV down (I2 far above its 4 uA). When a coarse step takes the arrays below the load,
  MPA takes over at the low VSET, VOUT sags 25 mV, CL trips and the coarse unit returns. Lower
  clamps referred to VOUT at a quarter and an eighth of M2 (err1 90 and 52 mV) were worse than the
  sixteenth (31 mV). The clamp must be referred to VREF instead of VOUT, or the sink's dead band
  cut, so that VSET stays near its sourcing level.
- **Carry and borrow glitches at 10 mA.** Where the settled code sits at a carry point the 1-LSB
  dither crosses it, and each crossing swaps 15 fine units for a coarse one: +8 to +12 mV, because
  a switch starts conducting early in its gate ramp and stops late (err10 13 mV in the kept run).
- **reltol 1e-3 against 1e-4 on the repaired circuit.** load_step at typical (the kept design,
  `signoff sim`, schematic), once with the decks' reltol 1e-3 and once with 1e-4, both with a
  10 ns step limit: err0 22.65 / 21.74, err10 13.01 / 13.10, err1 31.38 / 31.37, lco0 37.8 / 36.9,
  lco10 22.04 / 22.10, lco1 41.51 / 41.50 mV, toggles0 0 / 0, iq 63.58 / 63.54 uA, undershoot
  128.0 / 129.1, overshoot 151.3 / 151.5, ring 13.3 / 13.8, wake peak 23.77 / 23.74 mV; CPU 331 /
  681 s. Every figure moves by at most 1.1 mV, so the whole-circuit decks (load_step, psr, wake,
  power_down) run at 1e-3. A 20 ns step limit at 1e-3 had stopped on 'timestep too small' at
  6.35 us in an earlier integration run, so the limit stays at 10 ns.
- **The comparators were most of each clock edge.** In the 3 us slice with the controller's clock
  held and the comparators clocked, 111 to 169 points sat at each edge; with the comparators' clock
  held and the controller clocked, 37 to 62. The preamplified CH and CL and the logic-level CF take
  35 to 40 points an edge in benches/window_trip.sp, and the repaired load_step at typical took
  93 accepted points a clock period in its quiet 1 mA window (20 of them forced by the 10 ns limit).
- **CI took 359.8 core-minutes** (the .ci/run sign-off of this revision, 55.9 minutes of wall time
  on 8 cores). The whole-circuit transients took 111 of them (load_step 326 to 573 s a run at
  reltol 1e-3). The rest: fvf_loop and ea_loop at slow_cold, whose operating points fail and fall
  back to ngspice's transient search inside the settled-code bisection (up to 26 minutes, two runs
  stopped at signoff's 30-minute limit), and the offset bench's 70-point load sweep of the whole
  core (45 to 378 s a sample, 30 samples). The sweep is cut to 15 points (interpolated) after that
  run; the slow_cold operating points are open. window_trip moved to benches/design.toml because
  signoff runs only the benches that a row uses.
- **FVF margin at 0 and 1 mA fell to 16.6 and 20.6 deg at typical in the CI sign-off** (fvf_loop;
  the second FVF round measured 60.9 deg at 0 mA before the integration). Between the two came the
  minimum-MPA-current clamp, the 3 uA amplifier tail and the fold sink's idle in the integrated
  core; which of them moved the crossing has not been run apart. Open, in signoff/pending.
- **A fault found on the wake branch and not merged** (benches/ea_open.sp swing sweep, typical):
  after start-done the upper VSET clamp's sense node U can float low while VSET sits high, and its
  inverter then switches 12 uA onto VSET (OUT swept to 9 mV instead of 0.7 V). The fix there is
  UB = NOR(U, Q). It came after this revision's CI sign-off and waits for the next one.
- **The frozen-code PSR bench fitted its tone in the control language**, beside the tested fit in
  benches/ldo_measure.py. It now writes its waveform and ldo_measure.py fits it (psr_frozen mode,
  3 to 6 us). `make design BENCH=psr_frozen` at typical on this revision: 7.8 dB with 40.0 mVpp on
  VIN at the settled code of 80 units.

## Whole circuit, third round
Figures below are from `signoff sim signoff/emeld.toml load_step --corner typical --samples 0`
(or the bench named) on the schematic, one run a step. The starting point was the second round's
design: err0 22.7, err10 13.0, err1 31.4 mV, lco10 22.0 mVpp, wake 5.63 us.
- **Escalated coarse steps were undone by CH at 10 mA.** While the code climbed, each escalated
  coarse step (1.27 mA, 69 ns gate edge) lifted VOUT by about 20 mV, CH tripped and took it back,
  and the trip re-armed escalation: the code climbed one coarse unit every 1.6 us and was still
  moving in the 10 mA window (err10 13.0 mV, lco10 22.0 mVpp). First attempt: slew capacitors for
  280 / 390 ns coarse and 260 / 310 ns fine edges (typical; 361 / 528 ns coarse off at slow_cold,
  benches/sw_array.sp). The 10 mA window then held (err10 1.7 mV, lco10 2.7 mVpp), but the edges
  were longer than a clock, so CH and CL decided twice before a step showed: after the 10 to 1 mA
  release the coarse code overshot by two units each way (err1 64 to 100 mV) and the wake with
  5 mA still took 5.6 us. Taken back. Cause, found next: X slewed on the fold's few uA into the
  damping capacitor (next entry). With the damping off from the first coarse unit, the 69 / 96 ns
  edges give err10 1.5 mV and lco10 1.7 mVpp (load_step at typical, with the clamp of the next section).
- **The wake with 5 mA took 5.6 us because X could not follow a coarse step.** With the X damping
  on (coarse code under 4) X rose at about 0.2 V/us, the fold's 2 to 3 uA into CZ (6 pF), so each
  coarse step during the climb lifted VOUT by 15 mV for 300 ns and CH or CL answered it
  (benches/wake.sp with the code saved, typical). The damping now switches off with the first
  coarse unit, where the load is at least IA_DC(0) + IC, about 3.6 mA at typical: wake 0.73 us,
  VOUT within 7 mV while the code climbs to (2,9). With the VSET clamp and the wake repairs merged
  later the climb took another path: a borrow from (2,0) to (1,15) lifted VOUT by 16 mV for a
  clock (4.5 and 4.7 us in two runs at typical, wake deck with the code saved); making the fine
  units' turn-on slower (MNS at 8 um) made it 22 mV and 5.1 us, and was taken back (open).
- **Loop 2 rang after the wake ramp because of the fast path's coupling capacitor.** With CAG at
  60 fF instead of 300 fF, the zero-load wake has no ringing (wake_peak 3.1 mV against 23.8, err0
  4.0 mV against 22.7). Undershoot rose from 128 to 142 mV. A 120 fF run stopped on 'timestep too
  small' at 0.14 us.
- **The PSR bench started with its preset above the load.** benches/psr.sp applied 10 mA at 1 us
  with PRESET = 4, so for the first microsecond four coarse units drove an empty lane with VSET
  still low on the soft start. The fold sink then carried 15 to 27 mA, and VOUT, X, A and AG swung
  between rails at tens of MHz until the controller was released (psr, typical, inner nodes saved:
  VOUT 0.85 to 0.99 V from 1.2 to 2.4 us). The bench now loads the lane with 90 ohm, as a
  power-gated domain draws nothing at 0 V, so the preset errs low from the first clock. The state
  itself shows the fold sink's loop is not stable at a large sink current with VSET far low.
- **Runs at reltol 1e-3 stopped on 'timestep too small' once the clamp was in.** load_step at
  slow_cold stopped at 0.17 us, fast_hot at 10.95 us, wake at 3.75 us and psr at 2.2 us (typical).
  Most stops fell exactly on a clock edge's breakpoint (4.65 and 10.85 us at slow_cold in two
  variants), with no node named. method=gear at 1e-3 stopped at the same instant; rshunt = 1e12
  moved the stop to 4.65 us; the 300 fF coupling capacitor moved it to 10.85 us. signoff's own
  header sets method=gear and reltol 1e-4, which the decks' 1e-3 had overridden; at 1e-4 slow_cold
  and fast_hot ran to the end (485 and 494 s of CPU). psr at typical then still stopped at
  7.71 us with the 10 ns step limit (rshunt = 1e12: at 0.86 us) and ran to the end with a 5 ns
  limit (8.9 dB, 421 s). load_step at typical, in turn, stopped at 7.96 us with the 5 ns limit
  (in the first .ci/run of this round) and ran to the end with 10 ns at all three corners. So
  load_step keeps 10 ns and psr and wake take 5 ns, all at reltol 1e-4 (power_down stays at 1e-3
  and runs to its end). The stops move with any change of step, tolerance or circuit, and their
  cause is not found (open, in signoff/pending).
- **Undershoot: the X pull-down starts too late (open).** benches/fvf_fast.sp at typical
  (`signoff sim benches/design.toml fvf_fast --corner typical`, frozen code, 143 mV): stage A
  integrates CN's fall on its 9 uA into about 110 fF, and AG idles about 0.3 V under the level
  where MNX carries 0.7 mA (MNX idles near 0.1 uA), so X starts to fall 4 ns after the edge, with
  VOUT already 80 mV down. Attempts, each then run in load_step at typical: (1) MNX at 8 um:
  130 mV, err0 10.1 mV, lco10 4.2 mVpp; (2) MNX's idle at 0.6 uA (MXP 0.6/1 um) with a matching
  pull-up of X (MPLX) so I2 keeps its rest, and stage A at 18 uA (MAL 12 um): fvf_fast 108 mV,
  load_step 105 to 112 mV, but err0 32 mV: loop 2 oscillated at zero load with a 1.6 us period;
  with the AG restore and the switched 3 pF below it still gave err0 18 mV (42 mV with CAG back
  at 300 fF, undershoot 98.6 mV); (3) the idle alone: 126 mV, err0 19 mV. Taken back: the
  stronger fast path and loop 2's zero-load margin have not been made to agree yet.
- **Where this round stands** (the .ci/run sign-off of this revision, schematic). load_step:
  err0 / err10 / err1 3.56 / 1.43 / 0.49 mV at typical, 8.56 / 5.57 / 3.84 at slow_cold and
  3.43 / 2.55 / 0.19 at fast_hot, so function_typical and function are met; 0 toggles at zero
  load at every corner; iq 63.9 uA. Still open: undershoot 132 to 147 mV, ripple at slow_cold
  (8.0 and 5.3 mVpp at 10 and 1 mA) and at fast_hot 10 mA (4.5), four mismatch samples of ten,
  PSR at typical and slow_cold (8.9 and 2.0 dB; 16.1 at fast_hot), wake (4.9 us at fast_hot) and
  the loop margins. At 10 mA the code still walks down by one fine unit about every clock through
  the 10 to 11 us window (doc/load_step_typical.png), so it has not settled there yet.

## VSET lower clamp referred to VREF (emeld_ea)
Figures from `signoff sim signoff/emeld.toml load_step --corner CORNER --samples 0` and from the
clamp bench `make design BENCH=ea_clamp CORNER=...` (emeld_ea with emeld_bias, VOUT stood in by a
source stepped 20 mV above VREF after start-done, a copy of M2 reading VSET as its current), one
run a line, in the order made.
- **The 1 mA window cycled the coarse code (err1 31.4 mV, lco1 41.5 mVpp at typical, 58.0 and
  105 at fast_hot).** Cause: with the arrays above the load the amplifier held VOUT at VREF by
  pulling VSET about 100 mV under its sourcing level, and each coarse step that left the arrays
  below the load sagged VOUT 22 to 31 mV while VSET came back, so CL tripped and the unit
  returned. Fix: a second lower clamp, after start-done only. LIFT = VSET + VSG2 comes from a
  copy of M2 (MRV) on 1 uA and is compared with VREF by an NMOS pair (VREF reaches a gate only,
  no DC current), whose rail-to-rail output switches up to 4 uA into VSET. With VSET resting on it
  the fold sink answers VOUT alone, CH takes the coarse code down while the excess is above about
  a unit, and the hand-over needs little VSET. Kept (MRV 0.55 um): err1 0.49 / 0.25 mV, lco1
  0.10 / 0.12 mVpp at typical / fast_hot; err0 19.6 / 7.3, err10 12.9 / 34.7 mV (baseline 22.7 / 7.9 and
  13.0 / 30.6), iq 65.8 uA at typical (+2.2 uA for the clamp), wake peak 22.7 mV. The code reaches (0,0) by 13.6 us at
  typical. At slow_cold load_step now runs to its end (it stopped at 10.85 us before): err1 2.47 mV,
  lco1 3.58 mVpp, err10 4.94 mV, lco10 7.03 mVpp, err0 34.3 mV. The zero-load figure is loop 2
  ringing from the wake (period about 1.6 us); MRV 0.5 um gave the same trajectory to 6 us.
- **The clamp's first comparator drew 61 uA and delayed start-done to 4.5 us** (clamp bench,
  typical). Cause: its nodes DA and DB were already the start-done comparator's nodes. Fix: names
  of its own (LIFT, CMP*).
- **A single-mirror comparator's output stopped at the pair's tail** (0.63 V with VIN at 1.1 V,
  clamp bench, typical), which left the switch 0.47 V of gate drive, and less at VIN = 1.0 V.
  Fix: a two-mirror output that swings rail to rail.
- **The uncascoded two-mirror comparator tripped 9 to 13 mV above VREF** (clamp bench, typical):
  VSET was held where M2 carries 4.2 uA, its sourcing level. Cause: the mirrors' drains sat at
  0.27 and 0.63 V against their diodes at 0.73 V, and their output conductance unbalanced the
  currents by about 25 %. Fix: a cascoded NMOS mirror (as in the amplifier) and PMOS mirrors at
  L = 2 um; the trip moved to 0.4 mV.
- **MRV at M2's drawn density set the clamp at 4.8 uA, not 6** (clamp bench, typical, 0.67/0.5 um
  on 1 uA). Cause: the narrow device and its larger VSD (0.9 against about 0.75 V) give it a
  lower VSG than M2 at the same density. MRV is sized on the bench and load_step instead.
- **MRV 0.6 um put the clamp on the zero-load sourcing level**: VOUT sat 4.8 mV high at 5 us
  (load_step, typical). **MRV 0.5 um failed at fast_hot**: err1 90 mV, lco1 111 mVpp (typical
  passed, err1 0.50 mV). Kept 0.55 um: on the clamp bench VSET averages 0.422 / 0.383 / 0.471 V at
  typical / slow_cold / fast_hot against sourcing levels of about 0.425 / 0.382 / 0.475 V at zero
  load in load_step, so the margin is 0 to 4 mV.
- **The clamp relaxes while it holds** (clamp bench: 16.6 / 20.1 / 11.2 mVpp on VSET at typical /
  slow_cold / fast_hot). The 0.25 pF of mirror gates in the comparator delay it against 4 uA into
  9 pF. A fast comparator (2/1 um PMOS and 1/2 um NMOS mirrors) held VSET still (0.03 mVpp) but
  failed load_step at typical (err1 54 mV with MRV 0.5 um, 61 mV with 0.55 um, lco1 75 and 71 mVpp;
  fast_hot 4.4 and 0.17 mV). Cause: after the last coarse step X slews on the fold's few uA into
  the 7 pF of CX and CZ, VOUT sagged 24 mV below VREF with VSET already back at its sourcing level,
  and CL tripped. The relaxing clamp lifts VSET 10 to 15 mV past the sourcing level on release and
  covers that sag. Taken back; the slow comparator is kept, and the light-load hand-over of the
  FVF stays open.
- **Hysteresis on LIFT (0.25 uA more while the clamp is off) did not switch**: on the clamp
  bench the comparator settled in its on state and held VSET at 0.409 V, with no relaxation. Not
  run in load_step; taken back.
- **psr stopped on 'timestep too small' at 1.02 us, its load step during wake** (`signoff sim
  signoff/emeld.toml psr --corner typical --samples 0`; the baseline tree runs past it). Cause
  taken: the comparator's tail was switched by Q, so before start-done its nodes floated. Fix:
  the tail runs from EN (Q still holds the output off). psr then ran: 6.72 dB at typical.
  load_step at typical after the change: err1 0.50 mV, lco1 0.11 mVpp, err0 19.7 mV, err10
  12.9 mV, iq 66.7 uA (the tail now also runs before start-done, inside the iq window);
  at fast_hot err1 0.25 mV, lco1 0.14 mVpp, err0 7.7 mV, err10 34.6 mV; at slow_cold (to its
  end) err1 2.47 mV, lco1 3.56 mVpp, err10 4.96 mV, lco10 7.05 mVpp, err0 34.2 mV. wake at typical
  5.77 us, as before the clamp.
- **Mismatch sample 1 sits on the clamp at zero load** (`signoff sim signoff/emeld.toml load_step
  --corner typical --samples 2`, MRV 0.55 um). VOUT stays at 0.915 V at 5 us with CH high and VSET
  at 0.421 V, where the amplifier would pull VSET lower: the clamp holds it above this sample's
  sourcing level. err0 21.1 mV, iq 75.0 uA, and VOUT 6.9 mV high at 1 mA (err1 7.70 mV, lco1
  3.31 mVpp; sample 2: err1 1.46 mV, lco1 0.12 mVpp, iq 67.3 uA). The baseline tree's sample 1
  (same seed, though the added devices may shift the draws) gave err1 60.5 mV, lco1 107 mVpp,
  err0 16.1 mV, iq 71.3 uA, with VSET at 0.408 V at 5 us. Cause: the sourcing VSET moves with the
  fold's Ib - Ip mirrors and M2, the clamp with MRV and its own pair, and 0 to 4 mV of margin does
  not cover them. Open: a bigger MRV cuts only its own share; the clamp has to follow the fold's
  rest current, or limit how fast VSET winds down while the sink runs rather than how far.

## Zero-load error and light-load loop margins
Runs below are at typical, schematic, on this branch, one run a step in the order made.
load_step figures come from `signoff sim signoff/emeld.toml load_step --corner typical
--samples 0` (baseline: err0 22.7, err10 13.0, err1 31.4 mV, iq 63.6 uA, wake peak 23.8 mV).
benches/wake_probe.sp, the frozen core's wake at code (0,0) with loop 1's inner currents written
out (`signoff sim benches/design.toml wake_probe --corner typical`), stands in for err0 by its
worst deviation from 0.9 V between 2 and 6 us (37 mV where load_step gave 22.7).
- **fvf_loop measured the wake state, not the settled one (open).** Its operating point falls
  back to ngspice's transient operating point, which stops after 10 us, before the start-done
  time-out and the boost fade (about 9 us) have run. A copy of fvf_loop printing device currents
  at each AC point (0 mA) found the boost device at 8.2 uA, an amplifier tail of 11 uA: loop 2
  then crossed near loop 1 and the return ratio at X was at -163 deg at its 1 MHz crossing
  (16.6 deg). From a nodeset taken out of a settled wake transient (benches/probe_state.sp into
  loop_probe.sp) loop 1 had 59 deg at 2.9 MHz with VSET held by 1 F and 61 deg with VSET free.
  `optran 1 1 1 100n 20u 0` in the loop benches did not hold up: fvf_loop at 0 mA gave 60.5 deg
  at 2.88 MHz with the AG change below, but 15.6 deg at 1 MHz again on the next circuit (the
  switched 3 pF added), and ea_loop gave DC loop gains of -108 to -126 dB (its 1 GH and 1 F
  break keep INN at 0 V through a pseudo-transient, so the amplifier winds up). Taken back. The loop benches need their
  operating point from nodesets of a settled transient, as loop_probe and ea_probe take it.
- **ea_loop found no crossing at any load on this revision.** With the 1 GH and 1 F break, each
  operating point fell back to the transient one, which holds INN at 0 V, and the DC loop gain
  read -120 to -127 dB (`signoff sim signoff/emeld.toml ea_loop --corner typical --samples 0`;
  the baseline had none at 0 mA, 60 and 55 deg at 1 and 10 mA). Fix: the test source in series
  between VOUT and INN, so the loop stays closed through any operating-point search. Then 0 mA:
  48.6 dB, 50.0 deg at 0.55 MHz (ea_probe from the settled nodeset: 52 deg at 0.53 MHz). At 1
  and 10 mA some transient operating points of the settled-code search stopped on 'timestep too
  small', so signoff takes no value there although the deck printed 58.3 and 55.8 deg. At the
  merge this break was not taken: the guesses of benches/core_op.inc (settled READY chain,
  start-done latch, soft start and boost, with more Newton iterations) let the operating points
  of ea_loop and fvf_loop converge directly at every corner, with the 1 GH and 1 F break kept.
- **fvf_loop at 1 mA gives 21 deg at 11 MHz, also with the 20 us transient operating point
  (open).** From the settled nodeset (probe_state at 1 mA, loop_probe) the crossing is at
  11.5 MHz with about -128 deg (52 deg), and the fold node and the output sink at rest match
  fvf_loop's last operating point to 0.1 mV and 1 nA. The AC operating points of fvf_loop must
  differ elsewhere (fast path, comparators, clamps); not found yet.
- **The wake overshoot at zero load came from the fast path's AG coupling.** On the soft-start
  ramp VOUT rose at 0.25 V/us, so C1 pushed 0.25 uA into stage A's 1 Mohm feedback and A sat at
  0 V for 0.6 us while CAG charged to AGB. When A came back AG stood 0.1 V above its rest, and MNX
  pulled 2 to 5 uA from X for the 2 Mohm x 300 fF of AG's restore, more than the fold's 3.6 uA
  answers: M3 cut off, VOUT rose 27 mV above VREF with VSET still 25 mV under its final level,
  the boosted amplifier integrated the excess and VSET undershot, and loop 2 rang at 0.8 MHz
  (-37 mV at 2 us). Fix: AG's pseudo-resistors at 5 um (about 1 Mohm). wake_probe 37 -> 13.4 mV;
  load_step err0 13.7, err10 13.4, err1 31.5 mV, iq 62.0 uA, toggles0 0.
- **At 2.5 um AG forgot too soon at a coarse step down.** wake_probe gave 10.7 mV, but load_step
  (with the boost cut to one unit) gave err0 6.6 and err1 67.9 mV: the 1 mA window's coarse
  hunting dipped deeper once MNX let go of X sooner. Kept at 5 um.
- **With the wake boost loop 2 had about 25 deg.** benches/ea_probe.sp (loop 2 broken at INN,
  nodeset operating point, 0 mA): settled, loop 2 crosses 0.52 MHz at 55 deg, but the amplifier
  itself adds -19 deg at 0.5 MHz and -35 deg at 1 MHz (the SN follower on the pair's 1 pF gate,
  the mirror) and loop 1's closed loop another -45 deg at 1 MHz. The boost's 5 uA moves the
  crossing to about 0.8 MHz, where the phase is near -153 deg, and wake_probe still rang there
  after the AG fix. Fix: 3 pF more at VSET until start-done (switched by QB). wake_probe 11.9 mV;
  load_step err0 5.3, err10 13.4, err1 31.5 mV, iq 62.5 uA, toggles0 0, wake peak 3.1 mV.
- **Where this revision stands (typical).** load_step: err0 5.3, err10 13.4, err1 31.5 mV, lco0
  10.1 mVpp, toggles0 0, iq 62.5 uA, wake peak 3.1 mV, undershoot 126.6 mV. wake_frozen
  (`signoff sim benches/design.toml wake_frozen --corner typical`): peak 4.2 / 1.4 mV and wake
  1.93 / 0.95 us at 0 / 5 mA (27.1 / 21.9 mV and 3.00 / 1.96 us before). wake_probe: 3.8 mV high,
  11.9 mV low. From settled nodesets (probe_state, then loop_probe or ea_probe): loop 1 crosses
  at about 2.8 MHz with 61 deg at 0 mA and at about 10.8 MHz with 53 deg at 1 mA, and loop 2
  crosses at 0.53 MHz with 52 deg at 0 mA. fvf_loop itself (transient operating point): 15.6 deg
  at 0 mA, no operating point at 1 mA ('timestep too small'), 51.0 deg at 10 mA.
- **12 pF for good, or faster followers, upset the 1 mA window.** 12 pF with the followers at
  2 uA: err0 5.1, err10 1.5, err1 62.7 mV. The switched 3 pF with the followers at 2 uA: err0
  4.8, err10 1.5, err1 74.4 mV. In both the code hunted between coarse 0 and 1 as in the baseline,
  and a coarse step down at a lower fine code fell inside the window's last microsecond (the
  release entry above). Taken back until the release is repaired.
- **Tried and taken back.** Boost at one unit (wake_probe 5.9 mV with AG at 2.5 um): wake_frozen
  at zero load and one load_step stopped on 'timestep too small' 40 to 50 ns after EN; not run
  down. A fold with Ib 12.6 and Ip 7.3 uA (wake_probe 21 mV): a current at X reaches VOUT through
  1/gm2 whatever the fold's headroom. MUX at 1:16: no change, MFU carries 0.2 uA. 15 kohm in
  series with CC: the ringing went (2.8 mV), but VSET's precharge and clamp currents then move
  VSET by I x R, and VOUT ran to VIN at wake.

## Fast path, fourth round (emeld_fvf)
Block runs are `signoff sim benches/design.toml fvf_fast --corner CORNER` (frozen code (0,0), 0 to
10 to 1 mA); whole-circuit runs are `signoff sim signoff/emeld.toml load_step --corner CORNER
--samples 0`, schematic. Baseline load_step: undershoot 142.0 / 146.8 / 131.7 mV and ring
21.5 / 2.6 / 115.6 mVpp at typical / slow_cold / fast_hot.
- **The ring after the 0 to 10 mA edge is the fast path hunting.** fvf_fast at fast_hot: A swings
  between the rails, X between 0.3 and 0.7 V and VOUT between 0.79 and 1.03 V with a 15 ns period
  for about 60 ns; at typical the same hunt dies in about 40 ns and its tail is what ring_mvpp
  sees. Stage A integrates CN's fall on 9 uA (A rose about 0.1 V/ns), so X was 0.3 V down only
  5.5 ns after the edge, when VOUT had fallen 139 mV, and then overshot. Fix: stage A at twice
  its width (MAN 14 um, MAL 12 um; about 16 uA). fvf_fast typical: undershoot 141.5 -> 123.1 mV,
  ring after the step 20.0 -> 7.6 mVpp; fast_hot 131.2 -> 116.2 mV, 117 -> 68 mVpp. load_step:
  typical undershoot 123.7 mV, ring 12.9 mVpp, err0 / err10 / err1 3.53 / 1.45 / 0.49 mV,
  iq 70.7 uA (63.9 before); slow_cold undershoot 131.4 mV, err0 9.6 mV (8.6 before), err10 5.3,
  err1 3.2 mV. At fast_hot that run stopped on 'timestep too small' at 10.26 us; with the
  drain areas of the doubled devices then corrected it ran to the end: undershoot 114.0 mV, ring
  66.8 mVpp, err0 / err10 / err1 3.37 / 2.53 / 0.19 mV (typical: 120.0 mV, 13.0 mVpp, the rest
  unchanged).
- **The ring at typical is now the release's plateau.** After 10 to 1 mA the fold sink holds VOUT
  about 100 mV high while the code steps a coarse unit a clock (1.2 us); ring_mvpp 12.9 mVpp is
  that plateau's slope from 50 to 200 ns, the step's own tail is 8.3 mVpp (load_step, typical).
- **Tried and taken back.** Stage A at three times: typical 121.8 mV and 16.7 mVpp, no better.
  RF as a 20 or 100 kohm poly resistor (a resistive load for stage A): 878 and 171 mV, the gain
  was gone. MNX at 8 um on top of the doubled stage A: fvf_fast 110.5 / 115.5 / 102.9 mV at the
  three corners, load_step typical 110.8 mV with ring 10.7 mVpp and the windows unchanged, but at
  slow_cold loop 2's zero-load limit cycle grew from 15.7 (baseline) to 33.9 mVpp (err0 22.3 mV,
  err1 10.1 mV). MNX's idle raised to about 3 uA (MXD 0.5 um) with MNX at 8 um: 95 mV at typical,
  but the idle pulled VOUT 39 mV high (I2 rose past Ib); a PMOS pull-up MPLX matched to the idle,
  with AG's replica diode held at X's level by an NMOS follower, matched at typical only: the
  idle was 1.3 / 3.3 / 7.5 uA against 2.2 / 3.2 / 4.5 uA of MPLX at slow_cold / typical / fast_hot
  (the follower's level moves against X's over the corners), so at fast_hot I2 reached 10 uA,
  the fold sink idled at 44 uA and VOUT sat 23 mV high. The undershoot stays open at 124 to 131 mV.

## Wake: the climb's bias kicks (emeld_sw_fine, emeld_sw_coarse, emeld_fvf)
Runs are `signoff sim signoff/emeld.toml wake --corner CORNER --samples 0`, schematic, some with a
copy of the deck that saves the code, X, VSET, the comparators and NB, PB and F (not committed).
Baseline: wake 4.70 us at typical, 4.91 at fast_hot, 1.74 at slow_cold.
- **A borrow lifted VOUT by 16 mV because the fine drivers kicked NB.** At typical the climb ends
  with a borrow from (2,0) to (1,15); when the 15 fine units turned on, NB rose 12 mV within 5 ns
  (0.3079 -> 0.3202 V) and took 100 ns to settle, the fold's sink on NB pulled F 19 mV and X
  18 mV down, and MPA lifted VOUT by 16 mV: the wake then ended at 4.70 us. The starved
  pull-downs' gates sat on NB itself, and each one that turns on moves its channel charge onto
  it. Fix: each array makes its own NBS from a unit diode on a PB unit (1 uA, with 0.5 pF),
  so NB never sees the drivers. Wake at typical 1.04 us (91 s of CPU with the decks of the
  section below); load_step at typical err0 / err10 / err1 3.35 / 1.43 / 0.49 mV, lco10 1.2 mVpp,
  undershoot 119.1 mV, ring 11.5 mVpp, iq 72.5 uA (70.7 before, the two diodes).
- **A filter on NB slowed the bias start-up.** The first fix held the drivers' NB behind about
  200 kohm and 1 pF: the kick at NB fell to 2.9 mV and the borrow's lift to 11.4 mV, but
  bias_startup at slow_cold (with the two filters added to its loads) took 1.56 us against
  1 us, because the reference charged the 2 pF. The same filter on PB (700 kohm, 1 pF to VIN,
  PBS at VSS while EN is low) left PB 33 mV low for microseconds after EN. Both taken back.
- **Carry and borrow in two clocks did not help.** The controller was changed to take units off
  one clock before it put units on (a deficit first, which MPA answers). Adding the 15 fine units
  alone still lifted VOUT 18.6 mV at typical (the NB kick above), and the wake grew to 4.91 us at
  typical and 5.30 us at fast_hot. Taken back; the RTL is as before.
- **At fast_hot the borrow to coarse 0 turns the X damping back on.** While the damping is off
  (a coarse unit on) Y keeps the level X had when it went off; at the borrow from (1,0) to (0,15)
  MZ reconnected CZ at once and X stepped 33 mV down (0.744 -> 0.711 V), so VOUT rose 45 to
  53 mV (wake 4.31 us at fast_hot with the local NB). Tried: the damping's NOR turning on through
  two 10 um PMOS into 100 fF (about 0.3 us), still off at once. The borrow's lift fell to 20 mV,
  but the fine code then dithered by three units at the (0,15)/(1,0) boundary (wake 5.34 us),
  and at slow_cold the late damping after EN let loop 2 ring at zero load (load_step err0
  38.1 mV, lco0 53 mVpp, against 6.2 mV and 12.0 mVpp without it). Taken back (open).
- **Where the wake stands** (local NB, decks of the section below): 1.04 us at typical, 4.31 us
  at fast_hot; load_step at slow_cold err0 / err10 / err1 6.24 / 2.11 / 3.53 mV, lco10 2.85,
  lco1 4.99 mVpp, undershoot 126.7 mV; at fast_hot err0 3.22, err10 2.11 mV, lco10 3.30 mVpp,
  undershoot 110.9 mV, ring 62.6 mVpp. Wake at slow_cold 1.92 us.

## Whole-circuit transients: CPU and 'timestep too small'
Runs below are `signoff sim signoff/emeld.toml BENCH --corner CORNER --samples 0` on this branch
(schematic), one run a line. The slice is benches/cpu_slice.sp: 2 us from EN at 1 mA with VOUT
starting at 0.9 V, at load_step's tolerances and step limit (`signoff sim benches/design.toml
cpu_slice --corner typical`); its variants are that run's deck run by ngspice with one option
changed. Five to seven other simulations shared the 8-core machine: the same slice deck took 26.6
and 45.2 s of transient CPU in two runs with identical iterations, so we compare timepoints and
iterations first, and CPU only between runs made side by side.
- **Starting point.** load_step at typical: 445.8 s, 17,119 accepted timepoints, err0 3.56, err10
  1.43, err1 0.49 mV, lco10 1.57, lco1 0.01 mVpp, undershoot 142.0 mV, ring 21.5 mVpp, toggles0 0,
  iq 63.9 uA. psr at typical: 353.2 s, 8.90 dB. wake at typical stopped at 0.516 us, between clock
  edges, while CF's Schmitt trigger switched on XR's slow rise (0.31 to 0.60 V in 12 ns). The
  slice: 3,398 timepoints (2,511 accepted), 11,756 iterations, 89 s, and 76 to 117 accepted points
  in the 22 ns after each clock edge, rising and falling alike.
- **ngspice ran the whole circuit at trtol 1.** With any XSPICE device in a netlist, ngspice lowers
  the truncation-error factor trtol from its default 7 to 1 for every device (each run.log says
  "Reducing trtol to 1 for xspice 'A' devices"). Each step then has to meet a seven times tighter
  error bound, about half the step at second order. This overrides `.option trtol`, which is why
  trtol changed nothing in the first round; only the control variable xtrtol sets it. Our XSPICE
  devices are the controller's bridges and d_cosim, which integrate nothing, so the tighter factor
  buys the analog circuit nothing. Fix: `set xtrtol=7` in load_step, psr and wake. The slice: 1,860
  timepoints (1,408 accepted), 7,956 iterations, 47 s, 40 to 57 points an edge.
- **load_step with trtol 7 at reltol 1e-4.** Typical: 293.3 s, 9,522 points, err0 3.56, err10 1.44,
  err1 0.49 mV, lco10 1.58, lco1 0.01 mVpp, undershoot 141.4 mV, ring 22.7 mVpp, toggles0 0, iq
  63.9 uA. slow_cold: 262.8 s, err0 8.38, err10 5.43, err1 3.88 mV, lco10 7.90, lco1 5.31 mVpp,
  toggles0 0, iq 48.4 uA (last sign-off: 8.56, 5.57 and 3.84 mV, 8.0 and 5.3 mVpp). fast_hot
  stopped on 'timestep too small' at 3.750 us (next entry).
- **The fast_hot stop is a knife edge, not a node (open).** It falls 0.47 ns into CLK's falling
  ramp, in the zero-load window with the code at (0,0). Its last step, 1.25e-20 s, is about 107 ps
  cut eleven times by 8, ngspice's cut after a failed Newton solve, and itl4 = 100 stopped at the
  same point. The run went through 3.8 us with 1 Gohm from the comparators' eight floating stack
  nodes to their rails, but just as well with 1 Gohm on eight driven nodes (CF's SB, MB, CKB and
  output, CH's and CL's outputs), and with the controller replaced by 0 V sources (its outputs
  are 0 throughout), which changes the step sequence only from 1.65 us on. The adc bridges' delay
  at 1 ns instead of 50 ps left the step sequence identical, and the run stopped at the same
  point. Any change of the trajectory moves such a stop, as the earlier rounds saw, and its cause
  is still not found. Once the 107 ps solve had failed, every shorter step failed too, although
  a step of 1e-20 s leaves each node's capacitance far stronger than any device; this points at
  state the solver or a model keeps from the failed solve rather than at the circuit.
- **The floating stack nodes were left as they are.** In the slice at typical CF's PK rose to
  1.26 V and NJ fell to -0.17 V (VIN 1.1 V), and NQ1 of CH and CL and NQB1 of CL reached 1.26 V.
  PK and NJ sit between the data and the clock device of CF's clocked keepers, NQ1 and NQB1 in the
  series PMOS of the SR latch's NOR gates. With both devices off, the clock device's overlap
  capacitance kicks the node past the rail and its junction holds it there. Every stacked CMOS
  gate has such nodes. They carry no state, the gate's output stays driven, the node is driven
  again as soon as either device turns on, and a junction at 0.16 V forward draws next to
  nothing. The test above found no tie between them and the stops, so no cell was changed for
  the simulator's sake.
- **reltol with trtol 7** (load_step at typical). 2e-4: 7,891 points, err0 3.56, err10 1.44, err1
  0.49 mV, lco10 1.58, lco1 0.01 mVpp, undershoot 141.0 mV, ring 23.4 mVpp, toggles0 0, iq 63.9 uA.
  3e-4: 6,800 points and 209.7 s, but undershoot 138.7 mV and ring 24.1 mVpp; the fast path's first
  dip and its ring after the load edge are where a looser tolerance shows. 1e-3 ended at 8.05 us
  with "XSPICE time is behind vtime" (5,059 points, 168 s): a step was rejected after d_cosim had
  run Icarus 10 ps past it, Icarus cannot go back, and the controller ran out of step with the
  circuit from there (signoff gives the run no value).
- **reltol 2e-4 kept for load_step.** It ran to the end at all three corners. slow_cold: 219.8 s,
  err0 8.53, err10 5.10, err1 3.93 mV, lco10 7.21, lco1 5.36 mVpp, toggles0 0, iq 48.4 uA.
  fast_hot: 252.4 s, err0 3.42, err10 2.54, err1 0.19 mV, lco10 4.55, lco1 0.10 mVpp, ring
  116.5 mVpp, toggles0 0, iq 111.6 uA (last sign-off: 3.43, 2.55 and 0.19 mV). At slow_cold the
  10 mA figures moved by 0.3 mV and 0.7 mVpp between 1e-4 and 2e-4. psr and wake keep 1e-4 and
  their 5 ns limit.
- **CPU side by side.** The starting deck and the kept one, started together at typical: 522.2
  against 306.8 s (-41%) for 17,119 against 7,891 points. A point now costs more (39 against
  30 ms): longer steps need more Newton iterations and more of them are rejected. The kept deck
  alone took 229.5, 259.0, 299.6 and 306.8 s at typical in four runs with the same figures, and
  164 to 222 s for four mismatch samples (`--samples 2`, and `--samples 2 --seed 7`), which all
  ran to the end (err10 0.81 to 2.43, err1 0.27 to 2.61 mV, lco10 up to 2.26 mVpp, toggles0 0;
  err0 up to 14.3 mV in one sample of seed 7). So 240 s at typical is met only on a
  quieter machine (open). The slice at the kept settings: 1,452 timepoints, 6,372 iterations,
  29 to 49 points an edge, 49 s.
- **Against a tight reference.** load_step at typical with trtol 1 and reltol 3e-5 (572.7 s):
  err0 3.57, err10 1.43, err1 0.49 mV, lco10 1.58, lco1 0.01 mVpp, undershoot 142.2 mV, ring
  21.4 mVpp, iq 63.9 uA. The starting deck was within 0.2 mV of it everywhere. The kept deck is
  within 0.02 mV on err0, err10, err1, lco10 and lco1, 1.2 mV low on undershoot and 2.0 mVpp high
  on ring (trtol 7 at 1e-4: 0.8 and 1.3). ring is the swing from 50 to 200 ns after the 10 mA
  step, and its low point is the trough of the first recovery at 6.052 us, 2.1 mV deeper in the
  kept deck: the fast recovery right after the load edge is where the looser steps show. Both
  are design figures of the load edge; the regulation figures hold.
- **psr and wake with trtol 7 at 1e-4** ran to the end at all three corners. psr: 258.8 s and
  9.41 dB at typical (trtol 1: 8.90 dB), 176.6 s and 1.86 dB at slow_cold, 176.9 s and 16.14 dB at
  fast_hot. wake: 145.8 s and 4.70 us at typical, 119.8 s and 1.74 us at slow_cold, 106.4 s and
  4.92 us at fast_hot.
- **psr's 0.5 dB is a comparator decision, not integration error.** VOUT of the two typical runs
  agrees within 0.6 mV from 4 to 8 us and within 0.05 mV from 5 to 8 us, ripple included. At 8 us
  and again at 9.5 us a comparator decided on another clock and the code stepped at another time
  (14 mV apart by 10 us), which the 6 to 10 us tone fit reads as 8.90 against 9.41 dB. The fit
  window holds code steps, so any numerical change can move this figure by that much.
- **Where the points go now** (load_step at typical, 13 to 15 us, 1 mA, per 200 ns clock period):
  182 with trtol 1, 103 with trtol 7, 87 at 2e-4. Of the 87, 37 follow the rising edge and 34 the
  falling one, and 33 fall in the 0.5 ns after the four corners of the bench clock's 1 ns ramp,
  where ngspice restarts at first order (the 100 ohm into CLK's load leaves an RC of about 10 ps).
  The 10 ns limit holds about 16 points a period in the quiet (a 20 ns limit: 4% fewer points in
  the slice). The operating point (gmin stepping fails, source stepping converges) is a small share:
  the load_step deck stopped at 20 ns took 17.1 s with its netlist.
- **A clock with tanh edges stopped the slice.** The bench clock as a behavioural source with
  tanh edges of the same 0.8 ns 10-90% time (no corners, so no restarts) stopped on 'timestep too
  small' at 1.449 us, at the foot of a rising edge, after 1,414 iterations on its last timepoint.
  Taken back; the bench's pulse stays.
- **The cost of a point is the devices' evaluation.** In the slice ngspice spent 84% of the
  analysis in loading the matrix (568 PSP devices, 160 of them in the 32 array units) and 12% in
  factoring. KLU (46.1 against 46.7 s), bypass = 1, itl4 = 40 and maxord = 3 left the iterations
  unchanged. The array units' five devices each set the gate edges that the figures depend on, so
  we did not merge or share them.

## Operating points of the frozen-core benches (offset, fvf_loop, ea_loop)
Probe decks below were cut from the run folders of `signoff sim signoff/emeld.toml offset
--corner typical --samples 4` and run by ngspice with `optran 1 0 0 0 10u 0` (Newton alone, then
ngspice's dump of the last iterate), one run a line, in the order made.
- **Newton went to NaN within two iterations, at typical without mismatch too.** Every node read
  NaN in the dump with itl1 at 1, 3 or 1000, with and without the old guesses, and at zero load.
  The bias block alone did the same from a zero start; taking out its Schmitt feedback device MS6
  (or the READY inverter) let it converge. Cause: PSP has no step limiting, and every node without
  a guess starts at 0 V, VIN and EN included (a source node is not pinned in the first pass), so the
  first step is taken around a dead circuit: near-floating logic nodes, all 32 switch gates low
  (every unit on), the fast path's pseudo-resistor nodes. Dynamic gmin stepping then ran out of
  its 50 iterations a step, true gmin and source stepping failed (source stepping already at 0 %
  supply), and the transient search ran 3 to 4 minutes a sample (sample 1 stopped on 'timestep too
  small', sample 2 was still running at 5 minutes when stopped). Its 10 us end state is not
  settled either: the pseudo-resistor nodes have time constants of milliseconds.
- **itl2 = 400 let dynamic gmin stepping finish**, with the old guesses, at typical, slow_cold and
  fast_hot and for samples 1 and 2 (offset deck): 12 to 23 s and 2,000 to 5,500 iterations an
  operating point, and the values of the transient search's successful cases (VOUT 0.899515 V,
  VSET 0.42760 V, X 0.60953 V, typical). itl2 = 100 failed at typical, 1 mA. Too slow for the loop
  benches: every `op`, `ac` or `dc` restarts from the guesses (an `op` after `alter il` on a
  converged circuit went through gmin stepping again), and a loop point makes about 15 of them.
- **A full guess converges in 0.2 s.** Every node of the settled typical state (written by
  `wrnodev` after the gmin-stepped point) as a nodeset: samples 1 and 2 converged by Newton alone
  in 0.2 and 0.36 s to the gmin-stepped values within 1 nV. Taking groups out showed which guesses
  matter: VIN, EN and VREF, the switch gates, and the fast path (A, CN, RF, CP, AG, PG). The same
  guess failed at 0 and 10 mA and at the other corners.
- **The window comparators' latches sat at their metastable point.** gmin stepping landed CH's and
  CL's SR latches at Q = QB = 0.585 V (typical and fast_hot; at slow_cold CH resolved and CL did
  not), with the clock held high. Guesses now hold each latch in a stable state; CF's master is
  left to XR, which is high or low with the code.
- **The amplifier's CW and a few stack nodes are held only by leakage.** With everything else
  guessed, Newton stopped in 200 iterations with CW (the bottom of the switched 3 pF, its switch off
  after start-done) swinging between 0.216 and 0.218 V, and at the XR crossing also CF's stack
  nodes (sample 4, 0.5 to 4 mA one at a time: five of nine loads failed). A minimum pull-down on CW
  gated by Q converged every load, but held CW at 0 V, so MCW leaked from VSET and VOUT moved by
  0.12 mV at typical (more when hot): taken back. `.option rshunt=1e12` gives every node 1 pS to
  ground instead: all nine loads converged by Newton (8 s for nine operating points), and against
  the run without it VOUT, VSET, X and XR moved by under 3 uV, CP and PG by 7 uV; only floating
  nodes moved (the replica's off stack U1 to U3, CW from 0.22 to 0.12 V, the latch stacks).
- **Typical guesses failed at the other corners, and a fixed X at 10 mA.** Newton-only points
  from the typical guesses: slow_cold 1 mA, typical and slow_cold 10 mA at code (0,0) went to NaN,
  fast_hot 1 mA converged. In `signoff sim signoff/emeld.toml fvf_loop ea_loop --corner
  slow_cold,fast_hot -j 2` (stopped after fvf_loop) most operating points then went through gmin
  stepping: 7 a point at slow_cold 0 and 1 mA and fast_hot 1 mA (92 to 146 s a point), 15 at
  slow_cold 10 mA; fast_hot at zero load converged directly (17 s). The three corners' settled
  states move together with VIN (NB 0.366 / 0.308 / 0.251 V, X at 1 mA 0.396 / 0.610 / 0.827 V
  at 1.0 / 1.1 / 1.2 V), so each guess is now a line in VIN fitted over the three (within 8 mV
  for all but floating nodes), and X follows the current the arrays leave to MPA, with its slope
  and the unit current fitted the same way. Newton-only points at slow_cold 0 and 1 mA, fast_hot
  1 and 10 mA and typical 0 and 10 mA then converged in 0.7 to 1.4 s, and in the benches every
  0 and 1 mA point at every corner converges directly (below). slow_cold at 10 mA and code (0,0)
  (X at 62 mV) and codes whose arrays exceed the load by several mA (VOUT 0.97 V, the fold sink
  on) still fail.
- **At typical, 10 mA, the fitted guesses did worse than the typical ones** (fvf_loop and ea_loop
  10 and 7 gmin steppings, 181 and 137 s, against 3 and 3 with the first commit's guesses). With
  the replica's code-dependent nodes guessed for code (0,0) it was 11 for fvf_loop (212 s); they
  are left unguessed now, apart from the stack's enable, which follows nc and nf. The cause of
  the difference at typical is not found (open). X's guess with slope 25 V/A and 29 mV lower
  at typical (the first commit's shape) gave 6 and 5 steppings (144 and 118 s); not kept, since
  it was not run at the other corners.
- **frozen_code.inc carried the first cut's five guesses** (NB, PB, VOUT, VSET, X = VIN - 0.4 V)
  next to the code sources, so the three benches set those nodes twice. Moved into the decks that
  do not include core_op.inc; fvf_loop and ea_loop at typical, 10 mA, went through the same
  number of gmin steppings before and after (10 and 7), so the later guess had been the one used.
- **Kept** (benches/core_op.inc): a guess for every node of emeld_core_frozen that no source
  pins, as above, the latches in a stable state; rshunt 1 Tohm; itl1 200 (a failing pass had run
  1000 iterations on NaN) and itl2 400 for the gmin fallback. offset takes VOUT at 1 mA from its
  load sweep (`meas ... at=1m`), so a run makes one fresh operating point instead of two. A sweep
  step across CF's Schmitt threshold is a fold, and ngspice then starts a fresh operating point,
  which is where offset's remaining gmin steppings come from.
- **offset, `signoff sim signoff/emeld.toml offset --corner typical --samples 30 -j 2`** and
  `--corner typical,slow_cold,fast_hot --samples 0`: all 33 runs give offset_mv and ia_dc_ua, in
  227 s of run time (216 s for the 30 samples; wall time of each run from its netlist to its
  log, one thread), against 105.9 core-minutes for CI's 33 runs, 11 of whose samples gave no
  offset. 23 samples and the three corners converge by Newton alone (4 to 6 s a run); samples 7,
  8, 18, 19, 24, 29 and 30 go through dynamic gmin stepping once (at a fold of the sweep or its
  first point); none reaches source stepping or the transient search (with the first guesses of
  this round, sample 5 had needed source stepping, 125 s). 3 sigma 15.7 mV (-12.8 to +15.7 mV);
  typical / slow_cold / fast_hot -0.48 / -0.18 / -0.17 mV.
- **The offset is the settled state's; sample 8 sits on the VREF-referred clamp.** A wake
  transient of the frozen core to 16 us at 1 mA, code (0,0) (probe_state's circuit, mismatch
  sample 1 and 8 of the same draw, averages over 15 to 16 us) against the bench's operating
  point: sample 1 VOUT - VREF 0.6129 / 0.6127 mV, VSET 0.41421 / 0.41421 V, X 0.61043 / 0.61043 V,
  XR 50.6 / 50.6 mV, NB 0.31709 / 0.31709 V, PB 0.65879 / 0.65879 V, DONE and PBW at VIN in both,
  the clamp comparator's CMPW at 1.007 V in both. Sample 8: the transient still ripples by
  17.9 mVpp on VOUT at 14 to 16 us around 21.0 mV (10 us: 20.6 mV), with CMPW at 0.84 V on
  average and VSET 0.41851 V; the operating point gives 18.26 mV, CMPW 0.70 V, VSET 0.41443 V,
  DONE, NB, PB and PBW as the transient. It is the equilibrium inside the clamp's relaxation, so
  sample 8's offset is that of a circuit which the clamp holds about 20 mV high (the open item of
  the clamp section), not a wrong operating point.
- **The loop benches' operating points are the settled state too** (same transient, no
  mismatch, typical). 1 mA at code (0,0), the point of fvf_loop's and ea_loop's AC: VOUT - VREF
  -0.4847 / -0.4847 mV (transient / operating point), VSET 0.427599 / 0.427597 V, X 0.609534 /
  0.609534 V, CMPW 1.0239 V in both. 10 mA at the settled code of 80 units (the load ramped in at
  6 to 7 us; a 10 mA load from EN stopped the transient on 'timestep too small' at 0.14 us):
  -0.4930 / -0.4930 mV, VSET 0.429513 / 0.429512 V, X 0.504585 / 0.504585 V, XR 80.17 / 80.17 mV,
  DONE, NB, PB, PBW and CMPW equal to 0.1 mV.
- **fvf_loop and ea_loop at typical** (`signoff sim signoff/emeld.toml fvf_loop ea_loop --corner
  typical -j 2`, the typical-valued guesses of the first commit): 0 and 1 mA converge by Newton
  throughout (10 to 21 s a point). At 10 mA that version went through gmin stepping 7 and 8
  times (146 and 186 s); with X guessed from the load and code, 3 times (79 and 81 s), same
  figures.
- **fvf_loop and ea_loop at the three corners, as kept** (`signoff sim signoff/emeld.toml
  fvf_loop ea_loop --corner typical,slow_cold,fast_hot -j 2`): every one of the 18 points gives
  its figures, in 1018 s of run time (fvf_loop 597 s, ea_loop 421 s; CI: 77 core-minutes).
  The 12 points at 0 and 1 mA converge by Newton alone (9 to 20 s a point). At 10 mA the points
  still go through dynamic gmin stepping, where the search visits codes whose arrays exceed the
  load (fast_hot once, 38 and 52 s; typical 7 and 10 times, 132 and 186 s; slow_cold 11 and 15
  times, 195 and 251 s); none reaches source stepping or the transient search. fvf_loop pm_deg
  at 0 / 1 / 10 mA: typical 61.0 / 59.9 / 57.4, slow_cold 0.9 / 70.1 / 94.7, fast_hot 62.6 /
  36.9 / 29.1 deg (CI: no value / 25.3 / 57.4, 0.7 / 70.1 / 94.7, 62.6 / 36.9 / 29.1);
  loop1_gain_1mhz typical 2.79 / 0.95 / 5.09. ea_loop pm_deg typical 60.1 / 66.7 / 59.3,
  slow_cold -5.5 / 67.2 / 63.1, fast_hot 64.2 / 64.2 / 60.7 deg (CI: no value / no value / 59.3,
  -5.4 / 67.2 / 63.1, 64.2 / 64.2 / 60.7). Where CI's points had converged directly the figures
  are unchanged; CI's 25.3 deg for the FVF at typical, 1 mA, was measured at the transient
  search's end state. Settled codes: (0,0) at 0 and 1 mA, 80 / 191 / 43 units at 10 mA.
- **Open.** The 10 mA points' gmin steppings (about 10 of the 17 core-minutes): codes well above
  the settled one drive VOUT up to 0.97 V with the fold sink on, a state no guess here describes.
  Sample 8's clamp relaxation and the FVF's 0.9 deg at slow_cold, zero load, are the circuit's.

## Supply rejection at the 10 mA code (emeld_fvf)
Figures from benches/psr_ac.sp (`signoff sim benches/design.toml psr_ac --corner CORNER --at
ncode=N`: the frozen-code core at 10 mA, loop 1's return ratio at X from two closed-loop runs,
the gain from VOUT to X and psr_ac_db = -20 log10 |VOUT / VIN| at 1 MHz), one run a line, in the
order made. Code 80 is the 10 mA settled code at typical, 192 at slow_cold. Baseline at typical:
loop 1 gain 5.09, crossing 15.1 MHz at 55 deg (57.4 in fvf_loop's finer sweep), psr_ac 10.5 dB
(psr 8.9 dB in the whole circuit).
- **Loop 2 takes a quarter of loop 1's gain at 1 MHz.** With VSET held by 1 F the gain from
  VOUT to X is 6.85 and psr_ac 13.3 dB, against 5.09 and 10.5 with VSET free: the amplifier's
  own poles put VSET's answer at 1 MHz in a phase that subtracts. Left as it is; loop 2's
  compensation also sets the wake and the release.
- **The fast path flattens the loop gain from 1.5 to 5 MHz.** The gain from VOUT to X falls as
  1/f up to 1 MHz (M2 into X's 1.3 pF) and then stays near 3 up to 5 MHz, where C1 and stage A
  add their share. So a larger M2 raises the crossover as much as the 1 MHz gain.
- **M2's current rising with the code, first cut: 46 deg.** A quarter-size M2 unit with its own
  NB sink behind each coarse bit (1 um, switched at its drain and its sink's source): gain 11.5,
  psr_ac 17.7 dB, but the crossing moved to 17.8 MHz at 46 deg. VSET rose 19 mV: the narrow units
  carry about 1.37 times M2's current a micron at the same VSG.
- **A lag on the units' gates kept the crossing.** The units' gates take VSET through 120 kohm
  and follow VOUT through a capacitor, so their gain falls away above the corner: 0.5 pF (2.7 MHz)
  gave gain 9.85, psr_ac 16.3 dB, 56.7 deg at 14.1 MHz.
- **Units at 0.6 um put VSET on the lower clamp, and the operating points failed.** With VSET
  within 1 mV of its baseline every operating point of psr_ac fell into the transient search,
  and the one with the 1 F hold landed in a wrong state (Z_X 8.4 kohm at 10 kHz). Gate-switched
  units (no floating drain or source) did not change that. At 0.8 um VSET sits 10 mV higher,
  clear of the clamp, and the points converge again: gain 9.89, psr_ac 16.6 dB, 55.8 deg. The
  bench now takes the return ratio from two closed-loop runs of one circuit, which equals the
  impedance ratio and needs no second kind of operating point.
- **The 1 MHz gain against the crossover's phase.** With 0.8 um units: 1 pF lag, 57.5 deg, gain
  8.39, psr_ac 15.0 dB; 2 pF, 58.5 deg, 6.41, 12.3 dB.
- **7.8 kohm in series with CX gave the margin back.** A zero near 20 MHz (1 pF) lifts the
  phase at the crossing: 0.5 pF lag, 70.0 deg at 17.4 MHz, gain 9.97, psr_ac 16.5 dB; 0.25 pF
  lag (kept), 67.7 deg, gain 10.75, psr_ac 17.2 dB. At 1 MHz CX's 160 kohm is far above the
  resistor, so X still follows VIN.
- **Two NB units a unit (1.6 um) with the 0.5 pF lag did not converge** in psr_ac: the first
  operating point fell into the transient search and the second one failed there. With the
  0.25 pF lag (kept) its points still fall back but finish, and the figures below come from them.
- **slow_cold is short by more than the loop gain (open).** psr_ac at slow_cold, code 192, with
  the 0.5 pF lag: gain 10.3 (4.1 before), but psr_ac 6.5 dB. MPA runs in triode there (X at
  0.29 V, gds 18.7 mS against gm 26 mS), so rds gmA is only 0.35 and the return ratio at 1 MHz
  is 3.6. X moves 4.6 times VIN's ripple, and the rejection is 4 dB below what 1 + T gives, so a
  second path from VIN remains as at typical.
- **Whole circuit, one unit size a run** (`signoff sim signoff/emeld.toml psr --corner typical
  --samples 0`; 0.25 pF lag and the CX resistor in each): 0.8 um on one NB unit 13.97 dB, 1.2 um
  on 1.5 units 15.81 dB, 1.6 um on two units (kept) 16.53 dB. psr_ac at code 80 for the last two:
  gain 13.6 and 16.6, crossing 18.2 MHz at 64.9 and 63.2 deg, psr_ac 19.2 and 20.7 dB. The whole
  circuit stays about 3.5 dB under psr_ac; its VOUT ripple is a clean 1 MHz tone (the 2 and 5 MHz
  parts are under a tenth of it), so the gap is linear, not the integral loop's dither.
- **load_step at typical did not get worse** (`signoff sim signoff/emeld.toml load_step --corner
  typical --samples 0`; baseline err0 3.56, err10 1.43, err1 0.49 mV, lco10 1.57, lco1 0.01 mVpp,
  toggles0 0, undershoot 142 mV). Kept sizes: err0 3.56, err10 1.28, err1 0.49 mV, lco10 1.16,
  lco1 0.005 mVpp, toggles0 0, iq 63.9 uA, undershoot 116.2 mV, overshoot 147.0 mV, ring 20.0
  mVpp. The undershoot gain comes from the CX resistor: X's fast capacitance is MPA's gate alone,
  so MNX pulls X down sooner. With one NB unit a unit: the same to 0.1 mV.
- **fvf_loop's 1 F hold lands in a wrong state when its operating point falls into the
  transient search (open).** `signoff sim signoff/emeld.toml fvf_loop --corner typical --at
  iload=0.01` on the 1.2 um units: the settled-code runs both fell back (a bisection point
  failed outright, so signoff takes no value), and the deck printed a crossing at 0.52 MHz with
  67.7 deg, which is the held state, not the loop (psr_ac on the same circuit: 18.2 MHz, 64.9
  deg). Code (0,0): 116.4 deg at 6.6 MHz (113.4 before); loop1_gain_1mhz 13.64 (5.09 before). At
  1 mA (code 0) the deck printed 28.9 deg at 10 MHz (25.3 before), but its code (0,0) runs fell
  back too. A transient search holds VOUT on the 1 F; the two closed-loop runs of psr_ac do not
  depend on it.
- **1 mA, code 0, kept sizes** (psr_ac `--at ncode=0 --at iload=0.001`, typical): 68.8 deg at
  9.5 MHz, no operating point fell back. The same bench on the baseline netlist stopped: its
  operating point failed in the transient search, so there is no like-for-like figure.
- **slow_cold, whole circuit: 8.0 dB (open)** (`signoff sim signoff/emeld.toml psr --corner
  slow_cold --samples 0`, kept sizes; 2.0 dB before). The units raise loop 1's gain there too,
  but MPA in triode leaves rds gmA near 0.35 (entry above), so the rest belongs with IA_DC and
  MPA's headroom at slow_cold, which the review ties to loop 1's gain (R16).
- **ea_loop at 10 mA, kept sizes: not measured** (`signoff sim signoff/emeld.toml ea_loop
  --corner typical --at iload=0.01`). A bisection point failed in the transient search (settled
  code 70 against fvf_loop's 80), and the settled-code run printed a DC loop gain of -171 dB, the
  held state again; the deck's 59.0 deg belongs to code (0,0) (DC gain 47.8 dB). The 59.3 deg of
  the last sign-off cannot be compared with it.
- **0 mA not measured.** psr_ac at code 0, zero load, kept sizes: the second run's operating
  point failed in the transient search and the return ratio had no data. Open with the
  operating-point aids.

## Fourth round merged (whole circuit)
Figures from `signoff run signoff/emeld.toml` on the merged tree (schematic; the same rows as
`.ci/run`), with the fast path's stage A at twice its width, the arrays' local NB, the M2 units on
the coarse code with the series resistor at CX, the decks at xtrtol 7 and the operating-point
guesses of benches/core_op.inc. Runs one at a time are `signoff sim signoff/emeld.toml BENCH
--corner CORNER --samples 0`.
- **Undershoot is met at every corner:** 92.3 / 96.0 / 87.9 mV at typical / slow_cold /
  fast_hot (142 / 147 / 132 before the round). The doubled stage A starts the pull-down sooner,
  and the series resistor at CX leaves X's fast capacitance to MPA's gate alone.
- **The 10 mA rows hold at every corner and over the eight mismatch samples that ran:** err10
  1.31 / 2.24 / 1.73 mV, lco10 1.32 / 2.81 / 2.46 mVpp; samples 1.0 to 3.3 mV and 1.2 to
  1.7 mVpp. At 1 mA lco1 is 4.34 mVpp at slow_cold; samples 5 and 6 hunt after the release
  (67.0 and 61.7 mV), as before the round.
- **The arrays' local NB costs about 2 dB of supply rejection (open).** psr with the local NB:
  14.1 / 7.6 / 14.5 dB; the same tree with the drivers back on NB (a copy, not committed): 16.0 dB
  at typical and 17.1 at fast_hot. psr_ac (`signoff sim benches/design.toml psr_ac --corner
  typical --at ncode=80`) gives 19.0 dB and loop 1's gain at 1 MHz 20.6 on the merged tree, so the
  small-signal loop is not what changed. The drivers' NB and NBS agree at DC, so we expect the
  difference in the switching (the code moving under the ripple), but the psr deck does not save
  the code and this was not run down. The local NB stays: it removes a 12 mV kick on every bias
  line of the core and brings the typical wake from 4.7 to 1.1 us.
- **psr and wake moved to load_step's settings.** After the M2 units came in, the typical wake
  stopped on 'timestep too small' at 0.50 us and the slow_cold psr at 7.06 us with reltol 1e-4
  and a 5 ns limit. With reltol 2e-4 and 10 ns every corner ran to the end (psr 14.06 dB at
  typical in both settings where both ran; wake 1.11 us). With 4 ns at 1e-4 the typical wake
  also ran (1.105 us), with 10 ns at 1e-4 it stopped at 3.94 us. Mismatch samples 4 and 8 of
  load_step still stop (6.02 and 2.55 us).
- **The ring figure is a slow recovery now.** After 0 to 10 mA at typical VOUT sits 30 to 50 mV
  low from 20 to 200 ns (0.851 V at 50 ns, 0.874 V at 200 ns, code still (0,0)), and after the
  release the plateau falls from 0.977 to 0.958 V: ring 23.0 mVpp (11.5 before the M2 units).
  fvf_fast on the merged tree (`signoff sim benches/design.toml fvf_fast --corner typical`,
  frozen code (0,0), so the M2 units are off): undershoot 93.8 mV, and the fast path now hunts with
  a 6 ns period for about 30 ns (VOUT 0.82 to 0.90 V, X 0.18 to 0.50 V), against a 15 ns hunt that
  died in 20 ns with stage A doubled alone (ring1 22.4 against 7.6 mVpp). With CX behind 7.8 kohm,
  X is a faster node, which buys the undershoot and costs the damping of the fast path's hunt.
  From 50 to 200 ns VOUT then climbs from 0.854 to 0.877 V with X already at its 10 mA level and
  VSET rising (loop 2). Not run down further.
- **Loop margins from settled operating points.** fvf_loop: 64.0 / 70.5 / 68.0 deg at typical
  (0 / 1 / 10 mA), 3.9 / 76.4 / 82.0 at slow_cold, 64.5 / 58.4 / 49.7 at fast_hot; loop 1's gain
  at 1 MHz at the 10 mA code 20.6 at typical and 6.5 at fast_hot. ea_loop: 59.6 / 67.7 / 59.0,
  -8.6 / 66.9 / 71.1, 63.8 / 64.0 / 62.0. Only slow_cold at zero load misses, in both loops, and
  load_step shows it as a 12 to 16 mVpp limit cycle at zero load there (err0 8.6 mV, in the row).
- **CPU.** The sign-off took 92.6 core-minutes of ngspice and Python (13.9 minutes on 8 cores):
  load_step 232 to 311 s a run, psr 158 to 176 s, wake 91 to 109 s. `bash .ci/run` on a fresh
  clone of this revision printed 80.5 core-minutes and 12.0 minutes on 8 cores, with the same
  figures.

## Integral loop: hold band, lag-aware controller, wake preset (emeld_replica, emeld_cf, emeld_ctrl)
The fine decision now has three levels. emeld_replica has two equal branches (MPr, M2r, fold and
the 32 IREP units each): XRL trips at the hold band's lower edge and XR at its upper edge,
because the upper branch sinks 8.5 fine IREP units more (4.2 um on the ND mirror). A second
emeld_cf samples XRL (net CFL). The code steps up while CF is high, down while CFL is low, and
holds in between.

The controller (rtl/emeld_ctrl.sv) works in four modes. The comparators decide on the code of
l clocks before, where l is 0, 1 or 2 (LAG) and is not known to the controller.
- Single steps at once, with escalation armed by start-done or by a window trip. After four equal
  decisions the code climbs one coarse unit a clock, with no wait, while the decision keeps its
  direction. Where the coarse code cannot move, the fine code goes to its end.
- Walk back. At the first turn or hold of a climb the band lies within one of the last LAG + 1
  steps, so the code retraces them, one a clock, to the middle of the oldest one. The first
  decision against the walk comes at walk clock 2l + 1 (or a hold at 2l after a hold at the
  turn). That clock gives l and the step that holds the band. A hold on the walk is not against
  it. A hold at the turn may be IA passing through the band (R39), so the code that held only
  joins the bounds.
- Bisection of that step, each move followed by l clocks of wait. A move against the walk that
  would change the coarse code goes to the coarse boundary first, so after a climb the coarse
  code turns at most twice. A first hold keeps the code and the bounds; a second in a row ends
  the bisection. A decision past the bounds (the load moved) starts waiting steps.
- After a hold, steps that each wait LAG clocks: 1 unit after a hold, doubling while the decision
  keeps its direction, halving at each turn, and no doubling after the first turn.

A window trip moves one coarse unit (the fine code to its end where coarse cannot move) and
counts as an escalated step, so the next decision climbs on or turns. A trip against the last
window step is ignored for two clocks, and a trip in the direction of a walk is left to the walk.
A reversal or a hold disarms escalation, and only a window trip or start-done arms it again. No
move is larger than one coarse unit. The reset is EN AND READY. Between READY and start-done
(synchronised over two clocks) the preset's coarse units load one a clock while CF is high and
CH is low, and the fine code stays 0.

| figure (benches/replica_dc.sp) | typical | slow_cold | fast_hot |
|---|---|---|---|
| IF (uA) | 78.1 | 34.4 | 135.5 |
| lower / upper edge at (0,0) (mA) | 2.289 / 2.442 | 1.782 / 1.852 | 2.786 / 3.030 |
| band at (0,0) / (4,0) / (8,8) (IF) | 1.96 / 1.94 / 1.92 | 2.05 / 2.00 / 1.96 | 1.80 / 1.80 / 1.79 |
| alpha | 0.234 | 0.232 | 0.226 |
| a fine step in IA - IA_DC (IF) | 1.23 | 1.23 | 1.23 |

- **The band first came from an offset in the fold, and it was 12 to 22 IF wide.**
  `signoff sim benches/design.toml replica_dc --corner typical,slow_cold,fast_hot --samples 0`
  with M2r split into two halves and an ND-mirrored sink on one fold gave 12.5 / 17.0 / 22.2 IF
  at codes (0,0) / (4,0) / (8,8) at slow_cold. At typical and fast_hot XR never rose, because a
  sink at XR larger than the fold's 0.5 uA pull-up holds it low. Cause: an offset in the fold
  changes M2r's current, so VOUTR moves, and MPr, which is in triode, loses current. IA then has
  to move about 11 times further than 80 times the offset, by an amount that depends on X and the
  corner. Fix: the offset is applied at VOUTR, where the IREP units act, in a second branch. This
  costs 72 devices.
- **The band is two fine units wide, not one.** A fine step moves IA - IA_DC by (1 + alpha) IF,
  about 1.23 IF, so a band one unit wide can fall between two codes and dither. With 1/alpha
  units on each side the band is IA_DC +- IF (table above). The lower edge at (0,0) stays above
  1.78 mA, so 1 mA stays at (0,0) at every corner.
- **The unit replica would have cost 5 to 8 uA at zero load.** The upper edge needs the ND mirror,
  which runs only while a bit is on. Fix: XRL high also turns the unit replica on. At zero load
  and 1 mA it stays off, and at code (0,0) the upper edge appears once IA has passed the lower
  one. Quiescent current at typical went from 72.6 to 74.2 uA (load_step below).
- **Halving and doubling together limit-cycled.** tests/rtl/tb_ctrl_loop.sv, slow_cold, code 48
  load: waiting steps that doubled on every equal decision and halved on a turn cycled 41, 45,
  53, 49, 41. Fix: doubling stops at the first turn after a hold.
- **A controller that waits less than the lag limit-cycles.** The loop bench with LAG = 1 against
  a plant of two clocks of lag failed 27 of 126 cases, with the coarse code turning 4 to 9 times.
  In the whole circuit at typical the lag is one clock (a coarse step at 9.45 us, CF still high
  at the 9.55 us sample, low at 9.75 us), but LAG stays 2, the review's measured figure.
- **Carry boundaries and a 3 mA load hold still.** In the loop bench (typical, slow_cold and
  fast_hot figures from replica_dc, decision lags of 0, 1 and 2 clocks) loads whose settled code
  is 32, 48 and 64 hold with no move over the last 20 clocks. At fast_hot 3 mA lies inside the
  band at (0,0), so nothing toggles (review R33).
- **slow_cold needs more than 4 us for 0 to 10 mA.** A fine unit is 35 uA there, so 10 mA is 190
  units, or 12 coarse ones, and at one coarse unit every three clocks the loop bench takes 38
  clocks. The bench allows 40 clocks at slow_cold and 20 at the other corners.

Whole circuit, `signoff sim signoff/emeld.toml load_step --corner C --samples 0 --out
build/sim_TAG`. The code is read from fsum and csum, sampled 190 ns after each rising edge.
- **Attempt 1: wait after every window step, escalation after four fine steps** (sim_a1, sim_a2).
  Typical stopped on 'timestep too small' at 10.950 us and fast_hot at 7.150 us, both at a
  falling clock edge. Up to there at typical, CL at 6.25 us, four fine steps, escalations every
  three clocks to 84 and the search reached 80 at 10.65 us, 4.65 us after the step.
- **Attempt 2: a trip counts as an escalated step** (sim_a3, typical). err0 3.47, err10 0.75,
  err1 2.99 mV, lco10 1.37, lco1 5.41 mVpp, toggles0 0, iq 74.2 uA. At 1 mA the search's 8-unit
  step at coarse 0 (13.04 us) dropped VOUT under the window while VSET was still wound down from
  the release. CL and CH followed, and the last move came at 14.85 us, so ripple_1ma failed.
  Kept: the trip rule. Changed: single fine steps where the coarse code cannot move, and one
  clock of wait after a trip (sim_a4 typical, sim_a5 fast_hot). Typical: err10 0.75, err1
  2.12 mV, lco10 1.36, lco1 2.77 mVpp, the 10 mA code 78 from 10.25 us. fast_hot: err10 5.45 mV
  and lco10 6.81 mVpp (missed). There CL added a coarse unit (2.2 mA) at 6.25 us, VOUT rose 21 mV
  past VREF, CH took the unit back, and the search from 0 reached 18 only at 10.45 us.
- **Attempt 3: an opposite trip ignored for two clocks after a window step, doubling after the
  search** (sim_a8 typical, sim_a9 fast_hot; kept). Typical as before. fast_hot: CL 16, the CH
  ignored, then 32, 48, 40, 44 and 42 from 9.25 us, 3.25 us after the step, and the 10 mA window
  holds still (VOUT 0.10 mVpp). The run stopped on 'timestep too small' at 11.550 us, at a
  falling clock edge during the release.
- **Not kept: two coarse units an escalation after a trip** (sim_a10, typical). The first
  escalation (16 to 48 at 6.65 us) lifted VOUT past the window, CH took a unit back, and the
  search that followed assumed a residual under 16: the code was still 53 at 11 us against a
  settled 78 (err10 4.52 mV, lco10 8.27 mVpp).
- **Open: at typical the last move after 0 to 10 mA comes at 10.25 us.** Four escalations of
  three clocks and a search of three waiting steps take 21 clocks after the CL trip. The code
  moves from 76 to 78 in the 10 to 11 us window (2 LSB, the target's limit), and lco10 is
  1.36 mVpp. Settling in 4 us needs the wait cut to one clock, which the loop bench's two-clock
  lag does not allow.
- **fast_hot with the load edges 20 ns later** (`signoff sim benches/design.toml load_step_shift
  --corner fast_hot --samples 0 --out build/sim_s1`, the kept controller, ldo_measure.py as post):
  err0 3.22, err10 0.38, err1 0.19 mV, lco0 3.73, lco10 0.10, lco1 0.06 mVpp, toggles0 0,
  undershoot 88.2 mV. The 10 mA code is 42 from 9.25 us and the 1 mA code 0 from 13.65 us, so
  neither window sees a move.
- **Mid loads** (benches/load_step_mid.sp, 0 to 3 mA, then 6 mA; `signoff sim benches/design.toml
  load_step_mid --corner C --samples 0`). fast_hot: the 3 mA code is (0,0) from 8.85 us (3 mA
  lies inside the band at (0,0)), VOUT 0.03 mVpp over 10 to 11 us; the 6 mA code is 18 from
  13.45 us, VOUT 0.03 mVpp over 15 to 16 us, err 0.24 and 0.33 mV.
- **Mid loads at typical** (edges at 6.05 and 11.05 us, see the last item): the 3 mA code is 7
  from 8.65 us and the 6 mA code 37 from 13.45 us; VOUT 0.02 and 0.01 mVpp, err -0.50 and
  -0.52 mV over the two windows.
- **slow_cold misses ripple_10ma now: 4.87 mVpp** (`signoff sim signoff/emeld.toml load_step
  --corner slow_cold --samples 0 --out build/sim_a12`; 2.81 before). err0 9.44, err10 3.66,
  err1 0.14 mV, lco0 16.3 (the zero-load oscillation of R23), lco1 0.19 mVpp, toggles0 0, iq
  54.1 uA, undershoot 95.3 mV. Cause: the 10 mA code is 190 units there, and at one coarse unit
  every three clocks it is still climbing through the window (112 at 10 us, 128 at 10.25 us,
  each step 0.56 mA). At 1 mA the code is 0 from 13.05 us. A binary search over the whole code
  with two clocks of wait needs about seven waiting steps, 22 clocks, so the 10 mA window cannot
  be quiet at slow_cold unless the wait is cut to the circuit's one clock (item on LAG above).
- **The frozen-core benches take the new port** (XRL added in benches/emeld_core_frozen.inc,
  fvf_fast.sp and leak_mpa.sp). fvf_fast at typical: undershoot 94.2 mV, iq 68.7 uA. fvf_loop at
  typical, 1 mA: 68.8 deg (70.5 before; MPrH adds a finger's gate to X), settled code 0.
- **wake at typical is unchanged:** 1.12 us (`signoff sim signoff/emeld.toml wake --corner
  typical --samples 0`), 1.11 us before.
- **Open: 'timestep too small' while CF's Schmitt trigger switches.** load_step_mid at typical
  stopped at 6.335 us (edges at 6.00 us) and at 7.540 us (edges at 6.02 us). At both stops XR
  was crossing CF's thresholds slowly (at 7.540 us it rose from 0.35 to 0.66 V in 30 ns while
  CLK was high and CF's master latch was open), as in the typical wake stop of the CPU section.
  The other stops of this section fall at a falling clock edge. The second branch doubles the
  Schmitt switchings. We expect a buffer between XR and the Schmitt trigger (a long-channel
  inverter pair), which keeps the trigger's snap off the high-impedance XR, to remove these
  stops, but it was not tried: the cause is being hunted elsewhere (R25).

Climb, walk back and bisection (rtl/emeld_ctrl.sv as described above). The loop bench now allows
20 clocks at slow_cold as at the other corners, and it has a 10 to 0 mA case and a second 0 to
10 mA case.
- **The loop bench's settling count was wrong.** In `judge` of tests/rtl/tb_ctrl_loop.sv,
  `int d = codes[i] - fin;` in a loop body is initialised only once by Icarus, so the clocks to
  come within 2 LSB and the coarse turns were taken from stale values. Fix: the variables are
  declared once and assigned in the loops. With the fix the merged controller misses 20 clocks
  in 21 of 144 cases, all at slow_cold and at every lag: 0 to 10 mA 38 clocks, 5 to 10 mA 26,
  10 to 1 mA 23 to 25, 10 to 0 mA 23, 10 to 3 mA 21 to 25, wake into 5 mA with preset 0 21.
- **Neither candidate fits in 20 clocks at two clocks of lag.** Waiting steps give one decision
  every three clocks, about seven in 20 clocks. Doubling waiting coarse steps (1, 2, 4) and then
  halving to 2 LSB needs about ten, so 0 to 10 mA at slow_cold takes about 24 clocks. Climbing
  without the wait is fast, but at an unknown lag of 0 to 2 clocks the turn only says that the
  band lies within the last three coarse steps, and halving 48 LSB with waits again ends near
  24 clocks. We keep the climb and use the walk back to find the lag, so the bisection waits
  only as long as the lag.
- **Loop bench, kept.** All 144 cases pass at decision lags 0, 1 and 2 (the smoke bench has 156
  checks). The longest settling is at slow_cold, lag 2: 0 to 10 mA in 19 clocks, 10 to 3 mA in
  18 and 5 to 10 mA in 15. 10 to 1 mA and 10 to 0 mA take 11 clocks at slow_cold and 2 to 4
  elsewhere. The coarse code turns at most twice, and nothing moves over the last 20 clocks.
  The cost is area: yosys maps the controller to 3242 generic cells with 127 flops, against 429
  and 29 before, mostly for the walk's path and the bounds (9 bits each).

Whole circuit, `signoff sim signoff/emeld.toml load_step --corner C --samples 0 --out
build/sim_eN`, the code read from fsum and csum 190 ns after each rising edge.
- **Attempt 1: one clock of wait after a window trip** (sim_e1 slow_cold, sim_e2 typical).
  slow_cold stopped on 'timestep too small' at 10.72 us. Up to there: CL at 6.25 us, the climb
  to 208 at 8.85 us, the turn at 9.05 us, the walk 192, 176, 168, the first decision against it
  at its third clock (lag 1), then 184, 188 at 10.05 us and 190 at 10.45 us. VOUT stayed within
  893.8 to 908.0 mV during the climb. Over 10 to 10.72 us: err10 0.77 mV, lco10 1.02 mVpp and 6
  toggles. Typical ran to the end: err0 3.47, err10 0.53, err1 0.49 mV, lco0 3.45, lco10 0.017,
  lco1 0.010 mVpp, toggles0, toggles10 and toggles1 0, code_drift_lsb 0, iq 74.2 uA, undershoot
  93.3 mV, overshoot 145.3 mV, recover 2.04 us, ring 77.2 mVpp. The 10 mA code is 79 from
  8.45 us, 2.45 us after the step. Cause of the slow_cold miss: 188 came one clock after 10 us,
  so the code drifts 6 LSB over 10 to 11 us. Changed: no wait after a trip.
- **Attempt 2: no wait after a trip** (sim_e3 slow_cold, sim_e4 fast_hot, sim_e5 typical).
  slow_cold ran to the end: err0 9.44, err10 1.15, err1 12.03 mV, lco0 16.3 (R23), lco10 1.42,
  lco1 12.57 mVpp, toggles0 0, toggles10 13, toggles1 0, code_drift_lsb 2, iq 54.1 uA,
  undershoot 95.3 mV, overshoot 85.1 mV, recover 3.92 us, ring 35.9 mVpp. The climb reached 208
  at 8.65 us, and a hold at the walk's second clock put the code at 192. That hold was false (IA
  still settling after the climb): the waiting steps then went 191, 189, 185, 187, 189, 191 and
  reached 190 only at 13.85 us. The 1 mA miss comes from the release. CH took the code down one
  coarse unit a clock from 14.05 to 16.45 us with VOUT 925 to 945 mV, and the fine code then went
  to 0. VOUT fell to 887.6 mV and swung up to 917.9 mV at 17.8 us while loop 2 recovered from
  the wound-down VSET, so it was still 12 mV high at 18 us. fast_hot stopped on 'timestep too
  small' at 14.55 us, in the release. Up to there the lag is 0 and the 10 mA code is 42 from
  7.85 us, 1.85 us after the step: err0 3.22, err10 0.38 mV, lco0 3.73, lco10 0.028 mVpp,
  toggles0 0, toggles10 0, code_drift 0 over 10 to 11 us, undershoot 88.2 mV. Typical: the same
  figures as attempt 1 within 0.003 mV, and the 10 mA code is 79 from 8.65 us. The trip and the
  first climb step in two clocks in a row lifted VOUT to 917.6 mV, 2.6 mV past the window (the
  CH that follows a CL step is ignored for two clocks). Changed: a hold on the walk does not
  count, and the way back to a code that held at the turn may take two clocks.
- **Attempt 3: a hold on the walk does not count** (sim_e6 slow_cold, sim_e7 typical, sim_e8
  fast_hot; kept). slow_cold ran to the end: err0 9.44, err10 0.64, err1 11.73 mV, lco0 16.3,
  lco10 0.76, lco1 12.27 mVpp, toggles0 0, toggles10 2, toggles1 0, code_drift_lsb 2, code10
  190, iq 54.1 uA, undershoot 95.3 mV, overshoot 85.2 mV, recover 3.91 us, ring 36.0 mVpp. The
  walk found lag 1 at its third clock (9.65 us), and the bisection went 184, 188 at 9.85 us and
  190 at 10.25 us, so the last move (2 LSB) falls inside the 10 mA window. The 1 mA window
  misses as in attempt 2, for the same cause. Typical: the figures of attempt 2, with the 10 mA
  code 79 from 8.65 us (lag 0 found at the walk's second clock, then 72, 76, 78, 79).
  fast_hot stopped on 'timestep too small' at 14.55 us again, in the release, with the figures
  of attempt 2 up to there (the 10 mA code 42 from 7.85 us, toggles10 0, lco10 0.028 mVpp).
- **Open: slow_cold's 10 mA code moves at 10.25 us** (toggles10 2, code_drift_lsb 2, the
  target's limit). At lag 1 the bisection of a 16 LSB coarse step takes three moves of two
  clocks each after the walk, and CL only trips at 6.25 us. Two clocks must still be found.
- **Open: slow_cold misses accuracy_1ma and ripple_1ma** (err1 11.7 mV, lco1 12.3 mVpp). The
  release takes the code down one coarse unit a clock on CH for 2.4 us, and loop 2 is still
  swinging back from the wound-down VSET at 18 us. A faster coarse descent on CH (R29) or a
  guard on VSET during the release are the candidates.

## Simulation robustness and crossed corners (h-robust)
Stops below were reproduced outside signoff on the decks signoff wrote, with the kit's mismatch
libraries and `.option seed=N` for sample N (that is how signoff draws a sample) and every node
saved; each figure comes from one such run.

### The 'timestep too small' stops
- **Three stops, each deterministic.** load_step sample 8 stops at 2.5505 us (CLK at 0.555 V on its
  falling ramp) and sample 4 at 6.0221 us (17 ns after the 10 mA edge, while the fast path hunts),
  both as in the sign-off. The charged-lane wake of the robustness set (below) stops at 50.476 ns
  at typical, with EN still low and the whole macro off: a 20-second repro. Each ends with a
  1.25e-20 s step, ngspice's delmin (1e-19 s at the 10 ns limit) cut once more by 8 after a failed
  Newton solve. itl4 = 100 and `convlimit=0` stop at the same point.
- **Not the cosimulation.** The wake and sample 8 stop at the same time to 5 digits with d_cosim
  and the DAC bridges replaced by 0 V sources (ADC bridges only), and the wake also with no XSPICE
  device at all. ngspice then names node "vin" instead of "cause unrecorded": with XSPICE in the
  netlist the trouble node is not reported. Moving CLK's ADC threshold to 0.45 and 0.3 VIN left
  the stops where they were, and no run printed a d_cosim warning ("behind vtime", "in the past").
- **Not the rppd.** With every rppd replaced by an ideal resistor of its nominal value and its
  capacitance to the body, the wake stopped at the same 50.476 ns. (Samples 4 and 8 ran on with
  ideal resistors, but their trajectories changed from 50 ns on, so that proves nothing.)
- **The Newton step goes to kilovolts, then PSP returns NaN.** We trapped the first invalid
  floating-point operation (FE_INVALID unmasked under gdb once the transient had started). In the
  wake it is log(-1.91) inside psp103.osdi for XMTP2 of emeld_ea, and the voltages handed to that
  evaluation were 1849 V at its gate and 3614 V at its source: the iterate had already diverged.
  In sample 8 the first NaN comes from XM4 of CH's latch. From then on the solution is NaN, and
  every shorter step fails the same way. The rppd's "V(i1,c) exceeds vmax" warnings are the same
  divergence in the operating point: the kit leaves vmax at the model's default of 9.9e9 V, so the
  warning means an iterate past 1e10 V (with `set ngdebug` ngspice prints "node vin is nan" in the
  first operating-point iterations; gmin stepping then converges).
- **The singular rows are PSP's noise nodes.** Each PSP103 instance has an internal node NOI for
  the induced gate noise (`I(NOIR) <+ V(NOIR)/mig`, plus CGeff). It has no other DC path, and
  1/mig swings with bias over tens of decades: in the wake's factored matrix at its last good
  point (`mdump`, node numbers read from ngspice's node list under gdb) the NOI pivots are the
  extreme ones, 1e40 S on M2r of the replica (mig at its 1e-40 floor), 1.2e17 S on XMTP2 of the
  amplifier (the device that produced the first NaN), 3e14 to 3e15 S on devices of CF, the bias
  and the M2 units' gate switches; at slow_cold KLU reports NOI nodes of the bias block as
  singular (0 S, below). ngspice refactors with Sparse 1.3 on the pivot order of its last reorder
  and reorders only on an exactly zero pivot, so when an iterate takes such a node's conductance
  to nearly nothing the stale pivot is tiny and the update is kilovolts. KLU, given the same deck,
  reproduces the same 20 timepoints (within 2e-18 s and 0.2 mV), solves the step at 50.636 ns
  where Sparse diverged, and runs on; Sparse with `pivrel=0.1` also runs. But KLU stops where the
  row is exactly singular: at slow_cold the robustness decks with KLU stopped at 0.1506 us after
  "singular matrix: check node n.xtop.xbias.xmsu2.nsg13_lv_nmos#NOI" (and xmna) had made the
  operating point fail through source stepping. The fourth round's open entry (the fast_hot stop
  that "points at state the solver keeps from the failed solve") fits the same mechanism.
- **Mend tried: KLU and 0.1 nS from every node to ground (`.option klu rshunt=1e10`)** in the
  whole-circuit decks (load_step, psr, wake, power_down and the robustness decks). rshunt gives
  each NOI node a conductance floor, which no change of the circuit can, since the node is inside
  the kit's model; KLU copes with the 1e17 to 1e40 S pivots that remain. At the circuit's own nodes
  0.1 nS is far below every bias path (the pseudo-resistors are a few Mohm, the weakest bias branch
  40 nA). Each half alone was tried first and falls short:
  - KLU alone: sample 8 ran to 3 us, sample 4 to 7 us, the typical charged-lane wake and the
    typical robust_psr to their ends; load_step at typical against Sparse (same day): err0
    3.4378 / 3.4379, err10 1.3133 / 1.3117, err1 0.4878 / 0.4878 mV, lco10 1.3166 / 1.3175 mVpp,
    undershoot 93.48 / 92.34 mV, overshoot 145.3 / 145.4 mV, ring 23.50 / 23.04 mVpp, iq 72.60 /
    72.60 uA, toggles0 0 / 0, CPU 271 / 386 s on a shared machine. But robust_load and robust_ramp
    at slow_cold stopped at 0.1506 us (singular NOI rows, above).
  - rshunt alone, on Sparse: the slow_cold deck ran (0.6 us cut, operating point by dynamic gmin
    stepping, no singular-matrix warning under KLU either), the typical charged-lane wake ran to
    its end, sample 8 to 3 us and sample 4 to 7 us; but robust_psr at typical stopped at 7.874 us
    (7.867 us without it), in the 10 MHz burst.
  - Both together: samples 8 and 4 ran past their stops (3 and 6.5 us runs), seven of the nine
    robustness runs below ended, and load_step at typical gives
    err0 3.479, err10 1.343, err1 0.506 mV, lco10 1.315, lco1 0.006 mVpp, toggles0 0, iq 73.02 uA
    (0.42 more: the shunts), undershoot 92.62, overshoot 145.1 mV, ring 22.50 mVpp, 314 s.
- **What the shunt moves: the nodes that float while EN is low.** Their operating-point level is
  set by leakage, and 0.1 nS overrides it: Y of the X damping goes from 0.269 to 0.077 V, the
  replica's G1 from 1.06 to 0.12 V and U1 from 1.09 to 0.03 V. The wake then starts from another
  state, and load_step's wake_peak (0 to 2 us) reads +44.5 mV against -2.4 mV. With 1e-16 S
  instead, KLU still stopped at slow_cold ("singular matrix: check node xtop.xea.sn", the
  amplifier's follower source, floating while EN is low) and Y came out at 0.579 V, so these
  levels are not defined by the circuit at all: the wake depends on where the operating point
  happens to leave them. The charged-lane wake shows the same (below).
- **The wrapper stays as it is.** d_cosim runs Icarus only after a converged solve; it cannot set
  a breakpoint at a future clock edge from the netlist, and the pulse source already puts
  breakpoints at every corner of the clock. What the plan suspected (a step rejected after Icarus
  had run past it) was seen once, at reltol 1e-3 in the fourth round ("behind vtime"), and did not
  appear in any run of this topic.
- **Also seen: nodes that float while EN is low.** The next poorly conditioned rows after the NOI
  nodes are circuit nodes between two off devices while EN is low (the replica's U1 to U3 and G1,
  the FVF's AGR and RF, CF's PK and NV, and Y/XZ of the X damping, which the operating point
  leaves at 0.268 V by leakage), and there the Sparse and KLU solutions of good points differ by
  0.1 to 0.2 mV. A reset level on each (as TC1 of emeld_ea has) would be cleaner; these blocks
  belong to other topics, so we leave it to their owners.

### Robustness set (`make robust`)
Four decks in benches/robust/, run through benches/robust.toml (which includes design.toml), each
under 10 us, all at load_step's step limit and trtol and at the reltol given by `--at rtol=`
(default 2e-4, the decks' own). `make robust` runs every deck at the three corners and at reltol
2e-4, 1e-4 and 1e-3 (36 runs, about 3 core-minutes each) and prints one line a run with the time
reached and whether it ended; `make robust ROBUST_TOLS=2e-4 ROBUST_CORNERS=typical` is a subset.

| deck | stimulus | also prints |
|---|---|---|
| robust_load | 0 to 5 mA at 3 us, 5 to 0 at 4.5 us, 0 to 10 mA at 6.037 us (off the clock grid), 10 to 1 mA at 7.52 us; 5 ns edges; to 9 us | |
| robust_ramp | 0 to 5 mA at 3 us, 5 to 10 mA from 4 to 6 us, 10 to 1 mA at 7 us; to 9 us | |
| robust_psr | psr's 10 mA load and PRESET; 40 mVpp on VIN at 0.3 MHz (3.5 to 6.83 us), 3 MHz (to 7.83 us), 10 MHz (to 8.83 us); to 8.9 us | rejection of each burst over its second half |
| robust_wake | VOUT starts at 0.9 V with EN low, no load, EN rises at 0.2 us; to 5 us | VOUT's lowest and highest point after EN |

Results at the decks' own reltol (2e-4), one run a cell: the time reached and whether the run
ended, in each solver setting this topic tried (Sparse is the sign-off's state before it).

| deck | corner | Sparse | KLU | KLU and rshunt (kept) |
|---|---|---|---|---|
| robust_load | typical | ended (222 s) | ended (186 s) | ended (261 s) |
| robust_ramp | typical | ended (206 s) | ended (170 s) | stopped at 4.516 us (133 s) |
| robust_psr | typical | stopped at 7.867 us | ended (183 s) | ended (213 s) |
| robust_wake | typical | stopped at 0.0505 us | ended (85 s) | ended (125 s) |
| robust_load | slow_cold | | stopped at 0.1506 us | ended (191 s) |
| robust_ramp | slow_cold | | stopped at 0.1506 us | ended (173 s) |
| robust_psr | slow_cold | | ended (147 s) | ended (205 s) |
| robust_wake | slow_cold | | ended (89 s) | ended (108 s) |
| robust_load | fast_hot | | ended (187 s) | stopped at 6.150 us |

- **Not every run ends yet (open).** With KLU and the shunt, robust_ramp at typical stopped at
  4.516 us, halfway up the 5 to 10 mA ramp, after KLU had reported "singular matrix: check node
  xtop.xch.r" six times: R of CH's SR latch, a node that is always driven, so the singular block is
  most likely the latch's cross-coupled pair at its switching point rather than a missing DC path
  (not run down). Sparse does not flag such a block and
  ran this deck to its end; KLU does. We stop here on it: three settings tried, each taken as far as
  the runs above. A mend that keeps KLU would bound the step across the latches' decisions, and
  one that keeps Sparse would need its pivots refreshed (ngspice reorders only on an exactly zero
  pivot); neither is in reach of a deck's options today. robust_load at fast_hot also stopped
  with KLU and the shunt, at 6.150 us (150 ns after the 0 to 10 mA edge), after "singular matrix:
  check node n.xtop.xea.xmvdb.nsg13_lv_pmos#NOI": a noise node singular in spite of the 0.1 nS,
  which we did not run down either. The other settings of the set (slow_cold and fast_hot for
  every deck, reltol 1e-4 and 1e-3) were not run for lack of time.
- **So the decks' setting is the lead's call.** The sign-off decks (load_step, psr, wake,
  power_down) with `.option klu rshunt=1e10` are commit 1ea455e, reverted at the branch's tip: it
  fixes mismatch samples 4 and 8 (each half alone fixed them too) and keeps load_step's typical
  figures, but it was not run over the sign-off's corners, and in the robustness set it stopped
  two runs that Sparse or KLU alone ran. The robustness decks keep KLU and the shunt, so `make
  robust` shows where that setting still stops.
- **psr at other frequencies** (the bursts' second halves): 23.6 dB at 0.3 MHz, 7.6 at 3 MHz and
  3.5 at 10 MHz at typical; 19.6, 1.8 and 1.4 dB at slow_cold. Above 1 MHz the rejection falls
  off fast (R28's curve).
- **Charged-lane wake (R38).** With VOUT at 0.9 V and EN rising at 0.2 us, VOUT's lowest point
  after EN was 656 mV at typical and 708 mV at slow_cold (KLU and shunt), and 566 and 6.6 mV in
  the KLU runs; its highest 1093 and 999 mV (990 and 907). So the soft start restarting from 0 V
  pulls the lane down by 200 mV to all of it, as R38 says, and how far depends on the levels the
  power-down nodes start from (above). The lane also overshoots to 1.09 V at typical.

### Crossed corners (`make crossed`)
benches/crossed.toml includes design.toml and adds seven corners across the specification's range
that the sign-off's three leave out: ss_hot (ss, 1.0 V, 85 C, wcs passives), ff_cold (ff, 1.2 V,
-20 C, bcs), ff_hot_low (ff, 1.0 V, 85 C, bcs), ss_bcs (ss, 1.0 V, -20 C, bcs passives), ff_wcs
(ff, 1.2 V, 85 C, wcs passives), sf_low and fs_low (1.0 V, 27 C, typical passives). Each block's
shortest bench ran once at each (`signoff sim benches/crossed.toml BENCH --corner ... --samples
0`, schematic; offset without mismatch, so its figure is the systematic part).

| corner | start-up (us) | IF (uA) | full scale (mA) | coarse edge (ns) | IA_DC(0) (mA) | alpha | CF up / down (VIN) | CF delay up (ns) | W of CH / CL (mV) | fvf_fast undershoot / overshoot (mV) | ring (mVpp) | clamp I2 (uA) | offset (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0.041 | 31.2 | 8.48 | 88 | 1.98 | 0.252 | 0.610 / 0.403 | 0.6 | 18.2 / -17.7 | 101.3 / 99 | 6.0 | 5.37 | 0.25 |
| ff_cold | 0.016 | 156.2 | 42.49 | 101 | 2.34 | 0.225 | 0.584 / 0.428 | 136.6 | 12.2 / -12.7 | 96.2 / 186 | 68.2 | 5.37 | -0.62 |
| ff_hot_low | 0.026 | 43.3 | 11.78 | 66 | 2.31 | 0.355 | 0.594 / 0.448 | 0.4 | 19.2 / -18.7 | 98.9 / 79 | 23.1 | 6.30 | 3.89 |
| ss_bcs | 0.037 | 35.1 | 9.54 | 88 | 2.09 | 0.228 | 0.648 / 0.352 | 0.7 | 15.2 / -15.7 | 91.5 / 88 | 22.3 | 4.88 | -0.12 |
| ff_wcs | 0.018 | 138.1 | 37.55 | 100 | 2.30 | 0.226 | 0.565 / 0.448 | 0.3 | 14.2 / -14.7 | 94.6 / 186 | 49.5 | 6.23 | -0.08 |
| sf_low | 0.031 | 41.7 | 11.33 | 92 | 2.00 | 0.284 | 0.641 / 0.435 | 0.5 | 15.2 / -15.7 | 94.0 / 82 | 22.1 | 4.97 | 4.73 |
| fs_low | 0.030 | 35.5 | 9.64 | 89 | 1.98 | 0.307 | 0.587 / 0.373 | 27.3 | 14.2 / -14.7 | 103.1 / 86 | 10.4 | 5.18 | -0.45 |

Every bench ran to its end at every crossing, and the bias starts, the windows trip and the clamp
acts everywhere. What misses or moves out of the range the three sign-off corners show:
- **The array's full scale is 8.48 mA at ss_hot, short of the 10 mA load.** The units were sized
  for slow_cold (9.5 mA); heat costs more mobility than cold does, so at ss and 85 C with 1.0 V the
  code saturates at full scale and MPA must carry at least 1.5 mA more than IA_DC asks. A load
  step at ss_hot is the check: `make crossed-load` (R39 section) regulates 10 mA there, at code 204
  with MPA carrying the rest.
- **fvf_fast's undershoot passes 100 mV at ss_hot (101.3) and fs_low (103.1).** The frozen-code
  core bench reads 93.8 at typical, so these two crossings take most of the margin the R26 target
  of 85 mV was meant to keep. The rows bind at every crossing of 1.0 to 1.2 V and -20 to 85 C, and
  the whole-circuit load step at ss_hot fails the undershoot row (100.3 mV with the deck's 10 ns
  step limit, `make crossed-load`, R39 section; the core bench's 101.3 mV stays the figure).
- **The fast path rings after the release at fast and cold or fast with wcs passives:** ring
  68.2 mVpp at ff_cold and 49.5 at ff_wcs (target 10), overshoot 186 mV at both, against 23.1 at
  ff_hot_low. Both corners run at 1.2 V, where stage A and MNX are strongest.
- **W of the window comparators spreads to 12.2 mV (ff_cold) and 19.2 mV (ff_hot_low).** The
  width ratio and the longer INN device cancel each other's temperature drift only along the
  sign-off corners' diagonal (slow with cold, fast with hot); crossed, the two drifts add, and W
  spans 12.2 to 19.2 mV against the 15 +- 1 mV of doc/interfaces.md.
- **alpha rises to 0.355 at ff_hot_low and 0.31 at fs_low** (0.23 on the diagonal): at the 10 mA
  code IA_DC is about 1 mA higher there, which MPA carries.
- **Systematic offset 4.7 mV at sf_low and 3.9 at ff_hot_low** (below 1 mV elsewhere), most of the
  +-5 mV before mismatch.
- **CF changes inside the wrong clock phase at ff_cold (and late at fs_low).** At ff_cold CF rose
  36 ns after a rising CLK edge, while its slave should hold: XR reached the Schmitt trigger's
  upper threshold during CLK high, and in one 0.96 ns step XB, M, MB, the slave's S and SB and CF
  all switched together. Either MB's edge kicks the slave's keeper-held node S over through the
  off pass gates, or Newton landed the slave latch in its other state over a step too long for the
  regenerative event; a rerun with a 20 ps step limit around 12.887 us would tell, and was not
  made. At fs_low CF moved 27.3 ns after the sampling edge instead of under 1 ns. The controller
  samples CF on the rising edge, so a CF that moves in the high phase can change at that edge.

## Loops, VSET clamp and fast path, fifth round (emeld_fvf, emeld_ea)
These changes are on branch h-loops and were not merged: on the merged tree (with the integral
loop's hold band) load_step at slow_cold failed its first operating point at reltol 2e-4 (Sparse),
and with reltol 1e-4 or pivrel 0.1 it ran but gave err0 18.5 and 18.1 mV (function and
zero_load_accuracy at most 15), while fast_hot stopped on 'timestep too small' at 6.55 us
(Sparse and KLU alike). The findings below stand as the analysis of R23, R24 and R26.
Loop figures are from `signoff sim signoff/emeld.toml fvf_loop ea_loop --corner CORNER --samples
0` (one run a point), the loop state from benches/loop_probe.sp (`signoff sim benches/design.toml
loop_probe --corner CORNER --at iload=I`: the frozen core's operating point and both loop gains,
loop 1 at X by the impedance ratio with loop 2 closed, loop 2 broken at INN). Whole-circuit
figures are from `signoff sim signoff/emeld.toml load_step --corner CORNER --samples 0`,
schematic. Baseline at slow_cold, zero load: fvf_loop 3.9 deg, ea_loop -8.6 deg, lco0 12 to
16 mVpp with no switch moving.
- **At slow_cold, zero load, the VREF-referred clamp held VSET.** loop_probe: LIFT 0.4 mV under
  VREF, the clamp comparator's CMPW at 0.60 V (mid-rail) and 23 nA into VSET; the amplifier's gain
  from INN to VSET was -16 dB at DC and the clamp's own loop peaked at 0.63 MHz in both loop gains.
  At 1 mA LIFT sat 0.8 mV over VREF (CMPW 0.79 V), at typical 4.6 mV and at fast_hot 6.5 mV, so
  the clamp's margin was a few mV at every corner. With the clamp's output device taken out (a
  probe, not kept) loop 2 gave about 56 deg at 0.45 MHz and loop 1 about 35 deg at 0.8 MHz.
- **Fix for the clamp: armed only while CH is high.** emeld_ea gets a port CH (the window
  comparator's output, a net of emeld_top), and a minimum PMOS holds CMPW at VIN while CH is low.
  During a release CH is high and the clamp works as before; at a settled point CH is low and the
  clamp cannot act. The VOUT-referred clamp MK is kept (it trips about 60 to 75 mV under M2's
  sourcing VSG; its margin is printed by benches/clamp_margin.sp below). Port change: the XEA
  line of spice/emeld_top.spice and of benches/emeld_core_frozen.inc (CH of the frozen core's
  window comparator, low at every settled point), and ea_clamp (CH high), ea_open (CH low) and
  fvf_fast (CH low).
- **Loop 1 at slow_cold, zero load: the damping zero sat above the crossover.** R_X was MZ alone:
  the series RZ branch's switch MZS (0.13 um) had 0.3 to 0.85 uS of channel at every corner, so
  RZ never took part. MZ's VGS is MPA's VSG, which tracks MPA's current, but against the NMOS
  threshold: at zero load MZ gave 22 / 108 / 290 kohm at slow_cold / typical / fast_hot. At
  slow_cold the zero 1/(2 pi R_X CZ) was 1.2 MHz, above the 0.8 MHz crossing. With an ideal
  resistor for R_X (loop_probe, clamp off): zero load wants 60 to 150 kohm (30 kohm gave 31 deg at
  typical), 1 mA at most about 15 kohm (40 kohm gave 39 to 45 deg). A fixed resistor in series
  with MZ (10 kohm: 1 mA at fast_hot 44.7 deg) or in parallel cannot meet both ends, since MZ's
  ratio between zero load and 1 mA is only 6.5 at slow_cold (17 at typical).
- **First kept: MZ at 1.6 um (2 um before), CZ 9 pF (6 pF), RZ and MZS removed.** loop_probe at 0 /
  1 mA (loop 1, loop 2): slow_cold 55.5 / 50.7 and 90.4 / 65.4 deg, typical 62.0 / 62.3 and 69.7 /
  65.6, fast_hot 62.9 / 60.6 and 52.0 / 61.2. Tried: 1.4 um with 6 pF (fast_hot 1 mA 47.1 deg),
  1.4 um with 9 pF (47.5), 1.7 um with 9 pF (slow_cold loop 2 50.4), 1.8 um with 12 pF (slow_cold
  loop 2 46.1: loop 1's crossing moves down to loop 2's).
- **Loop rows after the clamp and damping changes** (commit e376d7a): fvf_loop 62.0 / 70.3 / 68.0
  deg at typical (0 / 1 / 10 mA), 50.1 / 91.5 / 82.0 at slow_cold, 62.9 / 52.0 / 49.7 at
  fast_hot; ea_loop 62.3 / 66.8 / 56.8, 52.2 / 66.1 / 71.1, 60.6 / 61.2 / 59.4. Settled codes
  80 / 188 / 43 at 10 mA.
- **load_step at typical after the same commit:** err0 3.55, err10 1.31, err1 0.58 mV, lco0 3.29,
  lco10 1.54, lco1 0.15 mVpp, toggles0 0, iq 72.7 uA, undershoot 93.3 mV, overshoot 145.9 mV.
  At slow_cold the run stopped on 'timestep too small' at 9.25 us (the code climbing through
  (11,4) with CH low, so the clamp's switch was not moving); its zero-load window held no limit
  cycle any more but the wake's ringing decayed through it: 14.1 mVpp from 2 to 6 us, 5.0 from 4
  to 6 us, at about 0.6 MHz.
- **The wake rang because loop 1 had 35 deg in the boosted wake state.** Start-done sets at about
  3.6 us at slow_cold (benches/wake_probe.sp), so the zero-load window starts with the amplifier's
  boost on and the switched capacitor at VSET. fvf_loop's deck with PBW tied to PB and CW to VSET
  (a copy, not kept): loop 1 35.0 deg at 0.52 MHz with the 3 pF, 43.4 with 6 pF, 46.9 with 9 pF;
  loop 2 53.3 deg with 3 pF, 67.2 with 6 pF. wake_probe at slow_cold, 2 to 6 us: 32.3 mVpp with
  3 pF, 16.3 with 6 pF (peak 20.2 -> 6.8 mV); typical with 6 pF 3.8 mVpp.
- **6 pF was taken back.** In the whole circuit it did not shorten the slow_cold tail (lco0 15.9
  against 14.1 mVpp with 3 pF), the typical wake overshot 15.1 mV (-2.9 with 3 pF), and psr at
  typical stopped on 'timestep too small' at 0.11 us, 10 ns after EN (with the FVF of the last
  sign-off as well; with 3 pF it ran on). The cause of the stop was not run down.
- **Armed on CH alone, the clamp let the 1 mA release hunt at slow_cold** (err1 23.0 mV, lco1
  42.9 mVpp; err0 8.7, err10 2.3 mV, lco0 15.9, lco10 2.7 mVpp, undershoot 96.5 mV, iq 50.6 uA).
  With the clamp holding VSET, VOUT stays above VREF + W while any excess is left, so CH takes the
  coarse code down to 0 with fine 11 (13.4 us). The last coarse step leaves the arrays 0.6 mA short;
  CH falls, the clamp lets go, VSET winds 15 mV under its sourcing level while VOUT comes back,
  VOUT sags to 874 mV, CL puts a coarse unit back, and the cycle repeats to the end of the run.
  Fix: the clamp stays armed about 1 us after CH falls (HB, cleared by CH and recharged through a
  long PMOS into 0.5 pF), as the always-armed clamp did through the hand-over.
- **The 9 pF CZ cost the undershoot at fast_hot** (load_step stopped on 'timestep too small' at
  8.95 us but gave undershoot 111.7 mV against 87.9 before; lco0 4.55 mVpp). MZ's gate sits at
  VIN, so as X falls on the load step MZ turns on and CZ loads X. fvf_fast at fast_hot
  (`signoff sim benches/design.toml fvf_fast --corner fast_hot`): 112.2 mV with 9 pF, 89.0 with
  6 pF. Kept: MZ 1.5 um with CZ 6 pF (fvf_fast fast_hot 88.9 mV). Loop rows on that tree (0 / 1 mA;
  the 10 mA points run with the damping off and are those of e376d7a): fvf_loop typical 60.5 /
  66.2 / 68.0, slow_cold 52.1 / 80.5 / 82.0, fast_hot 62.6 / 50.4 / 49.7 deg; ea_loop typical
  61.4 / 67.6 / 56.8, slow_cold 59.5 / 66.8 / 71.1, fast_hot 60.7 / 61.9 / 59.4 deg. Every point
  is at least 45 deg; the lowest are fast_hot at 10 mA (49.7, unchanged by this round) and at 1 mA.
- **clamp_margin** (`signoff sim benches/design.toml clamp_margin --corner typical --samples 30
  -j 2`, stopped after 15 samples to free the machine): the frozen core's VSET at 0 and 1 mA,
  then each clamp's hold level in the same sample, with the amplifier's input moved onto a source
  above VREF and, for the VREF-referred clamp, CH forced high. Without mismatch the VREF-referred
  clamp holds 4.3 mV under the zero-load VSET and MK needs 200 mV more VSG than M2's settled
  level. Over samples 1 to 15 the VREF-referred margin runs from -24.6 mV (sample 8, the offset
  sample that sat on the clamp) to 20.8 mV (mean 5.3 mV, standard deviation 12.2 mV), while MK's
  runs from 171 to 232 mV (samples 1 to 13; mean 208 mV, standard deviation 16.6 mV, so about 12
  sigma). A threshold 5 sigma under VSET would sit about 60 mV down, where the
  clamp no longer helps the hand-over, so the VREF-referred clamp is kept only because CH and its
  hold arm it; MK stays as it is.
- **load_step with MZ 1.5 um, CZ 6 pF, 6 pF switched at VSET and the clamp armed by CH with its
  hold.** Typical: err0 3.90, err10 1.31, err1 0.50 mV, lco0 3.72, lco10 1.52, lco1
  0.05 mVpp, toggles0 0, iq 72.9 uA, undershoot 93.3 mV, overshoot 145.9 mV, wake peak 15.1 mV
  (-2.9 with 3 pF). slow_cold with CZ 9 pF and the hold (the run before CZ went back to 6 pF):
  err0 8.72, err10 2.19, err1 4.97 mV, lco0 15.9, lco10 2.80, lco1 6.09 mVpp, toggles0 0, iq
  50.6 uA, undershoot 96.4 mV. Its 1 mA window still holds the fine code walking down one unit a
  clock (5 to 0 from 15 to 16 us) after the coarse code came down one unit a clock from 11.2 to
  13.4 us with CH high, so lco1 is the walk's (the release time, R29).
- **Kept tree (MZ 1.5 um, CZ 6 pF, 3 pF switched at VSET, the clamp armed by CH and its hold).**
  load_step typical: err0 3.53, err10 1.30, err1 0.50 mV, lco0 3.35, lco10 1.52, lco1 0.06 mVpp,
  toggles0 0, iq 72.6 uA, undershoot 93.2 mV, overshoot 145.9 mV, wake peak -2.6 mV; VOUT 15 to
  50 ns after 6 us 91.3 mVpp, after 11 us 41.9 mVpp. psr typical 13.02 dB (14.06 at the last
  sign-off); psr_ac at code 80 (`signoff sim benches/design.toml psr_ac --corner typical --at
  ncode=80`) is unchanged at 19.04 dB with loop 1's 1 MHz gain 20.6, so the whole-circuit loss
  is not the small-signal loop (the psr deck saves no code, R28). slow_cold stopped on 'timestep
  too small' at 5.95 us, just before the load step; up to there: VOUT 905.3 mV at 1.3 us, 881.2
  mV at 1.9 us, 883.2 mV at 2.0 us, then within 897.2 to 903.3 mV after 2.5 us (2 to 5.95 us:
  20.1 mVpp, err0 about 16.8 mV; 4 to 5.95 us: 3.7 mVpp).
- **Zero-load window at slow_cold (open, and err0 got worse).** No limit cycle is left at zero
  load: from 4 us on VOUT moves by under 4 mVpp, and the loops hold 52 and 60 deg. lco0 reads the
  wake's tail. At slow_cold the soft start hands over at 1.2 to 1.9 us; X comes back up through
  MZ and CZ (about 0.6 us at zero load) while loop 2 still integrates VSET, so VOUT overshoots,
  then dips while VSET catches up. On the kept tree the dip (881 mV) falls at 1.9 to 2.0 us, at
  the start of the window, so err0 reads about 16.8 mV against 8.6 at the last sign-off: the
  zero_load_accuracy and function rows at slow_cold would fail on this run. With MZ 1.6 um and
  CZ 9 pF the same dip came at 2.4 us and was 9.3 mV (err0 8.7), but that tree gave 112 mV of
  undershoot at fast_hot. Meeting 4 mVpp and keeping err0 needs the wake settled before 2 us at
  slow_cold (the soft start's rate and the hand-over), not more loop margin.
- **slow_cold run to its end at reltol 1e-4** (the kept tree's signoff deck with only the
  tolerance changed, run by ngspice in a scratch folder as a diagnosis, not a sign-off figure):
  err0 17.0, err10 2.24, err1 3.01 mV, lco0 20.4, lco10 2.86, lco1 4.23 mVpp, toggles0 0, iq
  52.6 uA, undershoot 98.1 mV, overshoot 86.7 mV; VOUT 15 to 50 ns after 6 us 10.0 mVpp, after
  11 us 30.5 mVpp. So on the kept tree err0 at slow_cold misses its row (8.6 mV at the last
  sign-off), which the merge must weigh against the loop rows it closes.
- **Fast path (R26, open, not attempted past the measurement).** fvf_fast at fast_hot on the kept
  tree: undershoot 88.9 mV, VOUT 15 to 50 ns after the 0 to 10 mA edge 107 mVpp. Stage A's DC
  feedback (pseudo-resistors of several Mohm against C1) leaves A a proportional amplifier of
  VOUT's error for hundreds of ns: A sits at 0.7 V against 0.23 V at rest and AG at 0.35 V, and
  the C1, A, AG, MNX, X, MPA path hunts with a 7.5 to 8 ns period around a plateau 65 mV low.
  The plateau itself is X slewing on the fold's few uA into CZ, which MZ (VGS = VSG of MPA at
  10 mA) connects firmly to X until the first coarse unit switches the damping off. load_step at
  typical: 15 to 50 ns after 6 us 91.5 mVpp (-81.4 to +10.1 mV), after 11 us 41.9 mVpp.
- **Release state (R29).** fvf_loop and ea_loop take `--at hold=N`: the second point holds N
  coarse units on at the given load instead of the settled code. With coarse units on at zero
  load MPA is off and the fold sink carries the excess, so fvf_loop takes the return ratio at F.
  `signoff sim signoff/emeld.toml fvf_loop ea_loop --corner typical,slow_cold,fast_hot --at
  iload=0 --at hold=2`: the sink loop crosses at 26.3 / 24.0 / 30.2 MHz with at least 60.5 /
  75.4 / 90.5 deg (typical / slow_cold / fast_hot; sink 1.9 / 1.1 / 4.5 mA). ea_loop holds at
  least 61.4 and 60.7 deg at typical and fast_hot; at slow_cold the amplifier cannot hold VOUT at
  VREF with 1.1 mA of excess (loop gain -47 dB at DC, no crossing): that is the state in which CH
  is high and the VREF-referred clamp holds VSET, which the frozen bench, with CH low, does not
  model.
- **The kept tree's fast_hot load_step stopped on 'timestep too small' at 0.15 us**, 50 ns after
  EN (the run with 6 pF at VSET ran to its end: err0 4.27, err10 2.00, err1 0.62 mV, lco0 4.56,
  lco10 2.45, lco1 0.07 mVpp, toggles0 0, undershoot 87.5 mV, overshoot 161.2 mV). Like the
  slow_cold stop at 5.95 us and psr's at 0.11 us with 6 pF, it moves with small circuit changes
  and was not run down here (R25).
- **fast_hot run to its end at reltol 1e-4** (same diagnosis): err0 4.44, err10 2.00, err1
  0.62 mV, lco0 4.65, lco10 2.51, lco1 0.07 mVpp, toggles0 0, undershoot 88.1 mV, overshoot
  161.3 mV; VOUT 15 to 50 ns after 6 us 108.9 mVpp, after 11 us 27.1 mVpp. The zero-load
  window is the wake's tail here too (4 to 6 us: 0.06 mVpp).

## Fifth round: benches, windows and the merge (whole circuit)
Figures from `signoff sim signoff/emeld.toml BENCH --corner CORNER --samples 0` (schematic), one
run a line.
- **The 10 and 1 mA windows were too short to see a carry cycle.** load_step now holds each load
  for 20 clocks after the 4 us that the rows allow (10 mA window 10 to 14 us, 1 mA window 18 to
  22 us, 22.2 us a run) and prints toggles10, toggles1, code_drift_lsb (the code's change over the
  first 1 us of each window), code10_lsb, code1_lsb, overshoot_mv and recover_us (back within
  15 mV of VREF after the release). ring_mvpp now reads 15 to 50 ns after each edge. On the
  fourth round's circuit at typical: err10 13.18 mV, lco10 20.11 mVpp, toggles10 65 and
  code_drift_lsb 5 (the settled 10 mA code carries and borrows, R31), against 1.31 mV and
  1.32 mVpp in the old 1 us window; ring 76.1 mVpp (the hunt after the edge, R26); overshoot
  145.5 mV and recover 1.17 us. CPU 530 s on a shared machine.
- **The code moves under the supply ripple (R28).** psr now saves the code. On the fourth round's
  circuit at typical the code walked down one LSB a clock from 99 to 84 until 7 us and then
  cycled 80 to 85 with a period of about 1 to 1.2 us, close to the ripple's 1 us: code_span_lsb 9,
  code_toggles 20 and code_tone_lsb 1.41 over 6 to 10 us, psr 14.06 dB. At fast_hot the code
  climbed from 30 to 42 and cycled 42 to 45 (span 5, 20 toggles, tone 0.61 LSB), psr 14.52 dB.
  The integral loop's dither thus adds to the 1 MHz tone, which the hold band removes.
- **The planted circuit fault.** tests/faults/x_pullup_gate.patch gives X's enable pull-up the
  local ENB as gate: power_down at fast_hot reads 161.8 uA (limit 10), because X is no longer held
  at VIN while the macro is disabled and MPA conducts into the grounded lane. Run on a copy of
  the tree with the patch applied, 165 s.
- **Merged tree: stops at fast_hot (open, R25).** `signoff run signoff/emeld.toml` on the merged
  tree (integral loop with the climb, walk back and bisection; loops round not merged): load_step
  at fast_hot stopped on 'timestep too small' at 14.55 us, psr at fast_hot at 5.14 us, and
  mismatch samples 4 and 7 at 7.89 and 0.11 us. On the same tree, load_step at fast_hot stopped at
  14.25 us (hold band alone) and at the same time with KLU, and at 6.25 us with reltol 1e-4.
  Attempt: a buffer of two plain inverters between XR and CF's Schmitt trigger (the integral-loop
  section saw stops while XR crossed the trigger's thresholds), so the trigger's snap cannot close
  a loop through the high-impedance XR. fast_hot load_step then stopped at 6.25 us, at a rising
  clock edge, so the buffer was taken back. With the solver settings of the robustness section
  this makes the third attempt on the stops here; the circuit mend (a defined level on every node
  that floats while EN is low) is the next step.
- **Merged tree, figures** (that run; schematic). typical: err0 3.47, err10 0.53, err1 0.49 mV,
  lco0 3.45, lco10 0.015, lco1 0.010 mVpp, toggles0, toggles10 and toggles1 0, code_drift_lsb 0,
  iq 74.2 uA, undershoot 93.3 mV, overshoot 145.3 mV, recover 2.04 us, ring 77.2 mVpp, psr
  17.12 dB (read over 6 to 10 us while the code still walked down, so not met once it has
  settled; 14.06 before the hold band), wake 4.12 us. slow_cold: err0 9.44, err10 0.64,
  err1 11.73 mV, lco0 16.3, lco10 0.76, lco1 12.27 mVpp, toggles10 2, code_drift_lsb 2, undershoot
  95.3 mV, psr 4.19 dB, wake 1.69 us. fast_hot: wake 5.53 us, power-down 3.13 uA. Loops unchanged
  (fvf_loop 3.9 deg and ea_loop -8.2 deg at slow_cold, 0 mA). Mismatch: samples 6 and 8 did not
  recover by the 1 mA window (err1 32.4 and 30.4 mV), and in sample 8 the code stays at 0 for the
  whole run (err0 54.2 mV, not run down). The release figures of samples that do not get back
  within 15 mV by the 1 mA window are now flagged (recovered = 0) instead of voiding the run.

## Integral loop at the crossings of supply and temperature (R39)
Whole circuit, `signoff sim signoff/emeld.toml load_step --corner fast_hot --at temp=-20 --samples
0` (ff, 1.2 V, -20 C, bcs passives; the rows `*_ff_cold` of signoff/emeld.toml) and `make
crossed-load` (benches/crossed.toml, the ten crossings of 1.0 to 1.2 V and -20 to 85 C that the
sign-off corners leave out, passives paired as they pair them), schematic, the code read 190 ns
after each rising clock edge.
- **ff, 1.2 V, -20 C missed ripple_10ma: 6.10 mVpp** (before the repair: err10 3.58 mV, toggles10
  10, code_drift_lsb 8). After 0 to 10 mA the code climbed 16, 32, 48 (3,0), and the decision on
  48 was a hold, although 48 is nine units above the code that holds (IA was passing through the
  band 200 ns after the step). The walk back took 32, whose decision was up, so the controller
  went back to 48, now (2,16), as the code that held, and from there went on in waiting steps of
  1, 2, 4 and 8 units, three clocks each: 47, 45, 41, 33, then 37, 41, 39, held from 11.64 us,
  5.6 us after the step. At this corner a coarse unit is about 2.5 mA and the window 12.2 mV wide,
  so each coarse move in the window also kicked VOUT by several mV.
- **Attempt 1: a hold at the turn only bounds the bisection** (the code that held joins the bounds,
  and the bisection starts at once); **a bisection ends only on two holds in a row** (a first hold
  keeps the code and the bounds); a decision past the bounds starts waiting steps that may double.
  The walk back's seek mode went away with it (2774 generic cells and 127 flops in yosys, against
  3242 and 127). ff, 1.2 V, -20 C: 48 (hold), 32, then 40, 44, 42, 41, 40, held from 8.24 us:
  err10 0.65 mV, lco10 0.010 mVpp, toggles10 0, code_drift_lsb 0, err1 0.62 mV, lco1 0.003 mVpp
  (met). typical and slow_cold gave the figures of the sign-off run to the last digit; fast_hot
  stopped at 14.55 us as before. The loop bench (tests/rtl/tb_ctrl_loop.sv) gained transit cases
  at every corner and lag: the first coarse step across the band after each load change shows a
  hold. The old controller failed 24 of them (one a limit cycle at fast_hot, 10 to 3 mA); all 288
  cases pass now.
- **The other crossings with attempt 1** (`make crossed-load`): at 1.2 V (tt and ss at 85 C, ff
  at -20 C) every row of load_step was met. At 1.0 V, 85 C the 10 mA window missed: tt lco10 4.06
  mVpp (toggles10 8; the walk bounded the band in 144 to 160 while it lay at 165, because the
  decision on the walk's first code still showed the climb's last one, and against came at the
  walk's second clock), ss lco1 6.01 mVpp (the release, as R29 at slow_cold), ff err10 6.93 mV and
  lco10 8.70 mVpp (51 toggles: a coarse step down of the walk dropped VOUT under the window, CL
  added the unit back, and the code cycled 68 and 84 three times before waiting steps took over).
  tt at 1.0 V, -20 C stopped on 'timestep too small' at 2.75 us, tt at 1.2 V, -20 C at its first
  timepoint, and ss at 1.2 V, -20 C at 10.95 us (with a 1 ns step limit it ran: lco10 12.3 mVpp,
  toggles10 31, undershoot 101.0 mV; the same 68/84 cycle on CL trips after the walk's coarse
  steps down).
- **Attempt 2: against at an even walk clock takes both lags, and a trip against any coarse step is
  ignored for two clocks** (before, only a trip against a window step). The even-clock rule: the
  first decision against the walk at clock 2 l + 2 fits lag l or l + 1, so the bounds took both
  and the wait the longer lag. tt, 1.0 V, 85 C: lco10 1.22 mVpp (met), toggles10 6, code 166. ff,
  1.0 V, 85 C: over 10 to 14 us 0.94 mV and 1.18 mVpp (met), the code 130 to 131 at 11.04 us; the
  run stopped at 16.55 us. ss, 1.2 V, -20 C (2 ns step limit): err10 0.81 mV, lco10 1.01 mVpp
  (met), toggles10 1. ss, 1.0 V, 85 C unchanged (lco1 6.01 mVpp). ff, 1.2 V, -20 C and slow_cold
  gave attempt 1's figures to the last digit. typical: against came at the walk's second clock,
  and with the longer lag's wait the bisection (80, 72, 76, 78) reached 79 only at 9.65 us, 1 us
  later than attempt 1; the run then stopped on 'timestep too small' at 9.67 us.
- **Attempt 3: the even-clock bounds with the shorter lag's wait.** typical stopped at 8.28 us, 30
  ns after the bisection's first move (the same stop with itl4 100 and with method trap; with KLU
  and rshunt 1e9 the same run went to its end, lco10 0.13 mVpp). ff, 1.0 V, -20 C got worse: lco10
  3.23 mVpp with 19 toggles (attempt 1: 1.25 and 2). tt, 1.0 V, 85 C stopped at 16.24 us (2.14 mVpp
  over 10 to 14 us); ff, 1.0 V, 85 C lco10 2.17 mVpp (met), 7 toggles.
- **Kept: attempt 1 with attempt 2's trip rule; the even-clock rule is not kept.** The even-clock
  rule slowed the typical search by up to 1 us and made ff, 1.0 V, -20 C dither. The trip rule
  leaves typical, slow_cold and ff, 1.2 V, -20 C as they were (no trip falls against a coarse step
  there; same figures to the last digit) and removes the CL cycles at ss, 1.2 V, -20 C.
- **The kept controller at the crossings** (`make crossed-load`; tt, 1.0 V, -20 C rerun with
  `--at tmax=2e-9`). Met, every load_step row: tt at 1.2 V, 85 C (lco10 0.023 mVpp), ss at 1.2 V,
  85 C (0.017), ff at 1.0 V, -20 C (1.25, toggles10 2), ff at 1.2 V, -20 C (0.010), tt at 1.0 V,
  -20 C with the 2 ns step limit (1.15, toggles10 3; with 10 ns the run stops at 2.75 us). ss at
  1.2 V, -20 C: the 10 and 1 mA rows met (lco10 1.01 mVpp, toggles10 1; 12.3 mVpp before the trip
  rule), undershoot 101.2 mV. Missed: tt at 1.0 V, 85 C lco10 4.06 mVpp (toggles10 8, as attempt
  1: the walk's wrong bounds), undershoot 103.0 mV; ss at 1.0 V, 85 C lco1 6.01 mVpp (the release,
  R29), undershoot 100.3 mV; ff at 1.0 V, 85 C err0 22.0 mV (the zero-load oscillation, lco0 23.5
  mVpp, R23) and err10 10.3 mV, lco10 13.0 mVpp: the walk bounded the band in 112 to 128, the
  bisection ran up to 128 (7,16), and the carry to (8,2) at 10.44 us kicked VOUT by 10 mV (the trip
  rule made this path; attempt 1 read 6.93 mV and 8.70 mVpp there). tt at 1.2 V, -20 C: its
  operating point fails (also with KLU and rshunt 1 nS), no figures. The zero-load windows at
  1.0 V and 85 C ring at 17.7 to 23.5 mVpp (R23).
- **Sign-off run of this revision** (`signoff run signoff/emeld.toml`, schematic): typical,
  slow_cold and the fast_hot stop as before to the last digit, the four `*_ff_cold` rows met;
  mismatch samples 4 and 7 stop as before, and samples 6, 8 and 9 miss the 1 mA rows as before
  (err1 33.1, 30.4 and 9.65 mV; sample 6 read 32.4 before).
  psr moved with the code's path: typical stopped on 'timestep too small' at 6.54 us, fast_hot ran
  (15.91 dB, the code 40 to 43 under the ripple), slow_cold 6.20 dB (the code still climbs 148 to
  170 through the window).

## Undershoot at the cold, high-supply crossings (R40, emeld_fvf)
Whole-circuit runs are `signoff sim signoff/emeld.toml load_step --corner CORNER --at vdd=V --at
temp=T --at tmax=2e-9 --at tstop=8e-6 [--at zstart=1] --samples 0` (schematic, the controller
cosimulated; undershoot-only runs to 8 us with a 2 ns step limit, as the rows
`undershoot_ss_cold_high` and `undershoot_tt_cold_high` read them); block runs are `signoff sim
benches/crossed.toml fvf_fast --corner CORNER --samples 0` (frozen code (0,0)).
- **The fault, in the project's bench.** ss, 1.2 V, -20 C (wcs passives): undershoot 100.82 mV
  (err0 3.17 mV, lco0 5.49 mVpp). tt, 1.2 V, -20 C: the DC operating point fails with EN low (all
  of gmin stepping, source stepping and the transient operating point; also with KLU, gmin 1e-11
  or 200 gmin and source steps), so that row's run starts from every node at 0 V with the rail on
  at 0 (`zstart=1`, a `tran ... uic`): 99.82 mV. Started the same way, ss, 1.2 V, -20 C reads
  101.27 mV.
- **Cause at the cold, high-supply crossings: the fast path hunts, and its second dip is the
  deeper one.** tt, 1.2 V, -20 C (whole circuit): VOUT reaches 0.8215 V at 4 ns, MNX then pulls X
  from 0.83 to 0.25 V, 0.25 V under its 10 mA level, VOUT overshoots to 0.936 V at 7 ns, A swings
  low, X rises back to 0.65 V through MPXU and CX behind RX, MPA's current falls under the load
  and VOUT dips to 0.7998 V at 11.5 ns; the hunt goes on with a 7 ns period for about 30 ns (ss,
  1.2 V, -20 C: 0.8055 V at 11.35 ns). With MPA in saturation at 1.2 V and cold, its current is
  steepest in X, so the bang-bang fast path overshoots most there. At 1.0 V and 85 C the first
  dip binds instead: X must fall about 0.5 V (MPA in triode) and the pull-down starts late
  (fvf_fast ss_hot: the lowest point at 5.0 ns, no hunt).
- **Sizing runs** (fvf_fast undershoot in mV at typical / slow_cold / tt 1.2 V -20 C / ss 1.0 V
  85 C / fast_hot / tt 1.0 V 85 C; 'op' where the block's operating point failed). Before: 94.2 /
  96.5 / 98.8 / 101.7 / 89.9 / 101.7 (fs, 1.0 V, 27 C: 103.5). MNX 6 um: 88.2 / op / 95.0 / 94.4 /
  83.1 / 94.6. CAG 9 um: 87.1 / 90.7 / 96.4 / 94.2 / 81.8 / 93.1. MNX 8 um: 86.1 / 84.5 / 94.0 /
  92.0 / 80.2 / 92.1. MPXU and MGD at 2 um: 92.9 / 89.3 / 97.4 / 100.3 / 88.9 / 100.4. RX at 15.6
  kohm: 92.8 / 95.3 / op / 99.9 / 88.2 / 99.9; at 23 kohm tt, 1.2 V, -20 C read 102.1. MAN 7/0.25
  um: 90.1 / 91.0 / op / 103.3 / 86.7 / 102.3. MAL 6.2/0.13 um: slow_cold 134.5. At tt, 1.2 V,
  -20 C the lowest point stays the hunt's second dip (near 11 ns) in each, so a stronger pull-down
  alone gains 2 to 5 mV there. In the whole circuit a smaller RX damps the hunt (RX 7.8 / 5.2 /
  3.9 / 2.6 kohm with CAG 9 um, MNX 6 um, MXD 3 um: tt, 1.2 V, -20 C 97.1 / 93.3 / 89.8 / 85.3 mV),
  and costs the first dip at 1.0 V, 85 C (fvf_fast ss_hot 92.2 at 5.2 kohm, 94.7 at 2.6 kohm).
  fvf_loop at slow_cold, 0 mA (the listed 3.86 deg, rerun the same): CAG 9 um -1.2 deg, RX 15.6
  kohm 4.3 deg, MNX 8 um on MXD 4 um with RX 3.9 or 2.6 kohm 21.6 and 21.5 deg; with RX 5.2 kohm,
  MNX 8 um on MXD 3 um -9.1 deg, on MXD 2 um -92.6 deg, MNX 10 um on MXD 4 um 1.9 deg: the margin
  near the 1 MHz crossing, where the loop gain is about 1 over a wide band, moves by tens of
  degrees with small changes.
- **Attempt 1: a stronger pull-down at a higher idle** (MNX 6 um, CAG 9 um; MNX idles at 1.5
  times). fvf_fast 81.3 / 79.3 / op / 87.5 / 76.4 / 86.6 mV; tt, 1.2 V, -20 C whole circuit 94.6
  mV, ss, 1.2 V, -20 C 96.2 mV. But the zero-load limit cycle grew: tt, 1.2 V, -20 C err0 11.5 mV
  and lco0 15.4 mVpp (2.3 and 2.2 before), and the full load_step at slow_cold read err0 53.1 mV,
  lco0 77.5 mVpp and toggles10 54 (9.44 mV and 16.3 mVpp before). Not kept.
- **Attempt 2: RX at 3.9 kohm to damp the hunt, with the pull-down made stronger at the same
  idle** (CAG 9 um, MNX 6 um on MXD 3 um). tt, 1.2 V, -20 C 89.8 mV, ss, 1.2 V, -20 C 93.2 mV.
  The full load_step at slow_cold: err0 37.7 mV, lco0 50.6 mVpp (undershoot 90.7 mV), fvf_loop at
  slow_cold, 0 mA -0.7 deg and ea_loop -6.2 deg. Not kept: the zero-load limit cycle and the FVF
  margin got worse.
- **Attempt 3: RX 3.9 kohm, MNX 8 um on MXD 4 um (the same idle), CAG 9 um with the AG
  pseudo-resistors at half length, so AG's high pass stays near 2 MHz.** Undershoot-only runs: tt,
  1.2 V, -20 C 93.1 mV (err0 2.6 mV, lco0 2.5 mVpp), ss, 1.2 V, -20 C 96.4 mV (3.2, 3.6); at the
  other crossings tt 1.0 V 85 C 92.2, tt 1.0 V -20 C 90.8, tt 1.2 V 85 C 84.0, ss 1.0 V 85 C 91.2
  mV (ff, 1.0 V, -20 C stopped at 0.14 us). fvf_fast: 86.4 / 90.0 / - / 92.8 / - / 92.2 mV and
  94.0 at fs, 1.0 V, 27 C; fvf_loop at slow_cold, 0 mA 19.1 deg. But `signoff run
  signoff/emeld.toml` on it stopped on 'timestep too small' in load_step at slow_cold (0.15 us),
  at typical (7.67 us; undershoot 85.5 mV read up to there) and in mismatch samples 1, 3 and 5
  (0.13, 0.11 and 0.14 us), and in psr at slow_cold (0.22 us): most of them just after EN rises,
  where the run before this change passes. Samples 2, 4, 6 and 7 ran (undershoot 84.7, 87.4,
  92.1, 84.6 mV; ring 75 to 85 mVpp). The rows held at typical and slow_cold would lose their
  values, so it is not kept; the run was stopped there and the circuit is as before.
- **Left open** (signoff/pending, `undershoot_ss_cold_high`): three attempts are used. The lead
  for the next round: RX at 3.9 kohm with MNX 8 um on MXD 4 um alone (no CAG change) gave 93.7
  and 96.3 mV at the cold crossings with err0 2.3 and 3.1 mV and fvf_loop 21.6 deg at slow_cold,
  0 mA, but the block's first dip at 1.0 V, 85 C stayed at 101.9 / 102.4 mV, so it needs the
  stronger coupling into AG without the wake-time stops of attempt 3.

## Integral loop at ff, 1.0 V, 85 C: the walk's bound and the carry (R41, rtl/emeld_ctrl.sv)
Whole circuit, `signoff sim signoff/emeld.toml load_step --corner fast_hot --at vdd=1.0 --at
temp=85 --at tmax=1e-8 --at tstop=22.2e-6 --at zstart=0 --samples 0` (ff, 1.0 V, 85 C, bcs
passives; the rows `*_ff_low` of signoff/emeld.toml), schematic, the code read 190 ns after each
rising edge; times below are those of the edges.
- **The fault, in the project's bench.** err10 10.27 mV, lco10 13.00 mVpp, toggles10 16 (err1
  4.38 mV and lco1 0.75 mVpp met; err0 21.97 mV and lco0 23.5 mVpp are the zero-load ring of
  R23, not this fault). After 0 to 10 mA at 6 us the code climbed a coarse unit a clock to 144
  (8.25 us) and walked back to 128 and 112; the decision at the walk's second clock was up, read
  as lag 0, so the band was bounded at 112 to 128. The bisection went 120, 124, 126, 127 and 128 =
  (7,16) (9.65 us), ran out of codes with the decision still up and took waiting steps: the carry
  to (8,2) at 10.25 us lifted VOUT 10.3 mV within 50 ns (X fell 36 mV), and 131 held from 11.25
  us. Before R39's trip rule the controller read 6.93 mV and 8.70 mVpp here (R39 attempt 1, `make
  crossed-load`).
- **Why the bound was wrong: XR rises slower than it falls near the band.** After the step up to
  144 XR fell from 0.75 to 0.07 V within the clock; after the step down to 128, two fine units
  under the band, it rose 0.07, 0.50, 0.95 V over two clocks. The decision at the walk's first
  clock still showed 144 (down) and the one at its second clock showed 128 (up), not 112: a
  decision toward the band lags the other way's by a clock.
- **Why a carry kicks VOUT there** (benches/carry_kick.sp, `signoff sim benches/design.toml
  carry_kick --corner fast_hot --at vdd=1.0 --samples 0`: the frozen-code core at 10 mA, (7,16) to
  (8,0) at 3 us, back at 6 us): +11.5 and -3.5 mV after the carry, +1.4 and -1.4 mV after the
  borrow (next to the 10 mA code of the other corners, `--at kc=4` at typical: +14.9 / -7.0 and
  +6.7 / -3.8 mV; `--at kc=11` at slow_cold: +5.4 / -1.2 and +1.4 / -1.8 mV). Copies of that run's netlist edited so that only some blocks see the carry: the switch
  arrays alone +8.4 / -4.0 mV (the sixteen fine gates rise in about 30 ns, the coarse gate falls
  in about 65 ns, so the array current dips first, X falls 33 mV and VOUT overshoots), the FVF's
  M2 unit alone +3.6 mV (its gate going from VOUT to VSETU lifts VSETU 7 mV, and its sink's node
  B, at VSS while off, pulls F down 15 mV; both pull X down 11 mV), the replica alone 0.03 mV.
  Tried on the bench only: the coarse pull-down at twice the current (its NB unit at L 0.9 um)
  took the dip to 0.8 mV and left +11.8 mV; CU at 1 pF with RU at 30 kohm gave +10.1 mV. The
  circuit is unchanged: a carry there still kicks VOUT about 10 mV, and the controller keeps it
  before the window.
- **Attempt 1 (kept): past the walk's bound, the band lies between the code and the turn's.**
  Once after each walk, a bisection that runs out of codes past the bound that the walk took
  from its first decision against it opens that bound to the turn's code and goes on at the
  middle (before: waiting steps from one unit). ff, 1.0 V, 85 C: up on 127, then 135 = (8,7) at 9.65 us
  (the carry 3.65 us after the step, +8.7 mV), then 131, 129, 130, and 132 held from 11.25 us:
  err10 1.80 mV, lco10 2.55 mVpp, toggles10 5, err1 4.37 mV, lco1 0.73 mVpp (met). typical,
  slow_cold and ff, 1.2 V, -20 C gave the figures of the sign-off run to the last digit (no
  bisection there runs past its bound).
- **Attempt 2: the middle taken from a unit past the code, and a clock more of wait after the
  bounds open.** The decision puts the band at least a unit past the code, so a coarse boundary
  there is crossed at once and one further away is probed first; the added wait lets the
  decision after the move show the new code. ff, 1.0 V, 85 C: 136 at 9.65 us, 131 at 10.05 us,
  held from there, VOUT within -1.9 to +1.4 mV from 10 us; but the run stopped on 'timestep too
  small' at 16.55 us (code (0,0), at a falling clock edge in the release, where attempt 1's run,
  one fine unit apart, went on), so the four rows had no value. Not kept.
- **Attempt 3: attempt 2 without the added wait** (`make crossed-load`). ff, 1.0 V, 85 C: 136 at
  9.65 us, then the decision taken 100 ns after the move still showed 127, the code went up to
  140 and in waiting steps down to 134, and the run stopped on 'timestep too small' at 11.74 us.
  Not kept: a large move's decision lags both ways.
- **Loop bench** (tests/rtl/tb_ctrl_loop.sv): a fourth corner, ff, 1.0 V, 85 C (IF 42.5 uA, alpha
  0.355, IA_DC(0) 2.38 mA, a band of +-1.5 IF; benches/replica_dc.sp at that crossing), and runs
  with slow rises at lag 0 (a decision that IA rose above the band shows a clock late), which
  give the whole circuit's path at ff, 1.0 V, 85 C up to 128 = (7,16) clock for clock. The
  controller before this change failed 12 of the 64 slow-rise cases; attempt 1 fails 5, listed
  in the bench as misses: where the middle lies past a coarse boundary and the band short of it,
  the coarse code turns three or four times (typical and slow_cold 5 to 10 mA, slow_cold and ff,
  1.0 V, 85 C 3 to 6 mA), and slow_cold 10 to 3 mA comes within 2 units after 24 clocks (bench:
  20). Attempts 2 and 3 failed 2. Smoke cases (tests/rtl/tb_ctrl_smoke.sv) hold the rule: the
  middle with a carry, the coarse boundary first afterwards, and no second reopening.
- **The crossings with attempt 1** (`make crossed-load`, 10 ns step limit): tt, 1.0 V, 85 C lco10
  3.46 mVpp, err10 2.59 mV (met; 4.06 mVpp before: the walk bounded the band at 144 to 161, the
  bisection reached 160 and the bounds opened to 176; the carry to 168 came 3.85 us after the step
  and the code moved 18 times over the window), undershoot 102.97 mV, lco0 18.4 mVpp; ss, 1.0 V,
  85 C lco1 6.01 mVpp (the release, R29), undershoot 100.26 mV, lco0 17.7 mVpp; ss, 1.2 V, -20 C
  lco10 1.01 mVpp, undershoot 101.18 mV; ff, 1.0 V, -20 C lco10 1.25 mVpp; tt and ss at 1.2 V,
  85 C lco10 0.037 and 0.017 mVpp; ff, 1.2 V, -20 C as its rows. tt, 1.0 V, -20 C stopped at 2.75
  us (with a 2 ns step limit every load_step row met: lco10 1.15 mVpp, toggles10 3, as before) and
  tt, 1.2 V, -20 C failed its operating point, as before.
- **Sign-off run with attempt 1** (`signoff run signoff/emeld.toml`, schematic): typical,
  slow_cold and ff, 1.2 V, -20 C as before to the last digit, the fast_hot load_step and mismatch
  samples 4 and 7 stop as before, and the four `*_ff_low` rows read 1.80 mV, 2.55 mVpp, 4.37 mV
  and 0.73 mVpp (met). The runs whose search now reopens moved: mismatch sample 6 holds 84 = (5,4)
  at 10 mA, and after the release its code cycles (0,0) and (1,0) until 19.4 us (R24's clamp),
  so err1 59.0 mV and lco1 100.5 mVpp against 33.1 and 52.5 before (the 1 mA mismatch rows were
  unmet before too); psr at slow_cold 6.55 dB (6.20), at fast_hot 16.00 dB (15.91), and at
  typical the run stops at 7.12 us (6.54).
- **Left open.** A carry at ff, 1.0 V, 85 C still kicks VOUT about 10 mV, so a carry later than
  about 3.6 us after a step would miss the 10 mA rows; the kept controller's carries there come at
  3.65 us (ff) and 3.85 us (tt). The kick's two parts (the arrays' turn-off
  against turn-on, the M2 unit's charge) are in the circuit, not mended here.

## Integral loop with the band at the walk's bound: tt, 1.2 V, -20 C and slow_cold through 0.2 ohm (R42, rtl/emeld_ctrl.sv)
Whole circuit, schematic, `signoff sim signoff/emeld.toml load_step` with every at-key given: tt,
1.2 V, -20 C from every node at 0 V with a 2 ns step limit (`--corner typical --at vdd=1.2 --at
temp=-20 --at tmax=2e-9 --at zstart=1`, rows `*_tt_cold_high`), and slow_cold with the rail through
0.2 ohm (`--corner slow_cold --at rsup=0.2`, rows `*_ss_rail`; load_step's `rsup`, 0.1 ohm before).
The code was read from a copy of the cosimulation top that logs the controller's state at each clock
(not committed); times below are the clock edges at which the code moved.
- **The fault, in the project's bench.** tt, 1.2 V, -20 C: err10 14.98 mV, lco10 26.33 mVpp,
  toggles10 62 (err1 0.37 mV, lco1 0.004 mVpp met). The walk from 64 read its first decision against
  it at its second clock (lag 0), bounding the band at 32 to 48; the bisection went 40, 44, 46 and
  47, up on 47, and the search reopened to 55 (the carry at 8.25 us); the decision 200 ns after that
  carry read up, as on 47, the code went to 59 and back down in waiting steps across the coarse
  boundary (53, 49, 41, 45, 49, 47, 48), and 48 held only from 13.25 us. slow_cold through 0.2 ohm:
  err10 4.72 mV, lco10 6.70 mVpp (err1 12.39 mV and lco1 12.92 mVpp are the release of R29): up on
  191 at 11.05 us, reopened to 199, back through 195, 193 and 192 to 191 inside the window. On the
  controller before R41 both held 48 and 192 (review runs with other source impedances, not rerun
  here: 1.06 mV, 1.60 mVpp; 0.63 mV, 0.75 mVpp).
- **Cause.** The band lies at the code that bounds the walk, or a unit short of it, and that code
  is coarse-aligned. At tt, 1.2 V, -20 C (2,16) = 48 read up 200 and 600 ns after moves to it (the
  attempts below) while (3,0) = 48 held, so the band sits on the coarse boundary. At slow_cold XR
  moves for microseconds after the step: on 191 it fell from 0.68 to 0.51 V over 10.65 to 11.05 us,
  and after the way back it rose from 0.17 to 0.47 V over 12.65 to 13.5 us, so 191 and 192 read up,
  hold or down with time. R41's reopening takes the up on the bound less one for a bound read a
  clock early and moves eight codes and a coarse boundary past the band; each carry or borrow
  across it kicks VOUT by about the window. XR answers a carry only after the next sample
  (benches/carry_kick.sp at ff, 1.0 V, 85 C, `--at kf2=8`, (7,16) to (8,8), its run deck copied to
  write the waveform: XR first rises from 0.85 to 0.90 V and falls through 0.5 V 125 ns after the
  move; VOUT +9.1 mV at 50 ns, -2.4 mV at 225 ns, within 0.2 mV from 550 ns), so at lag 0 the
  decision after a reopening shows the code before.
- **Attempt 1: the bound first, once.** One code short of the walk's bound the bisection tried the
  bound itself (the wait of the lag found) and reopened only on a first decision there against the
  walk. tt: up on 48 200 ns after the move, reopened to 56, and the decision after the carry read up
  again (60, then down in waiting steps); slow_cold through 0.2 ohm: up on 192 400 ns after the
  move, reopened to 200; ff, 1.0 V, 85 C: up on 128, 136 at 9.65 us, read up after the carry (140).
  The runs were stopped at 13 to 14 us once the code showed this; no figures. Not kept.
- **Attempt 2: the bound tried within two codes of it, with the longest lag's wait, and a clock more
  after the reopening's carry.** tt: 48 tried at 7.85 us, up 600 ns later, reopened to 56 at 8.45
  us, then 52, 50, 49 and (3,0) = 48 from 9.45 us: err10 0.40 mV, lco10 0.10 mVpp. slow_cold
  through 0.2 ohm: up on 192 600 ns after the move, reopened to 200 at 10.85 us, back to 192 and a
  borrow to 190 at 13.25 us: err10 4.71 mV, lco10 6.68 mVpp (missed). ff, 1.0 V, 85 C: the carry
  came 3.85 us after the step, and the run stopped on 'timestep too small' at 15.68 us (no figures).
  typical 0.53 mV, 0.069 mVpp, slow_cold 0.68 mV, 1.27 mVpp, ff, 1.2 V, -20 C as before. Not kept.
- **Attempt 3: no reopening; at an even clock of a walk down the walk's code between the two
  readings is tried first.** A decision against a walk down is XR's rise, which can lag the turn's
  decision (a fall) by a clock, so a first decision against at clock 2 l + 2 bounds the band either
  between path[l + 2] and path[l + 1] or between path[l + 1] and path[l]: the bounds took both and
  path[l + 1] was tried first (wait l); a bisecting move of the coarse code at lag 0 waited a clock
  more; past the bound, waiting steps as before R41. tt: 48 tried at 7.45 us, up, 56 at 7.65 us,
  then 52, 50, 49 and (3,0) = 48 from 8.65 us: err10 0.40 mV, lco10 0.027 mVpp, err1 0.37 mV, lco1
  0.003 mVpp. slow_cold through 0.2 ohm (first decision against at clock 3, nothing split): up on
  191, a waiting step to 192 at 11.05 us, held: err10 0.63 mV, lco10 0.73 mVpp. ff, 1.0 V, 85 C: 128
  tried at 8.85 us, up, 136 at 9.05 us (the carry 3.05 us after the step), 132, 130, and 131 from
  10.45 us: err10 0.58 mV, lco10 0.47 mVpp, err1 4.38 mV, lco1 0.75 mVpp. slow_cold 0.64 mV, 0.76
  mVpp, 11.73 mV, 12.27 mVpp and ff, 1.2 V, -20 C 0.65 mV, 0.010 mVpp, 0.62 mV, 0.003 mVpp, as in
  the sign-off run; typical through 0.2 ohm 0.54 mV, 0.066 mVpp. But at typical the tried 80 read up
  200 ns after its 16-unit move (the band is at 79), the code went to 88, and the run stopped on
  'timestep too small' at 8.28 us, so every typical load_step row had no value. Not kept: XR answers
  a move of sixteen fine units, like a carry, only after the next sample, so at lag 0 the tried
  code's decision needs a clock of wait (not run: the three attempts are used). The loop bench
  (tests/rtl/tb_ctrl_loop.sv) with attempt 3 passed every case but slow_cold 10 to 3 mA with slow
  rises (listed before), four of the five listed misses included; with the split in a walk up as
  well it failed four slow-rise cases (typical 10 to 3 mA, slow_cold wakes to 74 and the load at
  code 32), as there the tried code's answer is the slow rise.
- **Left open.** The controller is as R41 left it: the rows `accuracy_10ma_tt_cold_high`,
  `ripple_10ma_tt_cold_high` and `ripple_10ma_ss_rail` are unmet (signoff/pending), with the figures
  of the fault above; the 1 mA rows at slow_cold through 0.2 ohm miss with the release (R29).
