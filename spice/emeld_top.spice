* emeld_top: the macro, wiring the leaf cells and the cosimulated controller
.include spice/emeld_ctrl_cosim.spice
.subckt emeld_top VIN VSS VOUT VREF CLK EN P0 P1 P2 P3

* ROUTES BETWEEN BLOCKS (floorplan estimate, doc/interfaces.md)
CPARASITIC_VOUT VOUT VSS 100f
CPARASITIC_VIN VIN VSS 100f
CPARASITIC_NB NB VSS 160f
CPARASITIC_PB PB VSS 160f
CPARASITIC_EN EN VSS 120f
CPARASITIC_VREF VREF VSS 40f
CPARASITIC_CLK CLK VSS 60f
CPARASITIC_VSET VSET VSS 30f
CPARASITIC_X X VSS 20f
CPARASITIC_XR XR VSS 10f
CPARASITIC_XRL XRL VSS 10f

* BIAS
XBIAS VIN EN VSS READY NB PB emeld_bias
* ERROR AMPLIFIER, SOFT START, START-DONE
XEA VIN VREF VOUT VSET EN VSS NB PB READY DONE emeld_ea
* FVF CORE AND C1
XFVF VIN VOUT X VSET CN EN VSS NB PB C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15  emeld_fvf
XC1 VOUT CN emeld_c1
* REPLICA: XR AND XRL HIGH WHILE IA EXCEEDS THE HOLD BAND'S UPPER AND LOWER EDGE
XREP VIN X VSET XR XRL EN VSS NB PB C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15  F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15  emeld_replica
* SWITCH ARRAYS
XSWF VIN VOUT EN VSS PB F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15  emeld_sw_fine
XSWC VIN VOUT EN VSS PB C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15  emeld_sw_coarse
* COMPARATORS: CF AND CFL SAMPLE XR AND XRL, CH AND CL FLAG VOUT OUTSIDE VREF +- W
XCF VIN XR CLK EN CF VSS emeld_cf
XCFL VIN XRL CLK EN CFL VSS emeld_cf
XCH VIN VOUT VREF CLK EN CH CHB VSS NB emeld_cmp_win
XCL VIN VREF VOUT CLK EN CL CLB VSS NB emeld_cmp_win
* CONTROLLER (ICARUS THROUGH D_COSIM), RESET BY EN AND READY, RELEASED BY DONE
XCTL CLK EN READY DONE CF CFL CH CL P0 P1 P2 P3 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15  C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15  emeld_ctrl_cosim
.ends emeld_top
