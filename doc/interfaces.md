# EMELD block interfaces

Ports, polarities and bias conventions that every leaf in spice/ keeps. The plan of record
(architecture, sections 3 and 4) gives the intent; this page fixes the details the leaves share.

## Supplies and enable
- VIN: the 1.0 to 1.2 V rail (corner `vdd`). VSS: ground. VOUT: the 0.9 V lane, 200 pF on the bench.
- EN: high (VIN) enables. Each block makes its own ENB with a local inverter where it needs one.
  With EN low every block draws no static current, every PMOS gate it drives is at VIN and every
  NMOS gate at VSS.

## Bias (emeld_bias outputs, voltages)
- NB: gate voltage at which one unit NMOS, `sg13_lv_nmos w=1u l=1u` with source at VSS, sinks
  1 uA at the typical corner. Consumers mirror it with multiples of that unit (separate
  instances where matching matters). EN low: NB at VSS.
- PB: gate voltage at which one unit PMOS, `sg13_lv_pmos w=2u l=1u` with source at VIN, sources
  1 uA at the typical corner. EN low: PB at VIN.
- READY: digital (0 / VIN), high once the bias current is up; low while EN is low.

## Codes (controller outputs, digital 0 / VIN, thermometer)
- F[15:0]: fine array, 0 to 16 units on. C[15:0]: coarse array, 0 to 16 units on. D high turns a
  unit on. One coarse unit carries 16 fine units' current.
- Port order on a subcircuit: bit 0 first (F0 F1 ... F15).

## Cells and ports
| cell | ports (in order) |
|---|---|
| emeld_fvf | VIN VOUT X VSET CN EN VSS NB PB C0..C15 |
| emeld_c1 | P N |
| emeld_replica | VIN X VSET XR XRL EN VSS NB PB C0..C15 F0..F15 |
| emeld_ea | VIN INP INN OUT EN VSS NB PB READY DONE |
| emeld_cf | VIN XR CLK EN CF VSS |
| emeld_cmp_win | VIN INP INN CLK EN OUTP OUTN VSS NB |
| emeld_sw_fine, emeld_sw_coarse | VIN VOUT EN VSS PB D0..D15 (the drivers make their own NB copy, NBS) |
| emeld_bias | VIN EN VSS READY NB PB |

- emeld_ea: OUT (VSET) rises when INP (VREF) rises above INN (VOUT). READY is the bias
  block's READY. DONE is digital (0 / VIN): it rises once the soft start has brought the
  amplifier's reference within about 14 mV of VREF and VOUT has stayed within about 16 mV of
  VREF for about 1.2 us (or after a time-out of about 4 us), and it stays high until EN or READY
  falls. The controller takes READY and DONE on separate pins: its reset is EN AND READY, and
  DONE (synchronised over two clocks) releases its normal decisions.
- emeld_replica: XR and XRL swing rail to rail. XRL is high when the MPA current (mirrored
  through MPr at X) exceeds the hold band's lower edge IA_DC(C, F) - IF, XR when it exceeds the
  upper edge IA_DC(C, F) + IF, where IA_DC(C, F) = IA_DC(0) + alpha x (array current of code C, F)
  and IF is one fine unit's current at the corner. IA_DC(0) is 1.8 to 2.8 mA over the corners and
  alpha about 0.23; the band is 1.8 to 2.05 IF wide (benches/replica_dc.sp). At code (0,0) the
  band's upper edge exists only once IA has passed the lower one. CF and CFL read XR and XRL as
  logic levels against VIN/2; benches/settle_code.inc reads XR (the upper edge).
- emeld_cmp_win (CH: INP = VOUT, INN = VREF; CL: INP = VREF, INN = VOUT): OUTP goes high and
  OUTN low when INP > INN + W. It decides on the falling CLK edge and holds the decision until the
  next falling edge, so the controller samples it on the rising edge. W is 15 mV, built into the
  first preamplifier pair, and stays within 1 mV of 15 mV at the three corners (sigma 1.8 mV from
  mismatch). INP and INN reach only the gates of that pair. Two continuous stages of 0.43 uA each
  (typical) from NB stand between them and the StrongARM latch, so the latch's kick does not reach
  VREF. EN low forces OUTP low and OUTN high, and NB at VSS stops the preamplifier.
- emeld_cf: two instances, CF on XR and CFL on XRL. CF is XR sampled on the falling CLK edge and held until the next falling edge. XR
  enters a Schmitt trigger and a static master-slave flip-flop, so it sees only logic gates and CF
  loads no reference or bias line. CF rises where XR passes 0.57 to 0.65 VIN and falls where it
  drops below 0.35 to 0.45 VIN, about VIN/2 with 0.14 to 0.30 V of hysteresis over the corners.
  CF high steps the fine code up, CFL low steps it down, and CF low with CFL high holds it.
  EN low forces CF low at once.
- emeld_fvf: CN is the fast-path gain stage's input, the bottom plate of C1 (emeld_c1 P = VOUT,
  N = CN); the stage biases CN itself. Coarse bit C0 switches the X damping off (X dominant from
  the first coarse unit up) and raises the minimum MPA current from about 12 uA to about 0.2 mA.

## Wire loads between blocks
The leaves sit in a floorplan of about 250 x 200 um: MPA and the arrays along the VOUT edge, the
error amplifier's 9 pF and the FVF's capacitors in the middle, bias, comparators and controller
on the far side. Each route between blocks gets a cparasitic to VSS in spice/emeld_top.spice at
0.2 fF/um (minimum-width metal over substrate, fringe included); the VIN and VOUT buses are wide
straps at about 0.25 fF/um. Loads inside a leaf are listed in that leaf.

| node | route | length (um) | load (fF) |
|---|---|---|---|
| VOUT | MPA, 32 array units, sense taps | 400 | 100 |
| VIN | MPA, 32 array units, every block | 400 | 100 |
| NB, PB | bias to every block and 32 drivers | 800 | 160 each |
| EN | pin to every block | 600 | 120 |
| VREF | pin to the error amplifier and the window comparators | 200 | 40 |
| CLK | pin to the comparators and the controller | 300 | 60 |
| VSET | error amplifier to M2 and M2r | 150 | 30 |
| X | MPA's gate to MPr in the replica | 100 | 20 |
| XR | replica to CF | 50 | 10 |
| PBS | array enable gate to 16 starved pull-ups | 200 | 40 (in each array) |
| F0..F15, C0..C15 | controller to the array drivers | 100 | 20 each (spice/emeld_ctrl_cosim.spice) |
| XRL | replica to CFL | 50 | 10 |
| CF, CFL, CH, CL, READY, DONE | comparators, bias and amplifier to the controller | 50 | 10 each (spice/emeld_ctrl_cosim.spice) |

  N = CN); the stage biases CN itself. Of the coarse code only C0 is read: from the first coarse
  unit up the X damping network is switched off and X becomes the loop's dominant pole. The ports
  are unchanged.

## Wire loads of the FVF core and replica
Each node that leaves a device cluster carries a CPARASITIC capacitor to VSS at 0.2 fF/um of
estimated route. VOUT, VIN and the nets between blocks (VSET, XR, NB, PB) belong to the top level.

| cell | node | route (um) | load (fF) |
|---|---|---|---|
| emeld_fvf | X (along MPA's 80 fingers) | 200 | 40 |
| emeld_fvf | F (fold, to the output sink MFS) | 40 | 8 |
| emeld_fvf | VC (fold) | 20 | 4 |
| emeld_fvf | Y (damping capacitor) | 40 | 8 |
| emeld_fvf | DMP (damping switch gates) | 20 | 4 |
| emeld_fvf | CN, A, AG, PG (fast path) | 15 to 20 | 3 to 4 |
| emeld_fvf | UD (fold pull-up mirror) | 20 | 4 |
| emeld_replica | VOUTR, VOUTRH (MPr to the 32 IREP units, each branch) | 60 | 12 each |
| emeld_replica | ND (mirror gate line) | 60 | 12 |
| emeld_replica | FR, FRH, VCR, UG | 10 each | 2 each |

## Wire loads in emeld_ea
The amplifier is planned at about 200 x 130 um: the 9 pF compensation capacitor and the 2.2 pF
soft-start capacitor on one side, the three-device input pair (common-centroid) with its followers
and mirror in the middle, and the clamps and start-done logic on the other side. Each node that
leaves a device group carries a cparasitic to VSS in spice/emeld_ea.spice at 0.2 fF/um. READY and
DONE are routes between blocks, but they are new nets, so their loads sit in the leaf.

| node | route | length (um) | load (fF) |
|---|---|---|---|
| OUT (VSET) | pair output, mirror, compensation capacitor, clamps | 150 | 30 |
| PB | nine PB devices and the boost pass gate | 150 | 30 |
| INN | VOUT sense to the follower and both clamp copies of M2 | 80 | 16 |
| SP, SN | followers to the pair and the start-done comparator | 80 | 16 each |
| SS | soft-start capacitor to the pair and the comparator | 80 | 16 |
| ENB | local enable to the pull-downs | 100 | 20 |
| PRE, GOB, Q, QB, PBW | wake logic to its switches | 60 | 12 each |
| D1 | pair drains to the mirror | 50 | 10 |
| READY, DONE | bias to the amplifier, amplifier to the controller | 50 | 10 each |
| INP, CS, KG, VCN, EN, FL, TS | short runs inside the core | 40 | 8 each |
| NB | three NB devices | 30 | 6 |
