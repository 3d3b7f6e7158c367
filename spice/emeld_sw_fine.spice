* emeld_sw_fine: 16 fine PMOS switch units with current-starved gate drivers
.subckt emeld_sw_fine_unit VIN VOUT D VSS NB PBS
* switch: IF 35 uA at slow_cold (VSD 0.1 V); L 0.18 um holds IF within 35-150 uA over corners
XMSW VOUT G VIN VIN sg13_lv_pmos w=1.48u l=0.18u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u
* starved pull-down, 0.4 uA: NB unit at 2.8x length matches the pull-up's edge
XMNS NS NB VSS VSS sg13_lv_nmos w=1u l=2.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND G D NS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* starved pull-up, 0.4 uA: PB unit at 2x length
XMPS PS PBS VIN VIN sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD G D PS VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slew capacitor, 27 fF to VIN: 31 fF with the gate gives 37-53 ns edges
XCG G VIN cap_cmim w=4.3u l=4.3u
.ends emeld_sw_fine_unit

.subckt emeld_sw_fine VIN VOUT EN VSS PB D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
* ENABLE: PBS follows PB while EN is high and sits at VSS while EN is low, so every starved
* pull-up is then fully on and holds its gate at VIN. This replaces an EN pull-up and an EN
* pull-down in each unit (64 devices less in the transient). D is low whenever EN is low, because
* the controller is held in reset then.
XMIP ENB EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN PB EN PBS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTP PB ENB PBS VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPL PBS ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* LOCAL NB
* The starved pull-downs kick their gate line at every turn-on edge: on NB, 15 fine units lifted
* it by 12 mV, the fold's sink followed and X fell 18 mV, so VOUT rose 16 mV. They take NBS from
* their own unit diode on a PB unit (1 uA, off with PB at VIN while EN is low), so the kick stays
* off NB. A 1 pF filter on NB instead slowed the bias start-up to 1.6 us at slow_cold.
XMPBU NBS PB VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBD NBS NBS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNB NBS VSS cap_cmim w=18u l=18u
CPARASITIC_PBS PBS VSS 40f
CPARASITIC_NBS NBS VSS 40f

* UNITS
XU0 VIN VOUT D0 VSS NBS PBS emeld_sw_fine_unit
XU1 VIN VOUT D1 VSS NBS PBS emeld_sw_fine_unit
XU2 VIN VOUT D2 VSS NBS PBS emeld_sw_fine_unit
XU3 VIN VOUT D3 VSS NBS PBS emeld_sw_fine_unit
XU4 VIN VOUT D4 VSS NBS PBS emeld_sw_fine_unit
XU5 VIN VOUT D5 VSS NBS PBS emeld_sw_fine_unit
XU6 VIN VOUT D6 VSS NBS PBS emeld_sw_fine_unit
XU7 VIN VOUT D7 VSS NBS PBS emeld_sw_fine_unit
XU8 VIN VOUT D8 VSS NBS PBS emeld_sw_fine_unit
XU9 VIN VOUT D9 VSS NBS PBS emeld_sw_fine_unit
XU10 VIN VOUT D10 VSS NBS PBS emeld_sw_fine_unit
XU11 VIN VOUT D11 VSS NBS PBS emeld_sw_fine_unit
XU12 VIN VOUT D12 VSS NBS PBS emeld_sw_fine_unit
XU13 VIN VOUT D13 VSS NBS PBS emeld_sw_fine_unit
XU14 VIN VOUT D14 VSS NBS PBS emeld_sw_fine_unit
XU15 VIN VOUT D15 VSS NBS PBS emeld_sw_fine_unit
.ends emeld_sw_fine
