* placeholder
.subckt emeld_cmp_win A
.ends emeld_cmp_win
