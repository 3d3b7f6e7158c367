* emeld_ea: the shared error amplifier. OUT is VSET, the gate of the FVF's M2 and the replica's M2r.
* Ports: VIN INP INN OUT EN VSS NB PB (doc/interfaces.md). OUT rises when INP (VREF) rises above
* INN (VOUT).
*
* Topology: matched NMOS source followers shift both inputs down by about 0.56 V (SP, SN at
* about 0.34 V), into a five-transistor OTA with a PMOS pair (bodies at their common source),
* an NMOS mirror and a PMOS tail. Why a PMOS pair: OUT works at 0.3 to 0.5 V (VOUT minus the
* VSG of M2) and must swing 0.15 to 0.7 V; an NMOS pair cannot pull its output below its own
* source plus ~0.1 V, which is 0.4 V or more at typical behind any shift that leaves its tail
* room at 1.0 V (doc/design_notes.md). With the PMOS pair the output runs from the NMOS mirror's
* saturation (~0.1 V) to the pair's common source minus ~0.1 V (~0.65 V), and the mirror diode
* sits near OUT's working point, so the systematic offset is small.
* Currents (typical): followers 2 x 1 uA, their sink reference 1 uA, pair 2 x 1 uA: 5 uA.
* Offset, 1 sigma estimate (AVT n 3.9 mV um, p 2.2 mV um): followers and sinks 2 x 0.62 mV,
* pair 2 x 0.35 mV, mirror 2 x 0.87 mV x gm_n/gm_p (0.6): about 1.1 mV.
* Compensation: CC (3 pF) from OUT to VSS is the dominant pole with the M2 gates (~2 pF): gm of
* the pair (~22 uS) over 5 pF puts the EA's own unity gain near 0.7 MHz, well under the FVF's.
* EN low: OUT pulled to VIN by MEN; NB at VSS and PB at VIN stop every branch: no current.
* Wake: for ~0.4 us after the bias is up (a delay made from a PB device into CD), PRE closes
* MPRE and holds OUT on a PMOS diode (MPD) to VSS: OUT falls from VIN to ~0.45 V, near its
* working point, within ~0.1 us, so M2 conducts and the FVF ramps VOUT at once; PRE also
* pulls the followers' outputs down to their working point. Then the loop takes over.
.subckt emeld_ea VIN INP INN OUT EN VSS NB PB

* ---- level shift: NMOS source followers, long and narrow: VGS ~0.56 V at 1 uA with body
* effect, flat over corners (0.55 to 0.57 V); 80 um2 each for 0.44 mV of VT mismatch
XMSFP VIN INP SP VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSFN VIN INN SN VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* follower sinks: the same long device as the followers, strongly inverted (gm/ID ~10), so
* their current mismatch (0.44 mV x gm/ID) moves the followers' VGS by under 0.5 mV
XMKP SP KG VSS VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKN SN KG VSS VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* sink reference: one PB unit (1 uA) into a diode of the same device
XMKR KG PB VIN VIN sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKD KG KG VSS VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- OTA: PMOS pair, 1 uA each at gm/ID ~23 (0.1 uA/um, L = 4 um: gm/gds ~ 300); body at CS
XMP1 D1 SP CS CS sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=53.4u pd=41.52u
XMP2 OUT SN CS CS sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=53.4u pd=41.52u
* tail: two PB units, 2 uA
XMT CS PB VIN VIN sg13_lv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NMOS mirror with a low-voltage cascode. The bottom devices MN1/MN2 (20/4 um, 1 uA, weak
* inversion: VGS ~0.28 V, saturated from ~0.1 V) have their gates on D1; the cascodes MC1/MC2
* (8/2 um, weak inversion) take VCN from the diode MCB (1/10 um at one PB unit, ~0.42 V), so the
* bottom devices sit at VDS ~0.14 V on both sides. The cascode lifts the NMOS side's output
* resistance (VA of an lv NMOS is only 1 to 4 V at any L) to ~50 Mohm, above the PMOS pair's;
* OUT keeps its gain down to VDS(MN) + VDSsat(MC) ~0.22 V.
XMC1 D1 VCN E1 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC2 OUT VCN E2 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN1 E1 D1 VSS VSS sg13_lv_nmos w=6u l=10u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN2 E2 D1 VSS VSS sg13_lv_nmos w=6u l=10u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMCR VCN PB VIN VIN sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCB VCN VCN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- compensation: 3 pF MIM, OUT to VSS (1.5 fF/um2)
XCC OUT VSS cap_cmim w=31u l=31u

* ---- enable: local inverter; OUT to VIN while EN is low
XMI1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P ENB EN VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN OUT EN VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- wake precharge
* delay: CD (0.2 pF) charged by a quarter PB unit (1/2 um, ~0.25 uA) reaches the inverter
* threshold ~0.4 us after the bias is up; held at VSS while EN is low
XMDC D PB VIN VIN sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDR D ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCD D VSS cap_cmim w=11.5u l=11.5u
* two inverters square the slow ramp on D (the first one is long to limit its crowbar current)
XMI2N DB D VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2P DB D VIN VIN sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI3N D2 DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI3P D2 DB VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PRE = NOR(ENB, D2): high from EN rising until D is charged
XMN4A PRE ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4B PRE D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4A P4 ENB VIN VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4B PRE D2 P4 VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* precharge of OUT: a PMOS diode MPD (source and body at OUT) to VSS through the switch MPRE:
* OUT falls from VIN to where the diode carries what the OTA sources (<= 2 uA): VSG ~0.45 V
* at typical, near VSET's working point, in ~50 ns (MPD carries ~100 uA at VSG = VIN)
XMPD OUT PDG PDG OUT sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPRE PDG PRE VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the followers' outputs float up to ~VIN while EN is low (no sink current): during PRE these
* pull-downs (~15 uA each, limited by L = 2 um) bring SP and SN to their working point in
* ~0.1 us, instead of the ~0.7 us that 1 uA takes on the pair's gate capacitance
XMSPP SP PRE VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSPN SN PRE VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends emeld_ea
