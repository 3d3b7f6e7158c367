* emeld_c1: the FVF coupling capacitor C1 (VOUT into the fast-path gain stage).
* Ports: P (top plate, VOUT side), N (bottom plate, gain-stage input).
.subckt emeld_c1 P N
* 2 pF: with the gain stage's input resistance of about 50 kohm the corner sits near 1.6 MHz,
* so every edge faster than 100 ns reaches the class-B stage; 2 pF is about 1.3e3 um2 of MIM.
XC1 P N cap_cmim w=26u l=26u m=1
.ends emeld_c1
