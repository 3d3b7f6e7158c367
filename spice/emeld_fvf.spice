* emeld_fvf: flipped-voltage-follower core with its class-AB fast path
.subckt emeld_fvf_m2_unit VOUT VSETU F NB C VSS
* M2 at 1.6 um on two NB units (about 2.2 uA), gm/ID about 14 as M2. The narrow device is
* stronger a micron than M2, so VSET sits about 10 mV higher with units on, clear of the
* VREF-referred lower clamp; with VSET on the clamp (0.6 um a NB unit) the operating points
* fell into the transient search.
XM2U F G VOUT VOUT sg13_lv_pmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* off: gate held at VOUT, drain left on F, so no node floats
XMGN G C VSETU VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP G C VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the unit's own share of Ib, so M3 and X keep their rest currents
XMBU B NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBS F C B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends emeld_fvf_m2_unit

.subckt emeld_fvf VIN VOUT X VSET CN EN VSS NB PB C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15

* LOCAL ENABLE
XMIEP ENB EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* POWER DEVICE
* 10 mA at VSD 125 mV, slow_cold, X near 0.1 V; 80 fingers, MPr is one of them
XMPA VOUT X VIN VIN sg13_lv_pmos w=400u l=0.13u ng=80 as=77.5p ad=76p ps=441u pd=430.4u
* minimum MPA current, about 20 uA: keeps loop 1 fast at zero load
XMBLD VOUT NB VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=3.4p ad=2.72p ps=21.36u pd=17.36u

* FOLDED FVF LOOP
* M2 at 4 uA, gm/ID about 16
XM2 F VSET VOUT VOUT sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Ib 8 uA, Ip 4 uA: I2 = 4 uA at rest
XMNB F NB VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMPL X PB VIN VIN sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM3 X VC F VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* M2 UNITS, ONE A COARSE BIT
* M2's gm rises with the code: at the 10 mA code loop 1 needs two to three times M2's gain at
* 1 MHz for 16 dB of supply rejection. The units' gates take VSET through 120 kohm and follow VOUT
* through 0.25 pF, so above about 5 MHz their gain falls away and the 10 mA crossover stays
* near where M2 alone puts it. At code (0,0) every unit is off.
XRU VSET VSETU VSS rppd w=0.5u l=230u
XCU VSETU VOUT cap_cmim w=13u l=13u
XM2U0 VOUT VSETU F NB C0 VSS emeld_fvf_m2_unit
XM2U1 VOUT VSETU F NB C1 VSS emeld_fvf_m2_unit
XM2U2 VOUT VSETU F NB C2 VSS emeld_fvf_m2_unit
XM2U3 VOUT VSETU F NB C3 VSS emeld_fvf_m2_unit
XM2U4 VOUT VSETU F NB C4 VSS emeld_fvf_m2_unit
XM2U5 VOUT VSETU F NB C5 VSS emeld_fvf_m2_unit
XM2U6 VOUT VSETU F NB C6 VSS emeld_fvf_m2_unit
XM2U7 VOUT VSETU F NB C7 VSS emeld_fvf_m2_unit
XM2U8 VOUT VSETU F NB C8 VSS emeld_fvf_m2_unit
XM2U9 VOUT VSETU F NB C9 VSS emeld_fvf_m2_unit
XM2U10 VOUT VSETU F NB C10 VSS emeld_fvf_m2_unit
XM2U11 VOUT VSETU F NB C11 VSS emeld_fvf_m2_unit
XM2U12 VOUT VSETU F NB C12 VSS emeld_fvf_m2_unit
XM2U13 VOUT VSETU F NB C13 VSS emeld_fvf_m2_unit
XM2U14 VOUT VSETU F NB C14 VSS emeld_fvf_m2_unit
XM2U15 VOUT VSETU F NB C15 VSS emeld_fvf_m2_unit

* cascode bias: F at 0.12 to 0.17 V, so X can fall to about 0.1 V
XMPC VC PB VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCD VC VC NC VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRC NC VSS VSS rppd w=0.5u l=230u
XMVCEN VC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CLASS-AB SINK FROM THE FOLD
* Once I2 passes Ib, M3 is off and the excess lifts F onto MFD; MFS sinks K x (I2 - Ib), K = 240.
* At rest F sits at 0.12 to 0.17 V, deep under MFD's threshold, so MFS only idles.
XMFD F F VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 120u: 8 mA near 0.55 V of gate
XMFS VOUT F VSS VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=23.3p ad=22.8p ps=132u pd=129u
XMFEN F ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* X PULL-UP FROM THE FOLD
* a 1:1 copy of MFD into the PMOS mirror MUD, MUX (1:4): X rises at once on an overshoot
XMFU UD F VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUD UD UD VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUX X UD VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMUEN UD EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* MPA MINIMUM CURRENT
* MPM, one finger of MPA, against 0.15 uA: below about 12 uA of MPA current (half the zero-load
* level) M falls and MMP pulls X down. X then never parks at VIN after an overshoot or at wake,
* so MPA takes a droop back without first slewing X across 0.3 V.
XMPM M X VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMMS M NB VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* with a coarse unit on the minimum rises to about 0.2 mA: MPA then keeps the gm to take a coarse
* step down, and the fold sink absorbs the extra while the arrays exceed the load
XMMC M NB MC VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMMCS MC C0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMP VSS M X X sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMEN M EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ENABLE PULL-UPS
XMPXEN X EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSEN VSET EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* X DAMPING, FOLLOWS THE LOAD
* On at light load (VOUT dominant), off from the first coarse unit up (X dominant, PSR). With the
* damping on, X slews on the fold's few uA into CZ, too slowly to follow a coarse unit's edge.
* RZ sets R_X at zero load; MZ has VGS = VSG of MPA, so R_X falls as MPA's current rises.
* DMP = NOR(C0, ENB)
XMDP1 DP1 C0 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDP2 DMP ENB DP1 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDN1 DMP C0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN2 DMP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRZ XZ Y VSS rppd w=0.5u l=115u
XMZS X DMP XZ VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMZ X DMP Y VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 6 pF to VIN: corner 1/(R_X CZ) under the crossover
XCZ Y VIN cap_cmim w=63u l=63u
* 1 pF X to VIN: with MPA's 0.5 pF it sets the 10 mA crossover near 10 MHz, and X follows VIN.
* 7.8 kohm in series puts a zero near 20 MHz: about 14 deg more margin at the 10 mA code, and at
* 1 MHz X still follows VIN.
XRX X XC VSS rppd w=0.5u l=15u
XCX XC VIN cap_cmim w=26u l=26u

* FAST PATH, STAGE A
* self-biased class-AB inverter at about 16 uA: CN down (droop) drives A up
* at 9 uA A rose about 0.1 V/ns and X was 0.3 V down only 5.5 ns after the edge
XMAN A CN VSS VSS sg13_lv_nmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
XMAL A CP VIN VIN sg13_lv_pmos w=12u l=0.25u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* CP: PB through a pseudo-resistor, CN coupled in
XMRP CP VSS PB VIN sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCCP CN CP cap_cmim w=8u l=8u
* DC feedback A to CN, two pseudo-resistors (a few Mohm): CN = A at DC
XMRF A EN RF VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRF2 RF EN CN VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMCNEN CN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAEN A ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* FAST PATH, X PULL-DOWN
* AG: A coupled in, DC from the diode MXD on 0.04 uA, so MNX idles near 0.1 uA
* 60 fF against about 20 fF at AG. With 300 fF loop 2 rang at 0.8 MHz for 3 us after the wake
* ramp at zero load.
XCAG A AG cap_cmim w=6.3u l=6.3u
XMXP AGB PB VIN VIN sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMXD AGB AGB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* two pseudo-resistors, about 1 Mohm: AG forgets the offset stored while A saturates on the
* soft-start ramp. At 2 Mohm (with 300 fF) it held MNX on for 0.6 us and VOUT overshot.
XMXR AG EN AGR VSS sg13_lv_nmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMXR2 AGR EN AGB VSS sg13_lv_nmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAGEN AG ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 4u: about 0.7 mA with AG at 0.8 V, X falls 0.4 V in 2 ns
XMNX X AG VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* FAST PATH, PG: A coupled onto the PMOS gates, DC from a diode
XCAP A PG cap_cmim w=5u l=5u
XMGS PGB NB VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGD PGB PGB VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMGR PG VSS PGR VIN sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGR2 PGR VSS PGB VIN sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGEN PG EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* FAST PATH, X PULL-UP
* a copy of MGD: idles at the diode's current, turns MPA off on an overshoot
XMPXU X PG VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOADS, 0.2 fF/um (doc/interfaces.md)
CPARASITIC_X X VSS 40f
CPARASITIC_F F VSS 8f
CPARASITIC_VC VC VSS 4f
CPARASITIC_Y Y VSS 8f
CPARASITIC_DMP DMP VSS 4f
CPARASITIC_CN CN VSS 4f
CPARASITIC_A A VSS 3f
CPARASITIC_AG AG VSS 4f
CPARASITIC_PG PG VSS 4f
CPARASITIC_UD UD VSS 4f
CPARASITIC_M M VSS 4f
CPARASITIC_VSETU VSETU VSS 20f
CPARASITIC_XC XC VSS 2f
.ends emeld_fvf
