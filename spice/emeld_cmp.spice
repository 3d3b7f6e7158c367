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
* ---- SR latch, NAND, set and reset active low from XN and XP: Q = NAND(XN, QB),
* QB = NAND(XP, Q, EN). EN low forces QB high and, with XN precharged, Q low.
* XN and XP see the same input devices (1.5/0.13 um NMOS, 1/0.13 um PMOS).
XMQ1 Q XN NQ1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMQ2 NQ1 QB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMQ3 Q XN VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ4 Q QB VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1 QB XP NB1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB2 NB1 Q NB2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB3 NB2 EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB4 QB XP VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB5 QB Q VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB6 QB EN VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
