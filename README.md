# EMELD: hybrid analog-proportional, digital-integral LDO for IHP SG13G2

EMELD is a hard-macro regulator that holds the 0.9 V power-gated DSP-lane domain of a 25G optical
transceiver from a shared 1.0 to 1.2 V rail: an undershoot of at most 100 mV on a 0 to 10 mA load
step with 5 ns edges, into 200 pF of domain capacitance. A flipped-voltage-follower (FVF) power PMOS
with a C1-fed class-B fast path carries every load edge (the analog proportional loop); an error
amplifier sets the FVF's operating point so VOUT = VREF; a replica of the FVF current and three
clocked StrongARM comparators drive a 16 + 16 unit coarse/fine PMOS switch array, which takes the
DC current over from the FVF (the digital integral loop). The technique follows M. Huang and Y. Lu,
"An Analog-Proportional Digital-Integral Multi-Loop Digital LDO with Fast Response, Improved PSR and
Zero Minimum Load Current" (2018), moved from 65 nm to SG13G2 (see doc/datasheet.md).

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

FIGURES_TABLE

CPU time of one run of each bench (one ngspice thread, this machine; `cpu_s` printed by the
whole-circuit decks through tools/ngspice_cpu.sh, the rest from signoff's run times):

CPU_TABLE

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
