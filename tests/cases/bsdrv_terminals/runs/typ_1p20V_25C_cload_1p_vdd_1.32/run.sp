* run at tt, 1.32 V, 25 C
.param vdd=1.32
.param cload=1p
.include cells.spice
.end
