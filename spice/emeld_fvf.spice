* emeld_fvf: the flipped-voltage-follower core of EMELD (loop 1, the fast analog P path).
* Ports (doc/interfaces.md): VIN VOUT X VSET CN EN VSS NB PB C0..C15.
*
* MPA (gate X) feeds VOUT. M2 (common gate, source VOUT, gate VSET) senses VOUT; its drain current
* I2 is folded by the NMOS cascode M3 into X, which has a PMOS current-source load MPL from VIN:
* at X, MPL (Ip = 4 uA) against M3 (Ib - I2, Ib = 8 uA at F), so I2 = Ib - Ip = 4 uA at rest and
* VOUT up -> I2 up -> M3 current down -> X up -> MPA current down. The fold lets X rise to within
* about 0.1 V of VIN, so at fast_hot and zero load MPA carries only I2 (a plain FVF holds X below
* VOUT and MPA would leak 0.1 mA or more into a lane that draws nothing).
* X network: X has no resistive DC load (DC loop gain stays high); at loop frequencies it sees RZ
* (60 kohm, rppd) in parallel with MZ (NMOS, gate at EN, VGS = VIN - X = VSG of MPA) to CZ (6 pF to
* VIN). MZ's conductance rises with MPA's overdrive, so R_X falls from 60 kohm at zero load to a
* few kohm at 10 mA and X stays a non-dominant pole under the 200 pF output pole at every load
* (benches/fvf_loop.sp). CZ carries no DC current.
* Fast path (R1): C1 (emeld_c1, VOUT to CN) drives a self-biased class-AB inverter (stage A:
* MAN on CN, MAL on CP, CP AC-coupled from CN by CCP; DC feedback through the pseudo-resistor
* MRF), gain about 20 at 9 uA. A drives, through CAG, the gate AG of MNX, a class-B pull-down of X:
* AG's DC is a mirror (MXP, MXD) that holds MNX at 0.13 uA idle at every corner, so at rest the
* fast path adds no loop gain (an idle gm there made a 30 MHz crossing, PM 14 deg at fast_hot),
* and a droop lifts A and AG and pulls X down. On an overshoot A falls; the comparator B2 (MB2N,
* a 1/14 copy of MAN, against 0.12 uA from MB2L) flips and, through two inverters, turns on MNS
* (an NMOS sink at VOUT) and MPXU (a PMOS pull-up of X that turns MPA off at once).
* EN low: X and VSET to VIN (MPXEN, MPSEN), every internal NMOS gate to VSS, B3 high, no current.
* The coarse code C0..C15 is not used here (see benches/fvf_loop.sp and the design notes: a
* code-driven M2 bias lags a load step, and an IA-driven one from X is a positive feedback on X);
* the ports are kept as in doc/interfaces.md.
.subckt emeld_fvf VIN VOUT X VSET CN EN VSS NB PB C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
* local enable inverter (logic sizes)
XMIEP ENB EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* MPA: 400 um at L = 0.13 um carries 10 mA at VSD = 125 mV at slow_cold with X near 0.1 V
* (2.6 mA per 100 um at X = 0.1 V); 80 fingers of 5 um (MPr in emeld_replica is one finger);
* off current 1.3 uA at fast_hot (benches/leak_mpa.sp); MPA plus arrays stay under 800 um
XMPA VOUT X VIN VIN sg13_lv_pmos w=400u l=0.13u ng=80 as=77.5p ad=76p ps=441u pd=430.4u
* minimum MPA current: a 16-unit NB sink at VOUT (about 20 uA at typical; 0.7x slow_cold, 1.5x
* fast_hot). At zero load MPA otherwise carries only the fold's few uA and the FVF loop crosses over
* at 0.56 MHz, under the error-amplifier loop (ea_loop: 9 deg at 0 mA, typical); the bleed keeps
* gm_A up so loop 2 sees a fast follower at every load. Costs ~20 uA of the 80 uA quiescent budget.
XMBLD VOUT NB VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=3.4p ad=2.72p ps=21.36u pd=17.36u
* M2: 4 uA at 1 uA/um, L = 0.5 um (gm/ID about 16, gm/gds about 50); body at VOUT (no body effect)
XM2 F VSET VOUT VOUT sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Ib = 8 uA: eight NB units (w=1u l=1u, 1 uA each); weak inversion, saturated from F = 0.1 V
XMNB F NB VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* Ip = 4 uA: four PB units (w=2u l=1u, 1 uA each); I2 = Ib - Ip = 4 uA, a 50 % margin over DIBL
XMPL X PB VIN VIN sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* M3: cascode, 4 uA at 1 uA/um, L = 0.5 um
XM3 X VC F VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cascode bias: VC = VGS of MCD at M3's current density + 1 uA x 120 kohm, so F = 0.12 to 0.17 V
* and X can fall to about 0.1 V before M3 leaves saturation (MPA's 10 mA at slow_cold needs it)
XMPC VC PB VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCD VC VC NC VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRC NC VSS VSS rppd w=0.5u l=230u
XMVCEN VC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* X network: RZ 60 kohm (zero-load R_X: PM 52 to 84 deg at 0 mA), MZ 2u/0.5u (a few kohm at
* 10 mA), CZ 6 pF = 4000 um2 of MIM (the corner 1/(R_X CZ) sits under the loop's crossover)
XRZ X Y VSS rppd w=0.5u l=115u
XMZ X EN Y VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCZ Y VIN cap_cmim w=63u l=63u
* enable pull-ups: X and VSET to VIN while EN is low
XMPXEN X EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSEN VSET EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* stage A: MAL sets the current (about 9 uA at typical: 6u/0.25u at PB's VSG); MAN 7u/0.5u runs
* at 1.3 uA/um, weak inversion, so A rests at 0.2 to 0.35 V; short devices keep A's node small
XMAN A CN VSS VSS sg13_lv_nmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMAL A CP VIN VIN sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* CP: PB through a pseudo-resistor (several Mohm), CN coupled in by 54 fF (about 70 %)
XMRP CP VSS PB VIN sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCCP CN CP cap_cmim w=6u l=6u
* MRF: DC feedback A -> CN (pseudo-resistor, several hundred kohm): CN = A at DC
XMRF A EN CN VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMCNEN CN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAEN A ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* AG: A coupled in by 300 fF (about 90 % against MNX's gate); DC from the diode MXD (0.3u) fed
* 0.01 uA by MXP (a PB unit at 1/107): MNX (4u) then idles at 0.13 uA at every corner
XCAG A AG cap_cmim w=14u l=14u
XMXP AGB PB VIN VIN sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXD AGB AGB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMXR AG EN AGB VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAGEN AG ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* MNX: 4u/0.13u, about 0.3 mA at VGS 0.75 V: X (1.5 pF) falls 0.5 V in 2 to 3 ns
XMNX X AG VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* overshoot comparator: MB2N (0.5u/0.5u, a 1/14 copy of MAN, 0.6 uA at rest) against MB2L
* (0.12 uA): B2 rests low and rises when A falls about 60 mV (5 mV of overshoot at VOUT)
XMB2N B2 A VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2L B2 PB VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2EN B2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* two inverters: B3 (rests high) drives MPXU, GS (rests low) drives MNS
XMD1P B3 B2 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1N B3 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2P GS B3 VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD2N GS B3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MNS: output sink, 10u/0.13u, a few mA at VGS = VIN; MPXU: X pull-up, 0.3u, about 0.1 mA
XMNS VOUT GS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMPXU X B3 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends emeld_fvf
