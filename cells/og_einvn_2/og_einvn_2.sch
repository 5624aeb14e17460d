v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -240 140 -240 {lab=VDD}
N 140 -240 150 -240 {lab=VDD}
N 150 -240 340 -240 {lab=VDD}
N 340 -240 350 -240 {lab=VDD}
N 140 -240 140 -190 {lab=VDD}
N 340 -240 340 -190 {lab=VDD}
N 140 -160 150 -160 {lab=VDD}
N 150 -240 150 -160 {lab=VDD}
N 340 -160 350 -160 {lab=VDD}
N 340 -60 350 -60 {lab=VDD}
N 350 -240 350 -160 {lab=VDD}
N 350 -160 350 -60 {lab=VDD}
N 20 240 140 240 {lab=VSS}
N 140 240 150 240 {lab=VSS}
N 150 240 340 240 {lab=VSS}
N 340 240 350 240 {lab=VSS}
N 140 190 140 240 {lab=VSS}
N 340 190 340 240 {lab=VSS}
N 140 160 150 160 {lab=VSS}
N 150 160 150 240 {lab=VSS}
N 340 60 350 60 {lab=VSS}
N 340 160 350 160 {lab=VSS}
N 350 60 350 160 {lab=VSS}
N 350 160 350 240 {lab=VSS}
N 20 0 80 0 {lab=TE_B}
N 80 -160 80 0 {lab=TE_B}
N 80 0 80 160 {lab=TE_B}
N 80 -160 100 -160 {lab=TE_B}
N 80 160 100 160 {lab=TE_B}
N 280 -160 300 -160 {lab=TE_B}
N 140 -130 140 100 {lab=te}
N 140 100 140 130 {lab=te}
N 140 100 280 100 {lab=te}
N 280 100 280 160 {lab=te}
N 280 160 300 160 {lab=te}
N 220 0 260 0 {lab=A}
N 260 -60 260 0 {lab=A}
N 260 0 260 60 {lab=A}
N 260 -60 300 -60 {lab=A}
N 260 60 300 60 {lab=A}
N 340 -130 340 -110 {lab=p1}
N 340 -110 340 -90 {lab=p1}
N 320 -110 340 -110 {lab=p1}
N 340 -30 340 0 {lab=Z}
N 340 0 340 30 {lab=Z}
N 340 0 420 0 {lab=Z}
N 340 90 340 110 {lab=n1}
N 340 110 340 130 {lab=n1}
N 320 110 340 110 {lab=n1}
C {ipin.sym} 220 0 0 0 {name=p1 lab=A}
C {ipin.sym} 20 0 0 0 {name=p2 lab=TE_B}
C {opin.sym} 420 0 0 0 {name=p3 lab=Z}
C {iopin.sym} 20 -240 0 1 {name=p4 lab=VDD}
C {iopin.sym} 20 240 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} 280 -160 0 0 {name=p6 sig_type=std_logic lab=TE_B}
C {lab_wire.sym} 210 100 0 0 {name=p7 sig_type=std_logic lab=te}
C {lab_pin.sym} 320 -110 0 0 {name=p8 sig_type=std_logic lab=p1}
C {lab_pin.sym} 320 110 0 0 {name=p9 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -160 0 0 {name=MP0
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 160 0 0 {name=MN0
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -160 0 0 {name=MP1
l=0.13u
w=2.24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -60 0 0 {name=MP2
l=0.13u
w=2.24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=MN1
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 0 {name=MN2
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
