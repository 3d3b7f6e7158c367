* emeld_replica: replica FVF, XR and XRL high when IA exceeds the hold band's upper and lower edge
.subckt emeld_replica VIN X VSET XR XRL EN VSS NB PB C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
* local enable inverter
XMIEP ENB EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* MPr: one finger of MPA (same w per finger, same l), gate X: copies IA / 80 into VOUTR
XMPR VOUTR X VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* M2r: M2 (4 um / 0.5 um at 4 uA) at 1/8, so at its 0.5 uA threshold it has M2's current
* density and VOUTR sits at VOUT: MPr then sees MPA's VSD
XM2R FR VSET VOUTR VOUTR sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* folded stage as in emeld_fvf: sink 1 uA at FR, source 0.5 uA at XRL, cascode M3r:
* XRL rises when M2r carries more than 1 - 0.5 = 0.5 uA (a 0.2 uA margin was lost to the sink's
* DIBL at slow_cold and XR stuck at 0.5 V)
XMNBR FR NB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPLR XRL PB VIN VIN sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3R XRL VCR FR VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode bias as in emeld_fvf: VCR = VGS(1 uA, M3r's density) + 1 uA x 120 kohm (FR ~ 0.12 V)
XMPCR VCR PB VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCDR VCR VCR NCR VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRCR NCR VSS VSS rppd w=0.5u l=230u
XMVCEN VCR ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMXREN XRL ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* IREP0, 15 NB units: IA_DC(0) at least 1.3 mA at every corner (benches/replica_dc.sp)
XMR0 VOUTR NB VSS VSS sg13_lv_nmos w=15u l=1u ng=2 as=2.55p ad=1.43p ps=17.68u pd=8.88u
* The unit replica runs only while some bit is on (C0 or F0 high in a thermometer code) or IA has
* passed the lower edge (XRL high): at zero and 1 mA load it is off and its 5 to 8 uA are saved.
* At code (0,0) it sets the upper edge as soon as IA reaches the lower one.
* K = NOR(C0, F0, XRL); UG = OR(K, ENB): UG low (stack on) when EN and (C0 or F0 or XRL).
XMK1 K1 C0 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK2 K2 F0 K1 VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK5 K XRL K2 VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK3 K C0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4 K F0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK6 K XRL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMG1 G1 K VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG2 UGB ENB G1 VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG3 UGB K VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMG4 UGB ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMG5 UG UGB VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG6 UG UGB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* switch-unit replica: four devices in series, gates on (UG low) while a bit is on
XMU1 U1 UG VIN VIN sg13_lv_pmos w=0.15u l=0.18u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU2 U2 UG U1 VIN sg13_lv_pmos w=0.15u l=0.18u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU3 U3 UG U2 VIN sg13_lv_pmos w=0.15u l=0.18u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU4 ND UG U3 VIN sg13_lv_pmos w=0.15u l=0.18u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IU into the mirror diode; w = 14 um sets alpha = 0.22 to 0.25 over corners (separate instances
* below: the mirror is common-centroid later)
XMND ND ND VSS VSS sg13_lv_nmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
* coarse IREP units: 0.05 IF each (7.8 um against MND's 14 um), each behind its C bit
XMRC0 NC0 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC0 VOUTR C0 NC0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC1 NC1 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC1 VOUTR C1 NC1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC2 NC2 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC2 VOUTR C2 NC2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC3 NC3 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC3 VOUTR C3 NC3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC4 NC4 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC4 VOUTR C4 NC4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC5 NC5 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC5 VOUTR C5 NC5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC6 NC6 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC6 VOUTR C6 NC6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC7 NC7 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC7 VOUTR C7 NC7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC8 NC8 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC8 VOUTR C8 NC8 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC9 NC9 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC9 VOUTR C9 NC9 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC10 NC10 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC10 VOUTR C10 NC10 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC11 NC11 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC11 VOUTR C11 NC11 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC12 NC12 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC12 VOUTR C12 NC12 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC13 NC13 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC13 VOUTR C13 NC13 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC14 NC14 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC14 VOUTR C14 NC14 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC15 NC15 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC15 VOUTR C15 NC15 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* fine IREP units: 1/16 of a coarse unit each (0.49 um), each behind its F bit
XMRF0 NF0 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF0 VOUTR F0 NF0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF1 NF1 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF1 VOUTR F1 NF1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF2 NF2 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF2 VOUTR F2 NF2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF3 NF3 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF3 VOUTR F3 NF3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF4 NF4 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF4 VOUTR F4 NF4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF5 NF5 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF5 VOUTR F5 NF5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF6 NF6 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF6 VOUTR F6 NF6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF7 NF7 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF7 VOUTR F7 NF7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF8 NF8 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF8 VOUTR F8 NF8 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF9 NF9 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF9 VOUTR F9 NF9 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF10 NF10 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF10 VOUTR F10 NF10 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF11 NF11 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF11 VOUTR F11 NF11 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF12 NF12 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF12 VOUTR F12 NF12 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF13 NF13 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF13 VOUTR F13 NF13 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF14 NF14 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF14 VOUTR F14 NF14 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF15 NF15 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF15 VOUTR F15 NF15 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* UPPER EDGE
* a second branch, equal to the first, whose IREP carries 8.5 fine units more (4.2 um):
* 2 / alpha units lift its edge by 2 IF of IA, so the band is IA_DC +- IF at every corner
XMPRH VOUTRH X VIN VIN sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2RH FRH VSET VOUTRH VOUTRH sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNBRH FRH NB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPLRH XR PB VIN VIN sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3RH XR VCR FRH VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXRENH XR ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR0H VOUTRH NB VSS VSS sg13_lv_nmos w=15u l=1u ng=2 as=2.55p ad=1.43p ps=17.68u pd=8.88u
XMRC0H NHC0 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC0H VOUTRH C0 NHC0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC1H NHC1 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC1H VOUTRH C1 NHC1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC2H NHC2 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC2H VOUTRH C2 NHC2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC3H NHC3 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC3H VOUTRH C3 NHC3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC4H NHC4 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC4H VOUTRH C4 NHC4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC5H NHC5 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC5H VOUTRH C5 NHC5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC6H NHC6 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC6H VOUTRH C6 NHC6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC7H NHC7 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC7H VOUTRH C7 NHC7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC8H NHC8 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC8H VOUTRH C8 NHC8 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC9H NHC9 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC9H VOUTRH C9 NHC9 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC10H NHC10 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC10H VOUTRH C10 NHC10 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC11H NHC11 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC11H VOUTRH C11 NHC11 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC12H NHC12 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC12H VOUTRH C12 NHC12 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC13H NHC13 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC13H VOUTRH C13 NHC13 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC14H NHC14 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC14H VOUTRH C14 NHC14 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRC15H NHC15 ND VSS VSS sg13_lv_nmos w=7.8u l=1u ng=1 as=2.652p ad=2.652p ps=16.28u pd=16.28u
XMSC15H VOUTRH C15 NHC15 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF0H NHF0 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF0H VOUTRH F0 NHF0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF1H NHF1 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF1H VOUTRH F1 NHF1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF2H NHF2 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF2H VOUTRH F2 NHF2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF3H NHF3 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF3H VOUTRH F3 NHF3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF4H NHF4 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF4H VOUTRH F4 NHF4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF5H NHF5 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF5H VOUTRH F5 NHF5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF6H NHF6 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF6H VOUTRH F6 NHF6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF7H NHF7 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF7H VOUTRH F7 NHF7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF8H NHF8 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF8H VOUTRH F8 NHF8 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF9H NHF9 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF9H VOUTRH F9 NHF9 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF10H NHF10 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF10H VOUTRH F10 NHF10 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF11H NHF11 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF11H VOUTRH F11 NHF11 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF12H NHF12 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF12H VOUTRH F12 NHF12 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF13H NHF13 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF13H VOUTRH F13 NHF13 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF14H NHF14 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF14H VOUTRH F14 NHF14 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRF15H NHF15 ND VSS VSS sg13_lv_nmos w=0.49u l=1u ng=1 as=0.1666p ad=0.1666p ps=1.66u pd=1.66u
XMSF15H VOUTRH F15 NHF15 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRB VOUTRH ND VSS VSS sg13_lv_nmos w=4.2u l=1u ng=1 as=1.428p ad=1.428p ps=8.88u pd=8.88u

* WIRE LOADS, 0.2 fF/um (doc/interfaces.md)
CPARASITIC_VOUTR VOUTR VSS 12f
CPARASITIC_ND ND VSS 12f
CPARASITIC_FR FR VSS 2f
CPARASITIC_VOUTRH VOUTRH VSS 12f
CPARASITIC_FRH FRH VSS 2f
CPARASITIC_VCR VCR VSS 2f
CPARASITIC_UG UG VSS 2f
.ends emeld_replica
