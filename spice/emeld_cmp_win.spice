* emeld_cmp_win: window comparator, a continuous preamplifier ahead of a StrongARM latch
.subckt emeld_cmp_win VIN INP INN CLK EN OUTP OUTN VSS NB

* PREAMPLIFIER
* W is the first pair's built-in offset. A width ratio alone gives n UT ln(ratio), which is PTAT
* and spreads 12 to 19 mV over the corners. The longer INN device adds a threshold difference
* that falls with temperature, and the two together hold W within 1 mV over the corners.
* 0.43 uA at typical
XMPT TP NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 AM INP TP VSS sg13_lv_nmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP2 AP INN TP VSS sg13_lv_nmos w=7.9u l=3.5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
* triode loads: with VOUT 30 mV from VREF the pair keeps 70 mV of VDS at fast_hot
XMP3 AM VSS VIN VIN sg13_lv_pmos w=0.25u l=16u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMP4 AP VSS VIN VIN sg13_lv_pmos w=0.25u l=16u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* second stage: gain 3.5 more, so the latch's 11 mV sigma is about 1 mV at the input
XMAT TQ NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA1 BM AP TQ VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA2 BP AM TQ VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA3 BM VSS VIN VIN sg13_lv_pmos w=0.25u l=16u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMA4 BP VSS VIN VIN sg13_lv_pmos w=0.25u l=16u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* CLOCK
XMC1 CKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC2 CKB CLK VIN VIN sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* STRONGARM LATCH
* evaluates while CLK is low and EN is high
* weak tail and precharge: TS moves in about 4 ns, so the kick reaches BP and BM slowly
XMT TS CKB TE VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XME TE EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* small, for little kick on BP and BM: 11 mV sigma across the pair
XM1 DP BP TS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 DN BM TS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cross-coupled pairs, XN falls first when BP is above BM
XM3 XN XP DP VSS sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 XP XN DN VSS sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 XN XP VIN VIN sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 XP XN VIN VIN sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* precharge while CLK is high
XMR1 XN CKB VIN VIN sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR2 XP CKB VIN VIN sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR3 DP CKB VIN VIN sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR4 DN CKB VIN VIN sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SR LATCH
* XN and XP each drive one NAND2 of the same size, so the latch's load on them does not depend
* on the state it holds. EN low holds R high: Q low, QB high.
XMS1 S XN NS1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2 NS1 VIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS3 S XN VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS4 S VIN VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS5 R XP NR1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS6 NR1 EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS7 R XP VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS8 R EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQ1 Q R VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQ2 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQ3 NQ1 R VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ4 Q QB NQ1 VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1 QB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB3 NQB1 S VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB4 QB Q NQB1 VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUTS
XMO1 OUTP QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO2 OUTP QB VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO3 OUTN Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO4 OUTN Q VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends emeld_cmp_win
