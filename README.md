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

State: the whole circuit regulates at every corner. The main function rows `function_typical` and
`function` are met (worst VOUT error over the 0, 10 and 1 mA windows: 3.4 mV at typical, 8.6 at
slow_cold, 3.3 at fast_hot), as are undershoot, the accuracy rows at 1 and 10 mA, ripple at 10 mA,
the zero-load rows, quiescent current, power-down and bias start-up. Ripple at 1 mA (slow_cold),
the mismatch rows, PSR, wake (fast_hot) and both stability rows (slow_cold at zero load) are not
met yet. Every block is schematic (nothing is drawn yet). signoff/pending lists every unmet row
with its best figure and reason, doc/design_notes.md each failure with its cause. Only
`SIGNOFF PASS` is signed off; this state gives `SIGNOFF OPEN`.

Figures are from `signoff run signoff/emeld.toml` on this revision (schematic netlists; the same
rows and runs as the sign-off inside `bash .ci/run`; build/signoff/emeld/spec/table.md of a run
holds every value).

| row (limit) | typical | slow_cold | fast_hot | state |
|---|---|---|---|---|
| function_typical: worst VOUT error, 0/10/1 mA windows (<= 15 mV) | 3.44 | | | met |
| function, every corner (<= 15 mV) | 3.44 | 8.62 | 3.27 | met |
| undershoot, 0 to 10 mA in 5 ns (<= 100 mV) | 92.3 | 96.0 | 87.9 | met |
| accuracy at 10 mA (<= 8 mV) | 1.31 | 2.24 | 1.73 | met |
| ripple at 10 mA (<= 4 mVpp) | 1.32 | 2.81 | 2.46 | met |
| accuracy at 1 mA (<= 8 mV) | 0.49 | 3.00 | 0.19 | met |
| ripple at 1 mA (<= 4 mVpp) | 0.01 | 4.34 | 0.07 | unmet |
| accuracy / ripple with mismatch, 10 samples (<= 8 mV, <= 4 mVpp) | 10 mA: up to 3.3 mV / 1.7 mVpp; 1 mA: samples 5 and 6 at 67.0 and 61.7 mV / 92.7 and 120.8 mVpp (samples 4 and 8 stopped on 'timestep too small') | | | unmet |
| zero-load accuracy (<= 15 mV) | 3.44 | 8.62 | 3.27 | met |
| zero-load toggles, last 20 clocks (0) | 0 | 0 | 0 | met |
| PSR, 40 mVpp at 1 MHz, 10 mA (>= 16 dB) | 14.06 | 7.61 | 14.52 | unmet |
| wake with 5 mA (<= 3 us) | 1.11 | 1.75 | 4.21 | unmet |
| power-down current (<= 10 uA, fast_hot) | | | 3.05 | met |
| quiescent current at zero load (<= 80 uA, typical) | 72.6 | | | met |
| FVF phase margin at 0 / 1 / 10 mA (>= 45 deg) | 64.0 / 70.5 / 68.0 | 3.9 / 76.4 / 82.0 | 64.5 / 58.4 / 49.7 | unmet |
| error-amplifier loop margin at 0 / 1 / 10 mA (>= 45 deg) | 59.6 / 67.7 / 59.0 | -8.6 / 66.9 / 71.1 | 63.8 / 64.0 / 62.0 | unmet |
| bias start-up (<= 1 us) | 0.024 | 0.036 | 0.018 | met |
| model, logic bench, reset test, flow | | | | not built |

Design figures that no row holds, from the same run: ringing 50 to 200 ns after the load edges
23.0 mVpp at typical, 14.8 at slow_cold and 36.9 at fast_hot (target 10), overshoot on 10 to 1 mA
about 150 mV at typical; fvf_loop's loop 1 gain at 1 MHz at the 10 mA code 20.6 at typical and
6.5 at fast_hot. The offset stretch row: 3 sigma of 30 samples 16.7 mV (+-5 mV before trim). The
window comparators (`signoff sim benches/design.toml window_trip` at each corner, schematic, an
earlier revision with the same comparators) trip at +15.2 and -14.7 mV with 0.04 to 0.17 mVpp of
kick on the VREF pin.

The main job's plot (`make main`; doc/load_step_typical.png, made by tools/plot_load_step.py from
the typical load_step run of that sign-off): VOUT and the switch code. At 10 mA the code still
walks down by about one fine unit a clock from 8 to 11 us.

![load step at typical](doc/load_step_typical.png)

CPU of the runs in the sign-off inside `bash .ci/run` on a fresh clone of 24cf34c (this circuit; the same
figures as above; one ngspice thread a run; each run's time from its netlist to the end of its log):

| bench | runs | time a run (s) | sum (core-minutes) | note |
|---|---|---|---|---|
| load_step (16.2 us, reltol 2e-4, 10 ns step limit, xtrtol 7) | 13 (3 corners + 10 samples) | 60 to 239 | 41.3 | the two shortest: samples 8 and 4, stopped on 'timestep too small' |
| psr (10.2 us, as load_step) | 3 | 154 to 163 | 7.9 | |
| wake (6 us, as load_step) | 3 | 83 to 116 | 4.8 | |
| power_down (6 us, reltol 1e-3) | 1 | 92 | 1.5 | |
| fvf_loop (settled-code search and AC) | 9 | 17 to 321 | 12.4 | 10 mA points go through gmin stepping |
| ea_loop | 9 | 11 to 240 | 8.6 | as fvf_loop |
| offset (operating point and a load sweep) | 30 | 3 to 34 | 3.7 | |
| bias_startup | 3 | 5 to 6 | 0.3 | |

`.ci/run` printed 80.5 core-minutes of runs and 12.0 minutes of wall time on 8 cores (LOCK PASS,
SIGNOFF OPEN; 79.5 and 12.1 on a later clone with only text and design decks changed), under the 150 core-minute bound with room for the drawn core, the model and the flow. ngspice had run the
whole circuit at trtol 1 because the netlist holds XSPICE devices; the decks set xtrtol back to 7.
The loop and offset benches converge from a guess for every node of the frozen core.

## What changed from the 65 nm original, and why

| item | here | why |
|---|---|---|
| supply, dropout | 1.0 to 1.2 V in, 0.9 V out: 100 mV of dropout at slow_cold | the transceiver's shared rail; MPA (400 um, L 0.13 um) carries 10 mA at VSD 125 mV with X near 0.1 V |
| FVF | M2's current folded through an NMOS cascode into X, PMOS source at X | X must rise close to VIN to turn MPA off at 1.2 V (second review, case 1) |
| array split, unit current | 16 fine + 16 coarse thermometer units, one coarse unit = 16 fine; IF 35 / 80 / 138 uA (slow / typical / fast, benches/sw_array.sp, schematic), L 0.18 um | full scale sized to the slow corner's need (9.5 mA) and no more, for power-down leakage; L 0.13 um spread the unit current 4.8x over corners |
| replica | IREP mirrored from switch-unit replicas, coarse and fine bits; IA_DC(0) 1.8 to 2.8 mA over corners (benches/replica_dc.sp, schematic) | IA_DC tracks the array current at every corner (R6), (C,16) equals (C+1,0), and 1 mA stays on MPA with nothing toggling (R20) |
| fine comparator | CF samples XR as a logic level (Schmitt trigger into a falling-edge flip-flop); CH and CL behind a two-stage preamplifier | a StrongARM input on VREF or a bias line kicks it by tens of mV each clock (R11) |
| capacitors | cap_cmim (1.5 fF/um2): C1 1 pF, EA compensation 9 pF, X damping 6 pF (switched off from the first coarse unit up) and 1 pF fixed, soft-start ramp 2.2 pF | the kit's MIM; the EA loop must cross over below the FVF loop at zero load; X dominant at the 10 mA code for PSR |
| error amplifier | PMOS pair behind NMOS source followers, cascoded NMOS mirror, soft start by a min-select input, start-done for the controller, VSET clamps: upper until start-done, lower referred to VREF after it | an NMOS pair at 0.9 V has no room for its load at 1.0 V; no wind-up at wake (R13, R18); after a load release VSET stays near its sourcing level, so the hand-over back to MPA needs little VSET |

## Set-up and use

The project needs the tools of this machine's image: ngspice 45 with XSPICE d_cosim, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and matplotlib, and **signoff**,
the project's sign-off tool (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means every failure is on the pending list, signoff/pending.

    make main    # the main job: the whole-circuit load step at typical, and doc/load_step_typical.png
    make check   # the tests: build from source, unit tests, signoff run on signoff/*.toml, pending list

`bash .ci/run` installs what the project uses (Debian packages, and the Python packages in a
virtual environment, .venv), runs `make check` and prints the CPU of every run it made. Block
benches with no row run one at a time: `make design BENCH=fvf_fast CORNER=slow_cold` (the list is
in benches/design.toml).

## Layout of the repository

| path | what |
|---|---|
| spice/ | one leaf block a file (hand-written subcircuits); spice/emeld_top.spice wires them |
| rtl/ | the controller (emeld_ctrl.sv) and its one-vector wrapper for d_cosim |
| benches/ | ngspice decks: whole-circuit benches and block benches (design.toml lists the block benches with no row); ldo_measure.py measures waveforms |
| signoff/ | emeld.toml (cells, benches), emeld.limits.toml (the specification's locked rows), pending |
| tools/ | gm/ID and delay tables generator, plotting |
| doc/ | interfaces, design notes, design review, gm/ID tables |
| tests/ | pytest tests of the measurement code, RTL smoke bench, test cases |
