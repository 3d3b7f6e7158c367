# EMELD: hybrid analog-proportional, digital-integral LDO for IHP SG13G2

EMELD is a hard-macro regulator that holds the 0.9 V power-gated DSP-lane domain of a 25G optical
transceiver from a shared 1.0 to 1.2 V rail: an undershoot of at most 100 mV on a 0 to 10 mA load
step with 5 ns edges, into 200 pF of domain capacitance. A flipped-voltage-follower (FVF) power PMOS
with a C1-fed class-B fast path carries every load edge (the analog proportional loop); an error
amplifier sets the FVF's operating point so VOUT = VREF; a replica of the FVF current and three
clocked StrongARM comparators drive a 16 + 16 unit coarse/fine PMOS switch array, which takes the
DC current over from the FVF (the digital integral loop). The technique follows M. Huang and Y. Lu,
"An Analog-Proportional Digital-Integral Multi-Loop Digital LDO with Fast Response, Improved PSR and
Zero Minimum Load Current" (2018), moved from 65 nm to SG13G2 (what changed is listed below; the datasheet comes with the model).

```
 VIN ──┬──────────────┬───────────────────┬────────────────────┐
       │ MPA (FVF)    │ MPr = MPA/80      │ fine array 16 x IF │ coarse array 16 x 16 IF
   X ──┤              ├─ X                │ <- F[15:0]         │ <- C[15:0]
 VOUT ─┴─ M2 (gate VSET), folded into X   VOUTR: IREP(C,F)     ┴── VOUT (200 pF lane)
 C1: VOUT -> class-AB stage -> class-B pull-down of X / sink at VOUT
 VREF, VOUT -> level shift -> 5T EA -> VSET
 CF: XR vs VSET (fine step)   CH: VOUT > VREF + W   CL: VOUT < VREF - W   (StrongARM, CLK falling)
 controller (SystemVerilog, cosimulated by d_cosim): CF/CH/CL -> F[15:0], C[15:0]; rst_n = EN & READY
 bias (self-biased, EN-gated, start-up) -> NB, PB, READY
```

## Results

State: first cut, schematic only (no block is drawn yet), every analog block as transistors and
the controller cosimulated. The whole circuit regulates 0.9 V at 1 mA at the typical corner but
not yet at zero load (a wake overshoot) nor at 10 mA (coarse steps are not absorbed), so the main
function row `function_typical` is **not met**; signoff/pending lists every unmet row with its
reason, and doc/design_notes.md each failure with its cause. Only `SIGNOFF PASS` is signed off;
this state gives `SIGNOFF OPEN`.

Figures below are from `signoff run signoff/emeld.toml` (schematic netlists; build/signoff/emeld/
spec/table.md of that run holds every value) unless the line names another run.

| row (limit) | typical | slow_cold | fast_hot | state |
|---|---|---|---|---|
| function_typical: worst VOUT error, 0/10/1 mA windows (<= 15 mV) | 200.1 | | | unmet (zero-load wake) |
| function, every corner (<= 15 mV) | 200.1 | no value (timestep) | 214.6 | unmet |
| undershoot, 0 to 10 mA in 5 ns (<= 100 mV) | 92.8 | no value | 84.2 | pending (slow_cold) |
| accuracy at 10 mA (<= 8 mV) | 3.5 | no value | 9.6 | unmet |
| ripple at 10 mA (<= 4 mVpp) | 6.2 | no value | 15.5 | unmet |
| accuracy at 1 mA (<= 8 mV) | 6.8 | no value | 5.9 | pending (slow_cold) |
| ripple at 1 mA (<= 4 mVpp) | 11.5 | no value | 11.0 | unmet |
| accuracy / ripple with mismatch, 10 samples (<= 8 mV, <= 4 mVpp) | up to 37.6 / 188 | | | unmet |
| zero-load accuracy (<= 15 mV) | 200.1 | no value | 214.6 | unmet |
| zero-load toggles, last 20 clocks (0) | 0 | no value | 0 | pending (slow_cold) |
| PSR, 40 mVpp at 1 MHz, 10 mA (>= 16 dB) | 6.8 | -1.0 | 11.5 | unmet |
| wake with 5 mA (<= 3 us) | 3.71 | 5.65 | not settled | unmet |
| power-down current (<= 10 uA, fast_hot) | | | 2.59 | met |
| quiescent current at zero load (<= 80 uA, typical) | 53.1 | | | met |
| FVF phase margin at 0 / 1 / 10 mA (>= 45 deg) | 105.6 / 73.1 / 111.7 | no value (op) | 87.7 / 45.8 / 71.3 | pending (slow_cold) |
| error-amplifier loop margin at 0 / 1 / 10 mA (>= 45 deg) | 60.3 / 63.3 / 58.0 | no value (op) | 51.4 / 57.7 / 54.2 | pending (slow_cold) |
| bias start-up (<= 1 us) | 0.024 | 0.036 | 0.018 | met |
| offset, 3 sigma of 30 samples (stretch, +-5 mV) | -4.02 to 3.45 | | | met (stretch) |
| model, logic bench, reset test, flow | | | | not built |

The main job's plot (`make main`; doc/load_step_typical.png, made by tools/plot_load_step.py from
the typical load_step run of that signoff run): VOUT and the switch code.

![load step at typical](doc/load_step_typical.png)

CPU time of one run of each bench (one ngspice thread, this machine; `cpu_s` printed by the
whole-circuit decks through tools/ngspice_cpu.sh, the rest from signoff's run times):

| bench | runs in a sign-off | CPU a run (s) | note |
|---|---|---|---|
| load_step (16.2 us) | 13 (3 corners + 10 samples) | 795 to 1531; one sample over 1800 (stopped at signoff's 30-minute limit) | over the plan's 120 s budget (review R9) |
| psr (10.2 us) | 3 | 515 to 784 | |
| wake (6 us) | 3 | 453 to 493 | |
| power_down (6 us) | 1 | 403 | |
| fvf_loop, ea_loop (operating-point search and AC) | 9 each | about 60 to 90 | |
| offset (operating point and a 31-point DC sweep) | 30 | about 16 | |
| bias_startup | 3 | under 30 | |

The whole `signoff run` took 2644 s of wall time on 8 cores (2744 s inside `.ci/run` on a fresh clone) (about 340 core-minutes, the sum of the runs' cpu_s and run times): past the
30-minute aim and too long for a 2-core machine's 120 minutes. The whole-circuit transients are
slow because the fast path bursts at about 20 MHz during wake and every overshoot; that is the
first thing the next issue mends (doc/design_notes.md).

## What changed from the 65 nm original, and why

| item | here | why |
|---|---|---|
| supply, dropout | 1.0 to 1.2 V in, 0.9 V out: 100 mV of dropout at slow_cold | the transceiver's shared rail; MPA (400 um, L 0.13 um) carries 10 mA at VSD 125 mV with X near 0.1 V |
| FVF | M2's current folded through an NMOS cascode into X, PMOS source at X | X must rise close to VIN to turn MPA off at 1.2 V (second review, case 1) |
| array split, unit current | 16 fine + 16 coarse thermometer units, one coarse unit = 16 fine; IF 35 / 80 / 138 uA (slow / typical / fast), L 0.18 um | full scale sized to the slow corner's need (9.5 mA) and no more, for power-down leakage; L 0.13 um spread the unit current 4.8x over corners |
| replica | IREP mirrored from switch-unit replicas, coarse and fine bits | IA_DC tracks the array current at every corner (R6) and (C,16) equals (C+1,0) (case 2) |
| fine comparator | CF compares XR with NB, a fixed level | VSET collapses when the arrays overdrive VOUT |
| capacitors | cap_cmim (1.5 fF/um2): C1 2 pF, EA compensation 9 pF, X damping 6 pF | the kit's MIM; the EA loop must cross over below the FVF loop at zero load |
| error amplifier | PMOS pair behind NMOS source followers, cascoded NMOS mirror, VSET lower clamp | an NMOS pair at 0.9 V has no room for its load at 1.0 V; the clamp stops VSET winding to 0 V (R7) |

## Set-up and use

The project needs the tools of this machine's image: ngspice 45 with XSPICE d_cosim, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and matplotlib, and **signoff**,
the project's sign-off tool (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means every failure is on the pending list, signoff/pending.

    make main    # the main job: the whole-circuit load step at typical, and doc/load_step_typical.png
    make check   # the tests: build from source, unit tests, signoff run on signoff/*.toml, pending list

`bash .ci/run` installs what the project uses and runs `make check`.

## Layout of the repository

| path | what |
|---|---|
| spice/ | one leaf block a file (hand-written subcircuits); spice/emeld_top.spice wires them |
| rtl/ | the controller (emeld_ctrl.sv) and its one-vector wrapper for d_cosim |
| benches/ | ngspice decks: whole-circuit benches and block benches; ldo_measure.py measures waveforms |
| signoff/ | emeld.toml (cells, benches), emeld.limits.toml (the specification's locked rows), pending |
| tools/ | gm/ID and delay tables generator, plotting |
| doc/ | datasheet, interfaces, design notes, design review, gm/ID tables |
| tests/ | pytest tests of the measurement code, RTL smoke bench, test cases |
