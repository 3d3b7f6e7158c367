* emeld_c1: the FVF coupling capacitor C1 (VOUT into the fast-path gain stage)
.subckt emeld_c1 P N
* 1 pF: about 70 % of a VOUT edge reaches the stage input; 2 pF cut the zero-load margin to 44 deg
XC1 P N cap_cmim w=26u l=26u m=1
.ends emeld_c1
