* emeld_sw_coarse: 16 coarse PMOS switch units (16 fine units each) with current-starved gate drivers
.subckt emeld_sw_coarse_unit VIN VOUT D VSS NB PBS
* switch: the fine unit as 16 fingers, IC = 16 IF
XMSW VOUT G VIN VIN sg13_lv_pmos w=23.68u l=0.18u ng=16 as=4.943p ad=4.499p ps=33.32u pd=29.76u
* starved pull-down, NB unit at 1.8x length: 0.55 uA into about 70 fF, 69 to 96 ns edges, so the FVF
* and the fold sink follow a coarse step at light load
XMNS NS NB VSS VSS sg13_lv_nmos w=1u l=1.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND G D NS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* starved pull-up, PB unit at 1.8x length: 0.55 uA
XMPS PS PBS VIN VIN sg13_lv_pmos w=2u l=1.8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD G D PS VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slew capacitor, 24 fF: trims the edge to the fine unit's
XCG G VIN cap_cmim w=4u l=4u
.ends emeld_sw_coarse_unit

.subckt emeld_sw_coarse VIN VOUT EN VSS PB D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
* ENABLE: as in emeld_sw_fine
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
XU0 VIN VOUT D0 VSS NBS PBS emeld_sw_coarse_unit
XU1 VIN VOUT D1 VSS NBS PBS emeld_sw_coarse_unit
XU2 VIN VOUT D2 VSS NBS PBS emeld_sw_coarse_unit
XU3 VIN VOUT D3 VSS NBS PBS emeld_sw_coarse_unit
XU4 VIN VOUT D4 VSS NBS PBS emeld_sw_coarse_unit
XU5 VIN VOUT D5 VSS NBS PBS emeld_sw_coarse_unit
XU6 VIN VOUT D6 VSS NBS PBS emeld_sw_coarse_unit
XU7 VIN VOUT D7 VSS NBS PBS emeld_sw_coarse_unit
XU8 VIN VOUT D8 VSS NBS PBS emeld_sw_coarse_unit
XU9 VIN VOUT D9 VSS NBS PBS emeld_sw_coarse_unit
XU10 VIN VOUT D10 VSS NBS PBS emeld_sw_coarse_unit
XU11 VIN VOUT D11 VSS NBS PBS emeld_sw_coarse_unit
XU12 VIN VOUT D12 VSS NBS PBS emeld_sw_coarse_unit
XU13 VIN VOUT D13 VSS NBS PBS emeld_sw_coarse_unit
XU14 VIN VOUT D14 VSS NBS PBS emeld_sw_coarse_unit
XU15 VIN VOUT D15 VSS NBS PBS emeld_sw_coarse_unit
.ends emeld_sw_coarse
