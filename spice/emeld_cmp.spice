* emeld_cmp: clocked comparator for CF (INP = XR, INN = VSET). StrongARM latch, SR latch, buffers.
* Ports: VIN INP INN CLK EN OUTP OUTN VSS (doc/interfaces.md).
* Evaluates on the FALLING CLK edge: the latch precharges while CLK is high and decides when it
* falls; the SR latch holds the decision until the next falling edge, so the controller samples
* it on the rising edge. OUTP high, OUTN low when INP > INN. EN low forces OUTP low, OUTN high.
* Input pair: NMOS, L = 0.5 um (lower VT than minimum L, and 4x the matching area), sources on the
* clocked tail. INN (VSET) sits at 0.3 to 0.5 V and INP (XR) swings rail to rail, so the common
* mode near a decision is 0.3 to 0.5 V: the pair starts in weak inversion there and still decides
* a 1 mV step in a few ns (benches/cmp.sp). CF's offset moves IA_DC by microamps only (XR is a
* high-gain node), so the pair is sized for speed, not matching.
* Static current: none (leakage only); dynamic about 1 uA at 5 MHz.
.subckt emeld_cmp VIN INP INN CLK EN OUTP OUTN VSS
* ---- clock gating: CLKI = NOR(CLK, ENB), high (evaluate) while CLK is low and EN is high
XMI1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P ENB EN VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC1A CLKI CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC1B CLKI ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC1C CK1 CLK VIN VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC1D CLKI ENB CK1 VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- StrongARM latch
* tail: on while CLKI is high
XMT TS CLKI VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input pair, 4/0.5 um each, separate instances
XM1 DP INP TS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 DN INN TS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cross-coupled NMOS and PMOS: XN falls first when INP > INN
XM3 XN XP DP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 XP XN DN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 XN XP VIN VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 XP XN VIN VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* precharge to VIN while CLKI is low: both outputs and both pair drains
XMR1 XN CLKI VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2 XP CLKI VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3 DP CLKI VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 DN CLKI VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- SR latch. XN and XP each drive one NAND2 (the same load, whatever the latch holds; a
* latch gate on XN directly made its load depend on the stored state: 14 mV of hysteresis):
* S = NAND(XN, VIN), R = NAND(XP, EN), both low during precharge; S rises when INP > INN.
* NOR latch: Q = NOR(R, QB), QB = NOR(S, Q). EN low holds R high: Q low, QB high.
XMS1 S XN NS1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 NS1 VIN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 S XN VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4 S VIN VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR5 R XP NR1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR6 NR1 EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR7 R XP VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR8 R EN VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1 Q R VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQ2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQ3 NQ1 R VIN VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ4 Q QB NQ1 VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1 QB S VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB3 NB1 S VIN VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB4 QB Q NB1 VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- output buffers: two inverters each; the second drives the controller's bridge (~10 fF)
XMO1N QX Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO1P QX Q VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO2N OUTP QX VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO2P OUTP QX VIN VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO3N QBX QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO3P QBX QB VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO4N OUTN QBX VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO4P OUTN QBX VIN VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends emeld_cmp
