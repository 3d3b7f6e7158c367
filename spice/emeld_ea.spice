* emeld_ea: the shared error amplifier. OUT is VSET, the gate of the FVF's M2 and the replica's M2r.
* Ports: VIN INP INN OUT EN VSS NB PB (doc/interfaces.md). OUT rises when INP (VREF) rises above
* INN (VOUT).
*
* Topology: matched NMOS source followers shift both inputs down by about 0.4 V (SP, SN at
* about 0.5 V), into a five-transistor OTA with a PMOS pair (bodies at their common source),
* an NMOS mirror (low-voltage cascode) and a PMOS tail. Why a PMOS pair, where the plan named an
* NMOS pair: OUT works at 0.25 to 0.5 V (VOUT minus the VSG of M2) and must swing 0.15 to 0.7 V;
* an NMOS pair's output cannot go below its common source plus ~0.1 V, which is 0.4 V or more
* at typical behind any shift that leaves its tail room at 1.0 V (doc/design_notes.md). With the
* PMOS pair OUT runs from the cascoded mirror's ~0.2 V to the pair's common source minus ~0.15 V,
* and the mirror's diode sits near OUT's working point, so the systematic offset is small.
* Gain: an lv NMOS has VA of only 1 to 4 V at any L, so the NMOS side is cascoded; the PMOS
* pair's own output resistance (L = 4 um) then sets ~52 dB.
* Currents (typical): followers 2 x 1 uA, sink reference 1 uA, pair 2 x 1 uA, cascode bias
* 1 uA: 6 uA.
* Offset, 1 sigma estimate (AVT n 3.9 mV um, p 2.2 mV um): followers and sinks 4 x 0.44 mV,
* pair 2 x 0.17 mV, mirror 2 x 0.5 mV x gm_n/gm_p (~0.8): about 1.1 mV.
* Compensation: CC (1.5 pF) from OUT to VSS makes the dominant pole with the M2 gates (~2 pF):
* gm of the pair (~23 uS) over 3.5 pF puts the EA's own unity gain near 0.8 MHz, well under the
* FVF's tens of MHz.
* EN low: OUT pulled to VIN by MEN; NB at VSS and PB at VIN stop every branch: no current.
* Wake: for ~0.4 us after the bias is up (a delay made from a PB device into CD), PRE closes
* MPRE and holds OUT on a PMOS diode (MPD) to VSS: OUT falls from VIN to ~0.4 V, near its
* working point, within ~0.1 us, so M2 conducts and the FVF ramps VOUT at once; PRE also
* pulls the followers' outputs down to their working point. Then the loop takes over.
.subckt emeld_ea VIN INP INN OUT EN VSS NB PB

* ---- level shift: NMOS source followers, 4/20 um: VGS ~0.4 V at 1 uA with body effect,
* nearly flat over corners (0.40 to 0.41 V); 80 um2 each for 0.44 mV of VT mismatch
XMSFP VIN INP SP VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSFN VIN INN SN VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* follower sinks: the same device as the followers, at the same current density, so their
* current mismatch moves the followers' VGS by about their own VT mismatch (0.44 mV)
XMKP SP KG VSS VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKN SN KG VSS VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* sink reference: one PB unit (1 uA) into a diode of the same device
XMKR KG PB VIN VIN sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKD KG KG VSS VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- OTA: PMOS pair, 1 uA each in 40/4 um (W/L = 10: weak inversion, gm/ID ~23, gm ~23 uS;
* gm/gds ~460); body at CS, which removes the body effect (VSG ~0.35 V, tail headroom at 1.0 V);
* four fingers each for the common-centroid layout
XMP1 D1 SP CS CS sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP2 OUT SN CS CS sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* tail: two PB units, 2 uA
XMT CS PB VIN VIN sg13_lv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NMOS mirror with a low-voltage cascode. The bottom devices MN1/MN2 (6/10 um, 1 uA, moderate
* inversion: VGS ~0.26 V) have their gates on D1; the cascodes MC1/MC2 (8/2 um, weak inversion)
* take VCN from the diode MCB (1/4 um at one PB unit, ~0.36 V), so the bottom devices sit at
* VDS ~0.15 V on both sides. The cascode lifts the NMOS side's output resistance (VA of an lv
* NMOS is only 1 to 4 V at any L) to ~60 Mohm, above the PMOS pair's (~20 Mohm); OUT keeps
* 40 dB of gain down to ~0.2 V. (A diode side whose VGS is under VCN - VGS(MC) + 0.08 V puts
* MC1 in triode and offsets the mirror: MN's W/L is chosen for that margin.)
XMC1 D1 VCN E1 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC2 OUT VCN E2 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN1 E1 D1 VSS VSS sg13_lv_nmos w=6u l=10u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN2 E2 D1 VSS VSS sg13_lv_nmos w=6u l=10u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMCR VCN PB VIN VIN sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCB VCN VCN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- compensation: 9 pF MIM (77 x 77 um, 1.5 fF/um2), OUT to VSS: the EA loop (ea_loop) must cross over
*      well below the FVF loop and the EA's own second pole; 1.5 pF gave 10 deg at 1 mA, 6 pF 43 deg at 0 mA (typical)
XCC OUT VSS cap_cmim w=77u l=77u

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
* ---- VSET lower clamp (review R7: VSET is held within its working range). While the arrays
* overdrive VOUT the amplifier pulls OUT (VSET) down; without a clamp it winds to 0 V and, when the
* excess is gone, M2 holds VOUT near VSET + VSG2 = 0.5 V until OUT slews back (2 uA into 9 pF,
* 2 us): a 100+ mV dip and a CL/CH relaxation cycle at zero load (load_step, typical). MK copies
* M2 (same L, 1/4 of its width, source at INN = VOUT, gate at OUT): in regulation it carries
* 1 uA against the 2 uA of MKS, so K sits low and the clamp is off. When OUT falls about 25 mV
* below VOUT - VSG2, MK's current passes 2 uA, K rises, KB falls and MKSW passes the 4 uA of MKC
* into OUT, twice what the pair can sink: OUT stops there and recovers by tens of mV, not 0.4 V.
XMK K OUT INN INN sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* two NB units: the clamp's threshold current (2x MK's share in regulation)
XMKS K NB VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* EN low: K to VSS so the inverter below never sits mid-rail
XMKE K ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* inverter K -> KB, long L to limit its through-current while K passes mid-rail
XMKIP KB K VIN VIN sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKIN KB K VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* four PB units: 4 uA into OUT through the switch MKSW when KB is low
XMKC KS PB VIN VIN sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMKSW OUT KB KS VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends emeld_ea
