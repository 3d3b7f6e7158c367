* emeld_ctrl_cosim: the controller (rtl/emeld_ctrl.sv) in the circuit through XSPICE d_cosim,
* running Icarus Verilog (simulation="ivlng") on build/rtl/emeld_ctrl.vvp (make rtl), whose top
* is rtl/emeld_ctrl_cosim.sv: one input vector, one output vector, rst_n = EN AND READY, the
* decisions released by DONE.
* Not a leaf cell: decks .include it (level above the leaves).
* Ports: CLK EN READY DONE CF CFL CH CL P0..P3 (preset, bit 0 first) F0..F15 C0..C15 (codes, bit 0
* first).
*
* Inputs: adc_bridge, threshold VIN/2 with no unknown band (in_low = in_high: a slow edge must
* not give the flip-flops an x, which Verilog counts as a clock edge), 50 ps delay (an input
* buffer). Controller: d_cosim output delay 300 ps (clock to output of a flip-flop at the slow
* corner, an estimate). Outputs: dac_bridge 0 / {vdd}, 100 ps edges (the output buffer), an
* unknown shows as VIN/2 so that the benches see it; then 1 kohm (the buffer's on resistance,
* estimated) and an estimated 20 fF route to the array driver's D input (cparasitic_*).
* Each input pin carries an estimated 10 fF (its gate and the route from the comparator).
* XSPICE's default delays (1 ns) are all overridden here.
* d_cosim gives its port lists to the Verilog vectors most significant bit first:
*   din[11:0]  = [clk en ready done cf cfl ch cl p3 p2 p1 p0]
*   dout[31:0] = [c15 .. c0 f15 .. f0]
.subckt emeld_ctrl_cosim CLK EN READY DONE CF CFL CH CL P0 P1 P2 P3 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
AIN [CLK EN READY DONE CF CFL CH CL P3 P2 P1 P0] [dclk den drdy ddone dcf dcfl dch dcl dp3 dp2 dp1 dp0] emeld_ctrl_adc
.model emeld_ctrl_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
ACTL [dclk den drdy ddone dcf dcfl dch dcl dp3 dp2 dp1 dp0] [dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0] emeld_ctrl_vlog
.model emeld_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/emeld_ctrl.vvp"] delay=300p
AOUT [df0 df1 df2 df3 df4 df5 df6 df7 df8 df9 df10 df11 df12 df13 df14 df15 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15] [af0 af1 af2 af3 af4 af5 af6 af7 af8 af9 af10 af11 af12 af13 af14 af15 ac0 ac1 ac2 ac3 ac4 ac5 ac6 ac7 ac8 ac9 ac10 ac11 ac12 ac13 ac14 ac15] emeld_ctrl_dac
.model emeld_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
CPARASITIC_CLK CLK 0 10f
CPARASITIC_CF CF 0 10f
CPARASITIC_CFL CFL 0 10f
CPARASITIC_DONE DONE 0 10f
CPARASITIC_CH CH 0 10f
CPARASITIC_CL CL 0 10f
CPARASITIC_EN EN 0 10f
CPARASITIC_READY READY 0 10f
ROF0 af0 F0 1k
CPARASITIC_F0 F0 0 20f
ROF1 af1 F1 1k
CPARASITIC_F1 F1 0 20f
ROF2 af2 F2 1k
CPARASITIC_F2 F2 0 20f
ROF3 af3 F3 1k
CPARASITIC_F3 F3 0 20f
ROF4 af4 F4 1k
CPARASITIC_F4 F4 0 20f
ROF5 af5 F5 1k
CPARASITIC_F5 F5 0 20f
ROF6 af6 F6 1k
CPARASITIC_F6 F6 0 20f
ROF7 af7 F7 1k
CPARASITIC_F7 F7 0 20f
ROF8 af8 F8 1k
CPARASITIC_F8 F8 0 20f
ROF9 af9 F9 1k
CPARASITIC_F9 F9 0 20f
ROF10 af10 F10 1k
CPARASITIC_F10 F10 0 20f
ROF11 af11 F11 1k
CPARASITIC_F11 F11 0 20f
ROF12 af12 F12 1k
CPARASITIC_F12 F12 0 20f
ROF13 af13 F13 1k
CPARASITIC_F13 F13 0 20f
ROF14 af14 F14 1k
CPARASITIC_F14 F14 0 20f
ROF15 af15 F15 1k
CPARASITIC_F15 F15 0 20f
ROC0 ac0 C0 1k
CPARASITIC_C0 C0 0 20f
ROC1 ac1 C1 1k
CPARASITIC_C1 C1 0 20f
ROC2 ac2 C2 1k
CPARASITIC_C2 C2 0 20f
ROC3 ac3 C3 1k
CPARASITIC_C3 C3 0 20f
ROC4 ac4 C4 1k
CPARASITIC_C4 C4 0 20f
ROC5 ac5 C5 1k
CPARASITIC_C5 C5 0 20f
ROC6 ac6 C6 1k
CPARASITIC_C6 C6 0 20f
ROC7 ac7 C7 1k
CPARASITIC_C7 C7 0 20f
ROC8 ac8 C8 1k
CPARASITIC_C8 C8 0 20f
ROC9 ac9 C9 1k
CPARASITIC_C9 C9 0 20f
ROC10 ac10 C10 1k
CPARASITIC_C10 C10 0 20f
ROC11 ac11 C11 1k
CPARASITIC_C11 C11 0 20f
ROC12 ac12 C12 1k
CPARASITIC_C12 C12 0 20f
ROC13 ac13 C13 1k
CPARASITIC_C13 C13 0 20f
ROC14 ac14 C14 1k
CPARASITIC_C14 C14 0 20f
ROC15 ac15 C15 1k
CPARASITIC_C15 C15 0 20f
.ends emeld_ctrl_cosim
