sites 12

nrow {MNA0 MNB0 MNI . MNB1~ MNA1 . . MNO~ MNO}
prow {MPA0~ MPB0 MPI . MPB1 MPA1 . . MPO~ MPO}

# SELECT
pad sb 3 cl
wire sb m1 cl 3 6
bar S cm {5 8 9}
pad S 8 cm

# AOI OUTPUT AND OUTPUT STAGE
wire y m2 n 0 14
wire y m1 pt 8 14
vwire y 14 n pt
nojoin 12
pad y 14 cm
bar y cm {14 17 19}
wire pm m2 p 2 10

# DATA
pad D0 1 cm
pad D1 11 cm

pin D0 {MNA0 gate}
pin D1 {MNA1 gate}
pin S {MNB1 gate}
pin X {MNO drain}
