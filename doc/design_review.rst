EMELD design review
===================

Before any design work the plan of record (architecture) was reviewed by reviewers who had no part
in it; a second review of the plan and the specification followed. Each finding below is one failing
case, its severity, what the design does about it, and the bench, row or test of this repository that
covers it. A row marked *pending* is in signoff/pending with its reason.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - fatal
     - 0 to 10 mA in 5 ns from zero load: a fixed-bias pull-down of X needs 78 to 93 mV of droop to
       reach 0.3 mA; VOUT passes 100 mV in 4.5 ns
     - C1 feeds a self-biased gain stage driving a class-B NMOS pull-down of X, off at rest; MPA
       sized at VSD = 125 mV
     - row ``undershoot`` (benches/load_step.sp, every corner); block bench benches/fvf_fast.sp
       (X fall against droop)
   * - R2
     - fatal
     - FVF with 200 pF at 0 and 1 mA: X dominant, phase margin about 10 deg
     - M2's bias rises with the load (adaptive bias), damping at VOUT where needed
     - row ``fvf_stability`` (benches/fvf_loop.sp at 0, 1, 10 mA, every corner)
   * - R3
     - fatal
     - enable into zero load with a fine preset of 8: VOUT rises to VIN, the code never comes down
     - fine preset 0; (0,0) saturates; a window trip at coarse 0 moves fine; class-B output sink
     - rows ``zero_load_accuracy`` and ``zero_load_quiet``; RTL smoke bench
       tests/rtl/tb_ctrl_smoke.sv (window trip at coarse 0, saturation)
   * - R4
     - serious
     - escalation with a residual between 4 LSB and one coarse step cycles coarse up and down
     - a reversal disarms escalation until the next window trip; carry and borrow finish the residual
     - rows ``ripple_1ma`` and ``ripple_10ma``; RTL smoke bench (disarm case)
   * - R5
     - serious
     - a unit step with a sub-ns edge sees sqrt(L_eq/C_L), 4 to 15 mV a toggle; latching on the acting
       edge adds a clock of latency
     - current-starved drivers (30 to 100 ns gate edges), IF <= 150 uA, comparators decide on the
       falling edge
     - ripple rows with mismatch; benches/sw_array.sp (gate edge time, unit currents)
   * - R6
     - serious
     - PSR at fast_hot: a fixed IREP step leaves IA_DC 0.6 to 0.8 mA, IA clips on ripple: 13 to 15 dB
     - IREP mirrored from a replica of a switch unit: IA_DC tracks the array current
     - row ``psr`` (benches/psr.sp, every corner); benches/replica_dc.sp (IA_DC and alpha)
   * - R7
     - serious
     - mode changes leave VSET unguarded (wake, release, EN low)
     - EN low pulls VSET and X to VIN; VSET precharged and clamped at wake; class-B output sink
     - row ``wake``; load_step's overshoot figure; row ``power_down``
   * - R8
     - serious
     - EN as the only reset: a supply ramp with EN high leaves flops unknown, SR latches metastable
     - rst_n = EN AND READY from the bias block; preset on release; SR latches forced while EN is low;
       first decision discarded
     - row ``bias_startup`` (supply ramp with EN high); row ``logic_reset`` (pending: the reset test
       comes with the logic bench)
   * - R9
     - serious
     - CPU: about 30 whole-circuit transients per CI run at 5 core-minutes each
     - budget of 2 core-minutes a whole-circuit transient, 150 core-minutes a CI run
     - README's table of CPU per bench; CI time
   * - R10
     - serious
     - power-down at ff, 85 C, 1.2 V: 1000 um of short-L PMOS leaks 6 to 10 uA
     - full scale sized to the slow corner's need, MPA and arrays under 800 um; one unit's leakage
       measured first
     - row ``power_down`` (benches/power_down.sp); benches/leak_unit.sp and benches/leak_mpa.sp

Second review of the plan
-------------------------

Cases found by reading the plan and the specification; each was checked against the built
circuit by the run named.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - what the design does
     - covered by
   * - S1
     - serious
     - fast_hot, zero load: in a plain FVF X cannot rise above VOUT, so MPA keeps VSG >= 0.3 V and
       leaks 0.1 mA or more, and VOUT climbs far above VREF
     - fixed in the block: M2's current is folded through an NMOS cascode into X, which has a PMOS
       current-source load from VIN; X rests at VIN - 0.10 V at fast_hot, zero load (emeld_fvf, a
       block operating point). The whole-circuit zero-load row is still unmet at every corner for
       another cause, the wake overshoot (pending)
     - rows ``zero_load_accuracy`` and ``function`` at fast_hot (benches/load_step.sp)
   * - S2
     - serious
     - IREP jumps at each carry: (C,16) and (C+1,0) have different replica targets, so about one load
       in five toggles a coarse unit for ever
     - fixed: the replica takes the fine bits too (F0..F15), each sinking 1/16 of a coarse bit's IREP,
       so both codes have the same target (emeld_replica)
     - benches/replica_dc.sp (alpha at codes (4,0) and (8,8)); ripple rows
   * - S3
     - serious
     - after a load step the code is still low while MPA carries up to 10 mA at M2's low-code bias; the
       FVF margin in that state was not measured
     - the adaptive M2 bias was not built (a sink driven from X through MPr is positive feedback on X;
       a code-driven one lags); X is damped by a load-following network instead, and fvf_loop runs at
       code (0,0) and at the settled code for each load and prints the lower margin
     - row ``fvf_stability`` (benches/fvf_loop.sp, both codes at 0, 1 and 10 mA)

Review of the first cut and of its revision
-------------------------------------------

The first cut's whole-circuit load step at typical was rerun with its inner nodes saved, and the
window comparators were run alone on the bench's VREF source. A second reviewer then worked the
revised plan by hand. Each finding and the part of this repository that covers it:

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - R11
     - fatal
     - StrongARM kickback moves the VREF pin by about 55 mV each clock, so W collapses and CF's
       kick on NB ripples every current source
     - CH and CL behind a two-stage continuous preamplifier (emeld_cmp_win); CF samples XR as a
       logic level through a Schmitt trigger and a flip-flop (emeld_cf), with no input on a
       reference or bias line; the array drivers' starved pull-downs bias from their own NB copy
       (15 fine units turning on had lifted NB by 12 mV and VOUT by 16 mV during the wake)
     - benches/window_trip.sp at every corner through benches/design.toml (trip points, kick on
       VREF and NB); load_step's code at 10 mA
   * - R12
     - fatal
     - the class-B fast path rings at 110 MHz and its overshoot comparator bursts at 15 to 25 MHz
     - comparator and inverters removed; class-AB pull-down and AC-coupled pull-up at X with small
       idle currents; a DC sink at VOUT mirrored from the fold (K = 240); stage A at twice its
       width, so the pull-down starts sooner and hunts less after the step
     - row ``fvf_stability`` (fast path in the AC analysis); ``ring_mvpp`` printed by load_step
       (pending: above 10 mVpp)
   * - R13
     - fatal
     - the error amplifier winds VSET up during wake and VOUT runs to VIN at zero load
     - soft start of the amplifier's reference (a ramp into a min-select input), VSET clamps during
       wake, and a minimum MPA current that keeps X near its working level
     - rows ``zero_load_accuracy`` and ``wake``; ``wake_peak_mv`` printed by load_step
   * - R14
     - serious
     - no leaf had an estimated wire load
     - cparasitic on every node that leaves a device cluster, listed in doc/interfaces.md
     - every row, with the loads in place
   * - R15
     - serious
     - 1137 s for one load_step and 340 core-minutes for CI
     - bursts removed, array drivers cut by 64 devices, comparators with fewer points an edge,
       block benches moved out of CI; a guess for every node of the frozen core, so the loop and
       offset benches' operating points converge without the transient search; the
       whole-circuit decks at xtrtol 7 (ngspice had cut the step-error factor to 1 for the
       XSPICE bridges), load_step at reltol 2e-4
     - README's CPU table; CI prints the sum of its runs' CPU
   * - R16
     - serious
     - PSR 6.8 / -1.0 / 11.5 dB with the integral loop stopped
     - the integral loop now takes the DC current; IA_DC(0) about 2 mA; compensation switched by
       the coarse code; M2's bias rises with the coarse code (one M2 unit a coarse bit)
     - row ``psr``; fvf_loop prints ``loop1_gain_1mhz``; benches/psr_ac.sp (design bench)
   * - R17
     - minor
     - pip refuses to install into a Debian system Python
     - .ci/run makes a virtual environment
     - .ci/run on a fresh clone
   * - R18
     - fatal
     - READY releases the controller while the soft start is still below VREF - W
     - a transistor start-done signal (ramp handed over, VOUT in band, filtered) is ANDed with READY
       into the controller's reset; the first decision after release is discarded
     - rows ``zero_load_accuracy`` and ``zero_load_quiet``; tests/rtl/tb_ctrl_smoke.sv
   * - R19
     - fatal
     - a damping network that keeps X non-dominant at 10 mA caps loop 1's gain at 1 MHz near 1.3
     - the X damping network is switched off from the first coarse unit up, so X is dominant at
       the 10 mA code at every corner (and X can follow a coarse step); one M2 unit a coarse bit,
       with a lag on their gates, and 7.8 kohm in series with CX
     - row ``psr``; fvf_loop's ``loop1_gain_1mhz`` at the 10 mA code
   * - R20
     - serious
     - with IA_DC(0) at 0.2 to 0.3 mA the code toggles at 1 mA, where a unit edge costs 3 to 9 mV
     - IA_DC(0) raised to 1.8 to 2.8 mA over corners (15 IREP0 units)
     - rows ``ripple_1ma`` and ``accuracy_1ma``
   * - R21
     - serious
     - replica units on the coarse bits only make adjacent codes balance 20 LSB apart
     - every fine bit has its IREP unit (as built in the first cut)
     - ripple rows; the model's load sweep (later)
   * - R22
     - serious
     - CPU: 240 s for 16 us needs about 44 timepoints a clock edge, against 120 to 170 measured
     - a 2 us slice timed first (benches/cpu_slice.sp); comparators at about 35 points an edge;
       at xtrtol 7 and reltol 2e-4 a clock edge takes 29 to 49 points
     - README's CPU table; doc/design_notes.md (CPU section)

Review of the fourth round and of its revision
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - R23
     - fatal
     - slow_cold, zero load: fvf_loop 3.9 deg, ea_loop -8.6 deg, VOUT rings 12 to 16 mVpp with no
       switch moving
     - not mended on main. The cause was found (h-loops): at slow_cold the VREF-referred clamp sat
       mid-rail and cut loop 2's gain, and the X damping's zero lay above loop 1's crossover. Arming
       the clamp from CH and a 1.5 um MZ gave 52.1 and 59.5 deg, but the merged tree then missed
       err0 at slow_cold (18.5 mV), so the change was not merged (pending)
     - rows ``fvf_stability`` and ``ea_stability`` (slow_cold, 0 mA); ``lco0_mvpp`` printed by
       load_step at every corner
   * - R24
     - fatal
     - the VREF-referred VSET lower clamp sits within a few sigma of VSET's settled level: two
       mismatch samples hunt at 1 mA
     - not mended on main: arming the clamp from CH (h-loops) is the chosen fix, since its margin over
       15 samples spans -24.6 to +20.8 mV and no fixed threshold keeps 5 sigma (pending)
     - rows ``accuracy_1ma_mismatch`` and ``ripple_1ma_mismatch``; the clamp's margin bench
       (benches/clamp_margin.sp on branch h-loops, not merged)
   * - R25
     - serious
     - whole-circuit runs stop on 'timestep too small' under ordinary stimuli
     - cause found: the Newton step diverges to kilovolts and PSP returns NaN where a noise node of
       the kit's PSP model (conductance 1/mig, near zero in an off device) or a node that floats
       while EN is low leaves a near-singular row that Sparse's stale pivots cannot resolve. KLU,
       shunts, pivrel and reltol 1e-4 each moved the stops, none removed them; the circuit mend
       (a defined level on every node that floats while EN is low) is not built (pending)
     - ``make robust``; every mismatch sample of load_step in CI
   * - R26
     - serious
     - VOUT rings at about 170 MHz for 40 ns after 0 to 10 mA; the ringing figure read 50 to
       200 ns and missed it; 4% undershoot margin at slow_cold
     - not mended: the C1, A, AG, MNX loop hunts with a 7.5 to 8 ns period (analysis on h-loops);
       the ringing figure now reads 15 to 50 ns (pending)
     - row ``undershoot``; ``ring_mvpp`` (15 to 50 ns after each edge) printed by load_step
   * - R27
     - serious
     - the code was still walking at 11 us, so the 10 mA window measured a moving code
     - the controller climbs a coarse unit a clock while the decision stays up, walks back over
       the lag at the turn, and bisects the residual; it waits out the lag after each coarse step
       and never re-arms escalation from a run of decisions
     - ``code_drift_lsb`` printed by load_step; tests/rtl lag bench (lags 0, 1, 2)
   * - R28
     - serious
     - supply rejection 14.1 / 7.6 / 14.5 dB with the code's motion under the ripple unknown
     - the psr bench saves the code and prints its span, toggles and 1 MHz part
     - row ``psr``
   * - R29
     - serious
     - release from 10 to 1 mA: 145 mV over VREF at typical, 1.2 us above 15 mV
     - reported by load_step (``overshoot_mv``, ``recover_us``); the slow_cold release still winds
       VSET down and misses the 1 mA rows (pending)
     - ``overshoot_mv`` and ``recover_us`` printed by load_step; fvf_loop and ea_loop at zero load
       with a held coarse code (on branch h-loops, not merged)
   * - R30
     - minor
     - ``make main`` failed on a fresh clone (no matplotlib)
     - the Makefile builds the virtual environment that ``main``, ``check`` and ``design`` use
     - ``make main`` on a fresh clone
   * - R31
     - fatal
     - the settled 10 mA code carries and borrows every 1.6 us: 20 mVpp
     - the hold band (R33) keeps a settled code still; the 10 mA and 1 mA windows now run 20 clocks
       (10 to 14 us and 18 to 22 us), so a slow carry cycle shows
     - rows ``ripple_10ma`` and ``ripple_1ma``; ``toggles10`` and ``toggles1`` printed by
       load_step
   * - R32
     - serious
     - the preset's coarse units were on from EN through the whole soft start
     - the code is (0,0) in reset (EN AND READY); between READY and start-done the preset's coarse
       units load one a clock while CF is high and CH is low
     - tests/rtl wake cases (presets 0, matched, 15)
   * - R33
     - fatal
     - a binary fine decision dithers at every settled load (12 mVpp at 3 mA, fast_hot)
     - a second replica branch gives the band's lower edge (XRL, sampled into CFL): the code steps up
       while IA exceeds IA_DC + IF, down while it is under IA_DC - IF, and holds in between
     - ripple rows; ``toggles10``, ``toggles1``; benches/load_step_mid.sp (design bench)
   * - R34
     - fatal
     - escalation re-armed after four equal decisions cycles the coarse code with two clocks of lag
     - a reversal or a hold disarms escalation; only a window trip or start-done arms it
     - tests/rtl lag bench at lags 0, 1, 2
   * - R35
     - serious
     - an overlapping fine range holds one load in two codes while the M2 units and the damping
       follow the coarse bits
     - no overlap: the fine range stays at 16 units
     - rows ``psr``, ``accuracy_1ma``; the slow ramp in ``make robust``
   * - R36
     - serious
     - the preset loaded in one edge at start-done kicks VOUT at the end of the wake window
     - as R32: at zero load no preset unit loads, and a matched preset is in place before
       start-done
     - row ``wake``; ``excursion_after_done_mv`` printed by the wake bench
   * - R37
     - serious
     - the robustness set ran at one tolerance and two corners
     - ``make robust`` runs four variants at three corners and three tolerances
     - ``make robust`` (three corners, reltol 1e-4, 2e-4, 1e-3)
   * - R38
     - minor
     - a wake from a charged lane pulls VSET to VSS and empties the lane
     - not mended: the charged-lane wake of ``make robust`` pulls the lane to 566 mV at typical and
       to 6.6 mV at slow_cold (KLU runs of h-robust); the soft start must start from the
       level-shifted VOUT (pending)
     - the charged-lane wake in ``make robust``
   * - R39
     - serious
     - ff, 1.2 V, -20 C: a transit hold at a climb's turn read as settled left 6.1 mVpp
     - that hold only bounds a bisection, ended by two holds; trips against coarse steps wait
     - rows ``*_ff_cold``; loop-bench transit cases
   * - R40
     - serious
     - 1.2 V, -20 C: the fast path hunts after 0 to 10 mA and its second dip passes 100 mV at ss
     - not mended: three attempts (notes) lost the zero-load loop or stopped the runs (pending)
     - rows ``undershoot_ss_cold_high``, ``undershoot_tt_cold_high``
   * - R41
     - serious
     - ff, 1.0 V, 85 C: a walk bound read a clock early; a late carry kicked VOUT 10 mV
     - past the walk's bound the bisection reopens to the turn's code, once
     - rows ``*_ff_low``; loop-bench slow-rise cases
   * - R42
     - serious
     - tt, 1.2 V, -20 C; slow_cold, 0.2 ohm rail: the reopening jumps a coarse boundary past a band
       on the walk's bound
     - not mended: three attempts (notes), pending
     - rows ``*_tt_cold_high``, ``*_ss_rail``
