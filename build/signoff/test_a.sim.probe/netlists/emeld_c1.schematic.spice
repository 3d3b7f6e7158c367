* emeld_c1
.subckt emeld_c1 P N
XC1 P N cap_cmim w=26u l=26u m=1
.ends emeld_c1
