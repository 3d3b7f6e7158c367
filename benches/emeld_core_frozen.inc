* emeld_core_frozen: the macro's analog blocks wired as in spice/emeld_top.spice, with the
* controller left out so a bench can freeze the code (F0..F15, C0..C15 driven by the bench) and
* reach the error amplifier's inverting input (INN; tie it to VOUT to close loop 2) and X.
* The comparators are present as loads with their clock held high (precharge: one DC state). Used by the loop, offset
* benches; not a leaf cell (decks .include it).
.subckt emeld_core_frozen VIN VSS VOUT VREF INN X VSET XR EN F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
XBIAS VIN EN VSS READY NB PB emeld_bias
XEA VIN VREF INN VSET EN VSS NB PB READY DONE emeld_ea
XFVF VIN VOUT X VSET CN EN VSS NB PB C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 emeld_fvf
XC1 VOUT CN emeld_c1
XREP VIN X VSET XR XRL EN VSS NB PB C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 emeld_replica
XSWF VIN VOUT EN VSS PB F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 emeld_sw_fine
XSWC VIN VOUT EN VSS PB C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 emeld_sw_coarse
XCF VIN XR VIN EN CF VSS emeld_cf
XCH VIN VOUT VREF VIN EN CH CHB VSS NB emeld_cmp_win
XCL VIN VREF VOUT VIN EN CL CLB VSS NB emeld_cmp_win
.ends emeld_core_frozen
