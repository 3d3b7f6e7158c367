* EMELD power_down: the macro runs enabled at 1 mA first, then EN falls at 3 us; the lane is then
* discharged and held at 0 V by a bench switch (the power-gated domain is off). ipd_ua is the
* mean VIN current over 5.5 to 6 us, once settled. The specification sets this row at 1.2 V,
* 85 C and the fast corner.
.include spice/emeld_top.spice

Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p
Vclk clks 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
Rclk clks clk 100
Ven ens 0 pwl(0 0 100n 0 105n {vdd} 3u {vdd} 3.005u 0)
Ren ens en 1k
Cl vout 0 200p
Iload vout 0 pwl(0 0 1u 0 1.005u 1m 3u 1m 3.005u 0)
* The lane's own power gate: a bench switch that grounds VOUT from 3.5 us.
Vgate gate 0 pwl(0 0 3.5u 0 3.51u 1)
Sgate vout 0 gate 0 swlane
.model swlane sw vt=0.5 vh=0.1 ron=10 roff=1e12

* The lane is discharged before wake (a power-gated domain starts at 0 V).
.ic v(vout)=0
Xtop vin 0 vout vref clk en 0 0 0 0 emeld_top

.save v(vout) i(vsup)
* reltol 1e-3 and a 10 ns step limit: checked against reltol 1e-4 (doc/design_notes.md)
.option reltol=1e-3
.control
set num_threads=1
tran 10n 6u 0 10n
let iin = -i(vsup)
meas tran ipd avg iin from=5.5u to=6u
if ipd = 0
  echo "power_down: no current measured"
end
let ipd_ua = ipd * 1e6
echo "ipd_ua = $&ipd_ua"
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
