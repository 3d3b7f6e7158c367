* emeld_c1: the FVF coupling capacitor C1 (VOUT into the fast-path gain stage)
.subckt emeld_c1 P N
* 2 pF: about 85 % of a VOUT edge reaches the stage input against its gate and coupling load
XC1 P N cap_cmim w=37u l=37u m=1
.ends emeld_c1
