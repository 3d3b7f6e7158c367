* emeld_sw_coarse: the coarse switch array, 16 equal PMOS units, each behind a current-starved driver.
* Ports (doc/interfaces.md): VIN VOUT EN VSS NB PB D0..D15.
* D high (VIN) turns a unit on (its gate to VSS); EN low holds every gate at VIN.
* One coarse unit carries 16 fine units' current: its switch is the fine unit's device
* (w=1.48u l=0.18u, spice/emeld_sw_fine.spice gives the reasons) drawn as 16 fingers, IC = 16 IF:
* 0.561 mA at slow_cold, 1.27 mA at typical, 2.21 mA at fast_hot (ratio 16.00, benches/sw_array.sp).
* Full scale of both arrays: 16 IF + 16 IC = 272 IF = 9.54 mA at slow_cold (VSD 0.1 V).
* Switch width of both arrays: 272 x 1.48 um = 403 um at L = 0.18 um.

* One unit: the switch and its driver (the fine unit's driver, with twice the starving current
* for the larger gate: the switch's own gate, about 70 fF, is most of the slew capacitor).
.subckt emeld_sw_coarse_unit VIN VOUT D EN VSS NB PB
* Switch: 16 fingers of 1.48 um, L 0.18 um; as/ad/ps/pd from the kit's ng = 16 rule.
XMSW VOUT G VIN VIN sg13_lv_pmos w=23.68u l=0.18u ng=16 as=4.943p ad=4.499p ps=33.32u pd=29.76u
* Starved pull-down: the NB unit device itself (w=1u l=1u): 1 uA at typical into about 70 fF.
XMNS NS NB NE VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* EN in the pull-down too (see emeld_sw_fine_unit).
XMNEN NE EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Logic device on D next to the gate node.
XMND G D NS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Starved pull-up: the PB unit device itself (w=2u l=1u): 1 uA at typical.
XMPS PS PB VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD G D PS VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* EN pull-up, not starved (PB is at VIN when EN is low): all units off within a few ns.
XMPEN G EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Slew capacitor, gate to VIN (top plate on the gate), 24 fF: trims the edge to the fine unit's.
XCG G VIN cap_cmim w=4u l=4u
.ends emeld_sw_coarse_unit

.subckt emeld_sw_coarse VIN VOUT EN VSS NB PB D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
XU0 VIN VOUT D0 EN VSS NB PB emeld_sw_coarse_unit
XU1 VIN VOUT D1 EN VSS NB PB emeld_sw_coarse_unit
XU2 VIN VOUT D2 EN VSS NB PB emeld_sw_coarse_unit
XU3 VIN VOUT D3 EN VSS NB PB emeld_sw_coarse_unit
XU4 VIN VOUT D4 EN VSS NB PB emeld_sw_coarse_unit
XU5 VIN VOUT D5 EN VSS NB PB emeld_sw_coarse_unit
XU6 VIN VOUT D6 EN VSS NB PB emeld_sw_coarse_unit
XU7 VIN VOUT D7 EN VSS NB PB emeld_sw_coarse_unit
XU8 VIN VOUT D8 EN VSS NB PB emeld_sw_coarse_unit
XU9 VIN VOUT D9 EN VSS NB PB emeld_sw_coarse_unit
XU10 VIN VOUT D10 EN VSS NB PB emeld_sw_coarse_unit
XU11 VIN VOUT D11 EN VSS NB PB emeld_sw_coarse_unit
XU12 VIN VOUT D12 EN VSS NB PB emeld_sw_coarse_unit
XU13 VIN VOUT D13 EN VSS NB PB emeld_sw_coarse_unit
XU14 VIN VOUT D14 EN VSS NB PB emeld_sw_coarse_unit
XU15 VIN VOUT D15 EN VSS NB PB emeld_sw_coarse_unit
.ends emeld_sw_coarse
