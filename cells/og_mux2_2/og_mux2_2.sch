v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 -280 120 -280 {lab=VDD}
N 120 -280 130 -280 {lab=VDD}
N 130 -280 340 -280 {lab=VDD}
N 340 -280 350 -280 {lab=VDD}
N 350 -280 540 -280 {lab=VDD}
N 540 -280 550 -280 {lab=VDD}
N 550 -280 740 -280 {lab=VDD}
N 740 -280 750 -280 {lab=VDD}
N 120 -280 120 -210 {lab=VDD}
N 340 -280 340 -210 {lab=VDD}
N 540 -280 540 -210 {lab=VDD}
N 740 -280 740 -110 {lab=VDD}
N 120 -180 130 -180 {lab=VDD}
N 130 -280 130 -180 {lab=VDD}
N 340 -180 350 -180 {lab=VDD}
N 340 -80 350 -80 {lab=VDD}
N 350 -280 350 -180 {lab=VDD}
N 350 -180 350 -80 {lab=VDD}
N 540 -180 550 -180 {lab=VDD}
N 540 -80 550 -80 {lab=VDD}
N 550 -280 550 -180 {lab=VDD}
N 550 -180 550 -80 {lab=VDD}
N 740 -80 750 -80 {lab=VDD}
N 750 -280 750 -80 {lab=VDD}
N -40 280 120 280 {lab=VSS}
N 120 280 130 280 {lab=VSS}
N 130 280 340 280 {lab=VSS}
N 340 280 350 280 {lab=VSS}
N 350 280 540 280 {lab=VSS}
N 540 280 550 280 {lab=VSS}
N 550 280 740 280 {lab=VSS}
N 740 280 750 280 {lab=VSS}
N 120 210 120 280 {lab=VSS}
N 340 210 340 280 {lab=VSS}
N 540 210 540 280 {lab=VSS}
N 740 110 740 280 {lab=VSS}
N 120 180 130 180 {lab=VSS}
N 130 180 130 280 {lab=VSS}
N 340 80 350 80 {lab=VSS}
N 340 180 350 180 {lab=VSS}
N 350 80 350 180 {lab=VSS}
N 350 180 350 280 {lab=VSS}
N 540 80 550 80 {lab=VSS}
N 540 180 550 180 {lab=VSS}
N 550 80 550 180 {lab=VSS}
N 550 180 550 280 {lab=VSS}
N 740 80 750 80 {lab=VSS}
N 750 80 750 280 {lab=VSS}
N -40 0 60 0 {lab=S}
N 60 -180 60 0 {lab=S}
N 60 0 60 180 {lab=S}
N 60 -180 80 -180 {lab=S}
N 60 180 80 180 {lab=S}
N 120 -150 120 0 {lab=sb}
N 120 0 120 150 {lab=sb}
N 120 0 180 0 {lab=sb}
N 280 -180 300 -180 {lab=D0}
N 280 -80 300 -80 {lab=D1}
N 280 80 300 80 {lab=D0}
N 280 180 300 180 {lab=sb}
N 480 -180 500 -180 {lab=sb}
N 480 -80 500 -80 {lab=S}
N 480 80 500 80 {lab=D1}
N 480 180 500 180 {lab=S}
N 340 -150 340 -130 {lab=pm}
N 340 -130 340 -110 {lab=pm}
N 320 -130 340 -130 {lab=pm}
N 540 -150 540 -130 {lab=pm}
N 540 -130 540 -110 {lab=pm}
N 520 -130 540 -130 {lab=pm}
N 340 -50 340 0 {lab=y}
N 340 0 340 50 {lab=y}
N 540 -50 540 0 {lab=y}
N 540 0 540 50 {lab=y}
N 340 0 540 0 {lab=y}
N 540 0 680 0 {lab=y}
N 680 -80 680 0 {lab=y}
N 680 0 680 80 {lab=y}
N 680 -80 700 -80 {lab=y}
N 680 80 700 80 {lab=y}
N 340 110 340 130 {lab=na}
N 340 130 340 150 {lab=na}
N 320 130 340 130 {lab=na}
N 540 110 540 130 {lab=nb}
N 540 130 540 150 {lab=nb}
N 520 130 540 130 {lab=nb}
N 740 -50 740 0 {lab=X}
N 740 0 740 50 {lab=X}
N 740 0 820 0 {lab=X}
C {ipin.sym} -40 -100 0 0 {name=p1 lab=D0}
C {ipin.sym} -40 -60 0 0 {name=p2 lab=D1}
C {ipin.sym} -40 0 0 0 {name=p3 lab=S}
C {opin.sym} 820 0 0 0 {name=p4 lab=X}
C {iopin.sym} -40 -280 0 1 {name=p5 lab=VDD}
C {iopin.sym} -40 280 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 180 0 0 1 {name=p7 sig_type=std_logic lab=sb}
C {lab_pin.sym} 280 -180 0 0 {name=p8 sig_type=std_logic lab=D0}
C {lab_pin.sym} 280 -80 0 0 {name=p9 sig_type=std_logic lab=D1}
C {lab_pin.sym} 280 80 0 0 {name=p10 sig_type=std_logic lab=D0}
C {lab_pin.sym} 280 180 0 0 {name=p11 sig_type=std_logic lab=sb}
C {lab_pin.sym} 480 -180 0 0 {name=p12 sig_type=std_logic lab=sb}
C {lab_pin.sym} 480 -80 0 0 {name=p13 sig_type=std_logic lab=S}
C {lab_pin.sym} 480 80 0 0 {name=p14 sig_type=std_logic lab=D1}
C {lab_pin.sym} 480 180 0 0 {name=p15 sig_type=std_logic lab=S}
C {lab_pin.sym} 320 -130 0 0 {name=p16 sig_type=std_logic lab=pm}
C {lab_pin.sym} 520 -130 0 0 {name=p17 sig_type=std_logic lab=pm}
C {lab_wire.sym} 450 0 0 0 {name=p18 sig_type=std_logic lab=y}
C {lab_pin.sym} 320 130 0 0 {name=p19 sig_type=std_logic lab=na}
C {lab_pin.sym} 520 130 0 0 {name=p20 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -180 0 0 {name=MPI
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 180 0 0 {name=MNI
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -180 0 0 {name=MPA0
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -180 0 0 {name=MPB0
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=MPA1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -80 0 0 {name=MPB1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 80 0 0 {name=MNA0
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 180 0 0 {name=MNB0
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 80 0 0 {name=MNA1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 180 0 0 {name=MNB1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -80 0 0 {name=MPO
l=0.13u
w=2.24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 80 0 0 {name=MNO
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
