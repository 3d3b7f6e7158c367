# EMELD: hybrid analog-proportional, digital-integral LDO for IHP SG13G2

EMELD is a hard-macro regulator that holds the 0.9 V power-gated DSP-lane domain of a 25G optical
transceiver from a shared 1.0 to 1.2 V rail: an undershoot of at most 100 mV on a 0 to 10 mA load
step with 5 ns edges, into 200 pF of domain capacitance. A flipped-voltage-follower (FVF) power PMOS
with a C1-fed class-AB fast path carries every load edge (the analog proportional loop); an error
amplifier with a soft-started reference sets the FVF's operating point so VOUT = VREF; a replica of
the FVF current and three clocked comparators drive a 16 + 16 unit coarse/fine PMOS switch array,
which takes the DC current over from the FVF (the digital integral loop). The technique follows M.
Huang and Y. Lu, "An Analog-Proportional Digital-Integral Multi-Loop Digital LDO with Fast Response,
Improved PSR and Zero Minimum Load Current" (2018), moved from 65 nm to SG13G2 (what changed is
listed below; the datasheet comes with the model).

```
 VIN ──┬──────────────┬───────────────────┬────────────────────┐
       │ MPA (FVF)    │ MPr = MPA/80      │ fine array 16 x IF │ coarse array 16 x 16 IF
   X ──┤              ├─ X                │ <- F[15:0]         │ <- C[15:0]
 VOUT ─┴─ M2 (gate VSET), folded into X   VOUTR: IREP(C,F)     ┴── VOUT (200 pF lane)
 fold F -> sink at VOUT (K = 240) and X pull-up      MPA minimum current -> X pull-down
 C1: VOUT -> class-AB stage -> pull-down of X (AC-coupled), pull-up of X (AC-coupled)
 VREF, VOUT -> level shift -> EA (min-select soft start) -> VSET;  start-done AND READY -> reset
 CF: XR sampled as a logic level   CH, CL: VOUT vs VREF +- W, preamplifier + StrongARM (CLK falling)
 controller (SystemVerilog, cosimulated by d_cosim): CF/CH/CL -> F[15:0], C[15:0]
 bias (self-biased, EN-gated, start-up) -> NB, PB, READY
```

## Results

State: the integral loop has a hold band and settles without dither at the three sign-off corners
and at ff, 1.2 V, -20 C, where a hold seen while IA crosses the band no longer stops the search
(R39; four rows of signoff/emeld.toml hold that crossing), and at ff, 1.0 V, 85 C, where XR rises a
clock slower than it falls near the band and a carry kicks VOUT about 11 mV (benches/carry_kick.sp,
frozen-code core): a search that runs past the walk's bound reopens to the turn's code (R41; four
more rows hold that crossing). Where the band lies on the walk's bound at a coarse boundary (tt, 1.2
V, -20 C, and slow_cold with the rail through 0.2 ohm) that reopening jumps past it and the 10 mA
rows are missed (R42, not mended; rows of signoff/emeld.toml). At typical every load_step row is met
with the code still over the 20-clock windows (toggles10 and toggles1 0, lco10 0.015 and lco1 0.010
mVpp). At slow_cold the 10 mA window is met but the 1 mA rows are not (the release winds VSET down).
Supply rejection is missed (slow_cold 6.5 dB; fast_hot 16.0 dB, met; the typical run stops), and at
typical it fails once the code has settled: 14.4 dB with the 10 mA code settled before the ripple (a
review run of the previous controller, not rerun here); the 17.12 dB read on that controller came
from 6 to 10 us, while the code still walked down. The rows bind at every crossing of 1.0 to 1.2 V
and -20 to 85 C: at 1.0 V and 85 C the whole circuit misses the zero-load accuracy at ff (R23), the
1 mA ripple at ss (R29) and the undershoot at tt, ss and ff (at ff where the step falls in the
trough of the zero-load ring), and ss at 1.2 V, -20 C the undershoot (`make crossed-load`;
signoff/pending, crossed_load). At 1.2 V and -20 C the fast path hunts after the 0 to 10 mA step and
its second dip is the deeper one: 100.82 mV at ss, 99.82 mV at tt (two project rows of
signoff/emeld.toml; R40, not mended). The open fault of this revision is numerical: whole-circuit
runs stop on 'timestep too small' at fast_hot (load_step at 14.55 us), in psr at typical and in two
mismatch samples, so those rows have no value there. The cause is found and not mended
(signoff/pending, timestep_stops). Every block is schematic (nothing is drawn yet). signoff/pending
lists every unmet row with its best figure and reason, doc/design_notes.md each failure with its
cause. Only `SIGNOFF PASS` is signed off; this state gives `SIGNOFF OPEN`.

Figures are from `signoff run signoff/emeld.toml` on this revision (schematic netlists; the same
rows and runs as the sign-off inside `bash .ci/run`; build/signoff/emeld/spec/table.md of a run
holds every value). load_step holds each load for 20 clocks after the 4 us that the rows allow
(windows 2 to 6, 10 to 14 and 18 to 22 us).

| row (limit) | typical | slow_cold | fast_hot | state |
|---|---|---|---|---|
| function_typical: worst VOUT error, 0/10/1 mA windows (<= 15 mV) | 3.47 | | | met |
| function, every corner (<= 15 mV) | 3.47 | 11.73 | stopped | no value at fast_hot |
| undershoot, 0 to 10 mA in 5 ns (<= 100 mV) | 93.3 | 95.3 | stopped | no value at fast_hot; the row binds at every crossing of 1.0 to 1.2 V and -20 to 85 C, and the whole circuit fails it at ss, 1.0 V, 85 C (core bench 101.3 mV) and ss, 1.2 V, -20 C (below) |
| accuracy at 10 mA (<= 8 mV) | 0.53 | 0.64 | stopped | no value at fast_hot |
| ripple at 10 mA (<= 4 mVpp) | 0.015 | 0.76 | stopped | no value at fast_hot |
| accuracy at 1 mA (<= 8 mV) | 0.49 | 11.73 | stopped | unmet |
| ripple at 1 mA (<= 4 mVpp) | 0.010 | 12.27 | stopped | unmet |
| accuracy / ripple with mismatch, 10 samples (<= 8 mV, <= 4 mVpp) | 10 mA: seven samples 0.29 to 3.10 mV and up to 1.40 mVpp, sample 8 22.2 mV (its code stays at 0); 1 mA: samples 6, 8, 9 at 59.0, 30.4, 9.65 mV; samples 4 and 7 stopped | | | unmet |
| accuracy / ripple at 10 mA and at 1 mA, ff, 1.2 V, -20 C (project rows, <= 8 mV, <= 4 mVpp) | | | 0.65, 0.010; 0.62, 0.003 | met |
| accuracy / ripple at 10 mA and at 1 mA, ff, 1.0 V, 85 C (project rows, <= 8 mV, <= 4 mVpp) | | | 1.80, 2.55; 4.37, 0.73 | met |
| accuracy / ripple at 10 mA and at 1 mA, tt, 1.2 V, -20 C (project rows, a run from every node at 0 V, 2 ns step limit) | 14.98, 26.33; 0.37, 0.004 | | | unmet at 10 mA (R42) |
| accuracy / ripple at 10 mA and at 1 mA, slow_cold with the rail through 0.2 ohm (project rows) | | 4.72, 6.70; 12.39, 12.92 | | unmet (10 mA ripple: R42; 1 mA: R29) |
| undershoot at 1.2 V, -20 C (project rows, 2 ns step limit; the ss run stops at 8 us) | tt: 99.82 | ss: 100.82 | | unmet at ss |
| zero-load accuracy (<= 15 mV) | 3.47 | 9.44 | stopped | no value at fast_hot |
| zero-load toggles, last 20 clocks (0) | 0 | 0 | stopped | no value at fast_hot |
| PSR, 40 mVpp at 1 MHz, 10 mA (>= 16 dB) | stopped (7.12 us) | 6.55 | 16.00 | unmet; typical fails once the code has settled (14.4 dB), the earlier 17.12 dB was read over 6 to 10 us while the code walked down |
| wake with 5 mA (<= 3 us) | 4.12 | 1.69 | 5.53 | unmet |
| power-down current (<= 10 uA, fast_hot) | | | 3.13 | met |
| quiescent current at zero load (<= 80 uA, typical) | 74.2 | | | met |
| FVF phase margin, worst of 0 / 1 / 10 mA (>= 45 deg) | | 3.9 at 0 mA | | unmet (slow_cold, 0 mA only) |
| error-amplifier loop margin, worst of 0 / 1 / 10 mA (>= 45 deg) | | -8.2 at 0 mA | | unmet (slow_cold, 0 mA only) |
| bias start-up (<= 1 us) | | 0.036 (worst) | | met |
| model, logic bench, reset test, flow | | | | not built |

Design figures that no row holds, from the same run (typical / slow_cold): code_drift_lsb 0 / 2,
settled 10 mA code 79 / 190 LSB, overshoot on 10 to 1 mA 145.3 / 85.2 mV and back within 15 mV
after 2.04 / 3.91 us, ringing 15 to 50 ns after the load edges 77.2 / 36.0 mVpp (target 10), VOUT
at zero load 3.45 / 16.3 mVpp (target 4; the slow_cold zero-load limit cycle). Under the 1 MHz
ripple the code moves 41 to 43 at fast_hot, and at slow_cold it is still searching (148 to 178
against 190 settled in load_step) over the 6 to 10 us window. The offset stretch row: 3 sigma of 30 samples 16.7 mV (+-5 mV before trim). The
planted circuit fault (X's enable pull-up on ENB) reads 161.8 uA of power-down current and is
caught.

The main job's plot (`make main`; doc/load_step_typical.png, made by tools/plot_load_step.py from
the typical load_step run of that sign-off) shows VOUT and the switch code. After 0 to 10 mA the
code climbs a coarse unit a clock, walks back at the turn, bisects and holds at 79 from 8.65 us;
after 10 to 1 mA CH takes it down to 0 while VOUT overshoots by 145 mV.

![load step at typical](doc/load_step_typical.png)

CPU of the runs in the sign-off inside `bash .ci/run` on a fresh clone of fa0d339 (this circuit;
the same figures as above; one ngspice thread a run; each run's cpu_s from its log):

| bench | runs | sum (core-minutes) | note |
|---|---|---|---|
| load_step (22.2 us, reltol 2e-4, 10 ns step limit, xtrtol 7) | 17 (3 corners, ff at -20 C and at 1.0 V, tt at 1.2 V and -20 C from 0 V with a 2 ns step limit, slow_cold through 0.2 ohm, 10 samples) | 86.5 | the fast_hot run and samples 4 and 7 stopped on 'timestep too small'; sample 3 took 10.8, the tt run 6.7 |
| load_step, undershoot only (8 us, 2 ns step limit) | 1 (ss at 1.2 V, -20 C) | 2.9 | |
| psr (10.2 us) | 3 | 8.8 | typical stopped at 7.12 us |
| wake (6 us) | 3 | 4.4 | |
| power_down | 1 | 1.1 | |
| fvf_loop, ea_loop, offset, bias_startup, the fault, the tests | | about 34 | the rest of the printed total |

`.ci/run` printed 137.4 core-minutes of runs and 22.1 minutes of wall time on 8 cores (LOCK PASS,
SIGNOFF OPEN, exit 0), within the 150 core-minute bound by 12.6. Runs on nearly the same netlists
printed 103.6 (2e115a1, two load_step runs fewer) and, before it, 225.3 to 253.9 core-minutes (the
fourteen full load_step runs of a559198 took 139.4): a run's CPU time on this machine varies by more
than two times between runs (pending, ci_cpu).

## What changed from the 65 nm original, and why

| item | here | why |
|---|---|---|
| supply, dropout | 1.0 to 1.2 V in, 0.9 V out: 100 mV of dropout at slow_cold | the transceiver's shared rail; MPA (400 um, L 0.13 um) carries 10 mA at VSD 125 mV with X near 0.1 V |
| FVF | M2's current folded through an NMOS cascode into X, PMOS source at X | X must rise close to VIN to turn MPA off at 1.2 V (second review, case 1) |
| array split, unit current | 16 fine + 16 coarse thermometer units, one coarse unit = 16 fine; IF 35 / 80 / 138 uA (slow / typical / fast, benches/sw_array.sp, schematic), L 0.18 um | full scale sized to the slow corner's need (9.5 mA) and no more, for power-down leakage; L 0.13 um spread the unit current 4.8x over corners |
| replica | IREP mirrored from switch-unit replicas, coarse and fine bits; IA_DC(0) 1.8 to 2.8 mA over corners; two branches give a hold band IA_DC +- IF (benches/replica_dc.sp, schematic) | IA_DC tracks the array current at every corner (R6), (C,16) equals (C+1,0), and 1 mA stays on MPA with nothing toggling (R20); inside the band a settled code holds still (R33) |
| fine comparator | CF and CFL sample XR and XRL, the band's edges, as logic levels (Schmitt trigger into a falling-edge flip-flop); CH and CL behind a two-stage preamplifier | a StrongARM input on VREF or a bias line kicks it by tens of mV each clock (R11) |
| capacitors | cap_cmim (1.5 fF/um2): C1 1 pF, EA compensation 9 pF, X damping 6 pF (switched off from the first coarse unit up) and 1 pF fixed, soft-start ramp 2.2 pF | the kit's MIM; the EA loop must cross over below the FVF loop at zero load; X dominant at the 10 mA code for PSR |
| error amplifier | PMOS pair behind NMOS source followers, cascoded NMOS mirror, soft start by a min-select input, start-done for the controller, VSET clamps: upper until start-done, lower referred to VREF after it | an NMOS pair at 0.9 V has no room for its load at 1.0 V; no wind-up at wake (R13, R18); after a load release VSET stays near its sourcing level, so the hand-over back to MPA needs little VSET |

## Set-up and use

The project needs the tools of this machine's image: ngspice 45 with XSPICE d_cosim, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and matplotlib, and **signoff**,
the project's sign-off tool (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means every failure is on the pending list, signoff/pending.

    make main    # the main job: the whole-circuit load step at typical, and doc/load_step_typical.png
    make check   # the tests: build from source, unit tests, signoff run on signoff/*.toml, pending list

`bash .ci/run` installs the Debian packages the project uses, runs `make check` and prints the CPU
of every run it made. make builds the Python packages into a virtual environment (.venv) on first
use, so `make main` and `make check` work on a fresh clone. Block benches with no row run one at a
time: `make design BENCH=fvf_fast CORNER=slow_cold` (the list is in benches/design.toml). Outside
CI, `make robust` runs the robustness set (whole-circuit variants at three corners and three
tolerances, benches/robust.toml), `make crossed` the block benches at seven crossed corners
(benches/crossed.toml) and `make crossed-load` the whole-circuit load step at the ten crossings
of 1.0 to 1.2 V and -20 to 85 C that the sign-off corners leave out (results in
doc/design_notes.md; `make crossed-load CROSSED_LOAD_AT="tmax=2e-9 tstop=8e-6 zstart=0"` runs
the undershoot alone, to 8 us with a 2 ns step limit). load_step takes `tmax` (step limit),
`tstop` (an undershoot-only run ends at 8 us) and `zstart=1` (the run starts from every node at
0 V where the DC operating point fails) as `--at` settings.

## Layout of the repository

| path | what |
|---|---|
| spice/ | one leaf block a file (hand-written subcircuits); spice/emeld_top.spice wires them |
| rtl/ | the controller (emeld_ctrl.sv) and its one-vector wrapper for d_cosim |
| benches/ | ngspice decks: whole-circuit benches and block benches (design.toml lists the block benches with no row); ldo_measure.py measures waveforms |
| signoff/ | emeld.toml (cells, benches), emeld.limits.toml (the specification's locked rows), pending |
| tools/ | gm/ID and delay tables generator, plotting |
| doc/ | interfaces, design notes, design review, gm/ID tables |
| tests/ | pytest tests of the measurement code, the controller's Icarus benches (tests/rtl: rules and the loop on a behavioural plant at four corners and lags 0 to 2, with and without a hold seen as IA crosses the band, and with slow rises, where the failing cases are listed misses), planted faults (tests/faults), test cases |
