* emeld_sw_fine: the fine switch array, 16 equal PMOS units, each behind a current-starved driver.
* Ports (doc/interfaces.md): VIN VOUT EN VSS NB PB D0..D15.
* D high (VIN) turns a unit on (its gate to VSS); EN low holds every gate at VIN.
* One unit carries IF: 35.1 uA at slow_cold (VIN 1.0 V, VSD 0.1 V, -20 C), 79.7 uA at typical,
* 138 uA at fast_hot (VIN 1.2 V, VSD 0.3 V) (benches/sw_array.sp); the coarse unit
* (emeld_sw_coarse) is 16 of these as fingers. Gate edges 37 to 53 ns (10-90%) at every corner
* with a 1 uA bias.
*
* Why L = 0.18 um and not 0.13 um: a unit's current from slow_cold to fast_hot rises 4.8x at
* L = 0.13 um (VSD 0.1 -> 0.3 V and the Vt spread both act), more than the 150 / 35 = 4.3x that
* "IF >= 35 uA at slow, <= 150 uA at fast" allows; at L = 0.18 um the rise is 3.95x, and for the
* same slow-corner current the unit leaks 1.7 nA at fast_hot instead of 4.5 nA (the off current
* per um drops 3x from 0.13 to 0.18 um, which outweighs the 1.3x width). benches/leak_unit.sp:
* 1.66 nA per unit at fast_hot with VOUT at 0 V, 0.2 nA more in its driver.

* One unit: the switch and its driver.
* The driver is a current-starved NAND of D and EN: a starved inverter on D with EN in series
* with its pull-down, and a strong EN pull-up. With EN low the pull-down is open and MP_EN holds
* the gate at VIN at once (PB is at VIN then, so the starved pull-up cannot). With EN high the
* gate moves at I_starve / C_gate both ways, with no static current once it has arrived
* (idle current ~0: 1 nA at typical, benches/sw_array.sp).
.subckt emeld_sw_fine_unit VIN VOUT D EN VSS NB PB
* Switch: W sets IF = 35 uA at slow_cold (VSG 1.0 V, VSD 0.1 V, L 0.18 um: 24.2 uA/um).
XMSW VOUT G VIN VIN sg13_lv_pmos w=1.48u l=0.18u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u
* Starved pull-down: the NB unit device (w=1u l=1u, 1 uA at typical) at 2.8 times its length
* sinks about 0.4 uA, as much as the starved pull-up sources (at l = 2 um the falling edge was
* 1.4 times faster than the rising one); 0.4 uA into about 31 fF (MIM 27 fF + gate): 54 ns.
XMNS NS NB NE VSS sg13_lv_nmos w=1u l=2.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* EN in the pull-down too: with EN low no pull-down fights MP_EN, whatever NB does while the
* bias turns off, and the stack of off devices leaks 0.2 nA at fast_hot instead of 7.4 nA.
XMNEN NE EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Logic device on D next to the gate node (charge sharing with NS is 1 fF against 31 fF).
XMND G D NS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Starved pull-up: the PB unit device (w=2u l=1u, 1 uA at typical) at twice its length: 0.4 uA.
XMPS PS PB VIN VIN sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD G D PS VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* EN pull-up, not starved (PB is at VIN when EN is low): all units off within a few ns.
XMPEN G EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Slew capacitor, gate to VIN (top plate on the gate), 27 fF: with the switch's own 4 fF it sets the
* edge; tied to VIN it also keeps the gate at VIN while the supply ramps with EN low.
XCG G VIN cap_cmim w=4.3u l=4.3u
.ends emeld_sw_fine_unit

.subckt emeld_sw_fine VIN VOUT EN VSS NB PB D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
XU0 VIN VOUT D0 EN VSS NB PB emeld_sw_fine_unit
XU1 VIN VOUT D1 EN VSS NB PB emeld_sw_fine_unit
XU2 VIN VOUT D2 EN VSS NB PB emeld_sw_fine_unit
XU3 VIN VOUT D3 EN VSS NB PB emeld_sw_fine_unit
XU4 VIN VOUT D4 EN VSS NB PB emeld_sw_fine_unit
XU5 VIN VOUT D5 EN VSS NB PB emeld_sw_fine_unit
XU6 VIN VOUT D6 EN VSS NB PB emeld_sw_fine_unit
XU7 VIN VOUT D7 EN VSS NB PB emeld_sw_fine_unit
XU8 VIN VOUT D8 EN VSS NB PB emeld_sw_fine_unit
XU9 VIN VOUT D9 EN VSS NB PB emeld_sw_fine_unit
XU10 VIN VOUT D10 EN VSS NB PB emeld_sw_fine_unit
XU11 VIN VOUT D11 EN VSS NB PB emeld_sw_fine_unit
XU12 VIN VOUT D12 EN VSS NB PB emeld_sw_fine_unit
XU13 VIN VOUT D13 EN VSS NB PB emeld_sw_fine_unit
XU14 VIN VOUT D14 EN VSS NB PB emeld_sw_fine_unit
XU15 VIN VOUT D15 EN VSS NB PB emeld_sw_fine_unit
.ends emeld_sw_fine
