v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK PHASES} -120 -220 0 0 0.4 0.4 {}
T {BOOTSTRAP} -120 180 0 0 0.4 0.4 {}
T {PULL-DOWN} -120 680 0 0 0.4 0.4 {}
T {OUTPUT HOLD} 1240 680 0 0 0.4 0.4 {}
N -100 0 -40 0 {}
N -60 -120 20 -120 {}
N -60 120 20 120 {}
N -60 740 20 740 {}
N -60 1060 180 1060 {}
N -40 -60 -40 0 {}
N -40 -60 -20 -60 {}
N -40 0 -40 60 {}
N -40 60 -20 60 {}
N -40 800 -20 800 {}
N 0 330 220 330 {}
N 0 450 0 480 {}
N 20 -120 20 -90 {}
N 20 -120 260 -120 {}
N 20 -90 30 -90 {}
N 20 -60 30 -60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 200 0 {}
N 20 60 30 60 {}
N 20 90 20 120 {}
N 20 90 30 90 {}
N 20 120 260 120 {}
N 20 740 20 770 {}
N 20 740 180 740 {}
N 20 770 30 770 {}
N 20 800 30 800 {}
N 20 830 20 850 {}
N 20 850 180 850 {}
N 30 -90 30 -60 {}
N 30 60 30 90 {}
N 30 770 30 800 {}
N 120 800 140 800 {}
N 120 900 140 900 {}
N 120 1000 140 1000 {}
N 160 280 180 280 {}
N 180 740 180 770 {}
N 180 740 420 740 {}
N 180 770 190 770 {}
N 180 800 190 800 {}
N 180 830 180 850 {}
N 180 850 180 870 {}
N 180 850 300 850 {}
N 180 900 190 900 {}
N 180 930 180 945 {}
N 180 945 180 970 {}
N 180 1000 190 1000 {}
N 180 1030 180 1060 {}
N 180 1030 190 1030 {}
N 180 1060 420 1060 {}
N 190 770 190 800 {}
N 190 900 190 1000 {}
N 190 1000 190 1030 {}
N 200 -60 200 0 {}
N 200 -60 220 -60 {}
N 200 0 200 60 {}
N 200 60 220 60 {}
N 220 230 220 250 {}
N 220 280 230 280 {}
N 220 310 220 330 {}
N 220 310 230 310 {}
N 220 330 420 330 {}
N 230 280 230 310 {}
N 260 -120 260 -90 {}
N 260 -120 500 -120 {}
N 260 -90 270 -90 {}
N 260 -60 270 -60 {}
N 260 -30 260 0 {}
N 260 0 260 30 {}
N 260 0 440 0 {}
N 260 60 270 60 {}
N 260 90 260 120 {}
N 260 90 270 90 {}
N 260 120 500 120 {}
N 270 -90 270 -60 {}
N 270 60 270 90 {}
N 300 800 300 850 {}
N 300 800 380 800 {}
N 300 850 300 1000 {}
N 300 1000 380 1000 {}
N 320 470 360 470 {}
N 360 410 360 470 {}
N 360 410 380 410 {}
N 360 470 360 530 {}
N 360 530 380 530 {}
N 360 890 380 890 {}
N 420 330 420 380 {}
N 420 330 660 330 {}
N 420 380 430 380 {}
N 420 410 430 410 {}
N 420 440 420 470 {}
N 420 470 420 500 {}
N 420 530 430 530 {}
N 420 560 420 600 {}
N 420 560 430 560 {}
N 420 740 420 770 {}
N 420 740 1020 740 {}
N 420 770 430 770 {}
N 420 800 430 800 {}
N 420 830 420 845 {}
N 420 845 420 860 {}
N 420 890 430 890 {}
N 420 920 420 940 {}
N 420 940 420 970 {}
N 420 940 580 940 {}
N 420 1000 430 1000 {}
N 420 1030 420 1060 {}
N 420 1030 430 1030 {}
N 420 1060 580 1060 {}
N 430 380 430 410 {}
N 430 530 430 560 {}
N 430 770 430 800 {}
N 430 800 430 890 {}
N 430 1000 430 1030 {}
N 440 -60 440 0 {}
N 440 -60 460 -60 {}
N 440 0 440 60 {}
N 440 60 460 60 {}
N 500 -120 500 -90 {}
N 500 -120 740 -120 {}
N 500 -90 510 -90 {}
N 500 -60 510 -60 {}
N 500 -30 500 0 {}
N 500 0 500 30 {}
N 500 0 680 0 {}
N 500 60 510 60 {}
N 500 90 500 120 {}
N 500 90 510 90 {}
N 500 120 740 120 {}
N 510 -90 510 -60 {}
N 510 60 510 90 {}
N 520 1000 540 1000 {}
N 580 940 580 970 {}
N 580 940 640 940 {}
N 580 1000 590 1000 {}
N 580 1030 580 1060 {}
N 580 1030 590 1030 {}
N 580 1060 760 1060 {}
N 590 1000 590 1030 {}
N 600 410 620 410 {}
N 640 940 720 940 {}
N 660 330 660 380 {}
N 660 380 670 380 {}
N 660 410 670 410 {}
N 660 440 660 470 {}
N 660 470 820 470 {}
N 670 380 670 410 {}
N 680 -60 680 0 {}
N 680 -60 700 -60 {}
N 680 0 680 60 {}
N 680 60 700 60 {}
N 740 -120 740 -90 {}
N 740 -120 980 -120 {}
N 740 -90 750 -90 {}
N 740 -60 750 -60 {}
N 740 -30 740 0 {}
N 740 0 740 30 {}
N 740 0 920 0 {}
N 740 60 750 60 {}
N 740 90 740 120 {}
N 740 90 750 90 {}
N 740 120 980 120 {}
N 750 -90 750 -60 {}
N 750 60 750 90 {}
N 760 550 780 550 {}
N 760 880 760 910 {}
N 760 940 820 940 {}
N 760 970 760 1060 {}
N 760 1060 1020 1060 {}
N 820 470 820 520 {}
N 820 470 1020 470 {}
N 820 550 830 550 {}
N 820 580 820 610 {}
N 820 610 1020 610 {}
N 830 550 830 595 {}
N 830 595 900 595 {}
N 920 -60 920 0 {}
N 920 -60 940 -60 {}
N 920 0 920 60 {}
N 920 60 940 60 {}
N 920 850 960 850 {}
N 960 550 980 550 {}
N 960 800 960 850 {}
N 960 800 980 800 {}
N 960 850 960 900 {}
N 960 900 980 900 {}
N 980 -120 980 -90 {}
N 980 -120 1220 -120 {}
N 980 -90 990 -90 {}
N 980 -60 990 -60 {}
N 980 -30 980 0 {}
N 980 0 980 30 {}
N 980 0 1160 0 {}
N 980 60 990 60 {}
N 980 90 980 120 {}
N 980 90 990 90 {}
N 980 120 1220 120 {}
N 990 -90 990 -60 {}
N 990 60 990 90 {}
N 1020 470 1020 520 {}
N 1020 470 1180 470 {}
N 1020 550 1030 550 {}
N 1020 580 1020 610 {}
N 1020 610 1220 610 {}
N 1020 740 1020 770 {}
N 1020 740 1360 740 {}
N 1020 770 1030 770 {}
N 1020 800 1030 800 {}
N 1020 830 1020 850 {}
N 1020 850 1020 870 {}
N 1020 900 1030 900 {}
N 1020 930 1020 1060 {}
N 1020 930 1030 930 {}
N 1020 1060 1520 1060 {}
N 1030 550 1030 595 {}
N 1030 595 1100 595 {}
N 1030 770 1030 800 {}
N 1030 900 1030 930 {}
N 1160 -60 1160 0 {}
N 1160 -60 1180 -60 {}
N 1160 0 1160 60 {}
N 1160 60 1180 60 {}
N 1220 -120 1220 -90 {}
N 1220 -90 1230 -90 {}
N 1220 -60 1230 -60 {}
N 1220 -30 1220 0 {}
N 1220 0 1220 30 {}
N 1220 60 1230 60 {}
N 1220 90 1220 120 {}
N 1220 90 1230 90 {}
N 1220 230 1220 440 {}
N 1220 470 1300 470 {}
N 1220 500 1220 610 {}
N 1220 610 1300 610 {}
N 1230 -90 1230 -60 {}
N 1230 60 1230 90 {}
N 1300 800 1320 800 {}
N 1360 740 1360 770 {}
N 1360 740 1520 740 {}
N 1360 770 1370 770 {}
N 1360 800 1370 800 {}
N 1360 830 1360 850 {}
N 1360 850 1520 850 {}
N 1370 770 1370 800 {}
N 1460 800 1480 800 {}
N 1460 900 1480 900 {}
N 1460 1000 1480 1000 {}
N 1520 740 1520 770 {}
N 1520 770 1530 770 {}
N 1520 800 1530 800 {}
N 1520 830 1520 850 {}
N 1520 850 1520 870 {}
N 1520 850 1600 850 {}
N 1520 900 1530 900 {}
N 1520 930 1520 945 {}
N 1520 945 1520 970 {}
N 1520 1000 1530 1000 {}
N 1520 1030 1520 1060 {}
N 1520 1030 1530 1030 {}
N 1530 770 1530 800 {}
N 1530 900 1530 1000 {}
N 1530 1000 1530 1030 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPC1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNC1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=MPC2
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=MNC2
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -60 0 0 {name=MPD1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=MND1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -60 0 0 {name=MPD2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 0 {name=MND2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -60 0 0 {name=MPP
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 0 {name=MNP
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MPB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MNB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=CBOOT
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 280 0 0 {name=MHC
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 410 0 0 {name=MHGP
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 530 0 0 {name=MHGN
l=0.6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 410 0 0 {name=MHU
l=0.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 550 0 0 {name=MHRP
l=0.5u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 550 0 0 {name=MHRN
l=0.6u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 1200 470 0 0 {name=QU
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 900 0 0 {name=MNN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 800 0 0 {name=MPN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1000 0 0 {name=MNN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MPS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MNS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 890 0 0 {name=MPE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MND
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=MNE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 740 940 0 0 {name=QD
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 800 0 0 {name=MPK1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MNK1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPK2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNK2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -100 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -100 -300 0 0 {name=p2 lab=A}
C {opin.sym} 1300 610 0 0 {name=p3 lab=Y}
C {iopin.sym} -100 -260 0 0 {name=p4 lab=VDD}
C {iopin.sym} -100 -240 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 500 0 0 1 {name=l3 sig_type=std_logic lab=d1}
C {lab_pin.sym} 740 0 0 1 {name=l4 sig_type=std_logic lab=d2}
C {lab_pin.sym} 980 0 0 1 {name=l5 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1220 0 0 1 {name=l6 sig_type=std_logic lab=pab}
C {lab_pin.sym} -60 -120 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 120 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 390 0 1 {name=l46 sig_type=std_logic lab=plate}
C {lab_pin.sym} 0 480 0 1 {name=l9 sig_type=std_logic lab=pa}
C {lab_pin.sym} 220 230 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 280 0 0 {name=l11 sig_type=std_logic lab=g}
C {lab_pin.sym} 320 470 0 0 {name=l12 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 470 0 1 {name=l13 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 600 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 410 0 0 {name=l15 sig_type=std_logic lab=pab}
C {lab_pin.sym} 660 470 0 1 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} 760 550 0 0 {name=l17 sig_type=std_logic lab=g}
C {lab_pin.sym} 900 595 0 1 {name=l18 sig_type=std_logic lab=na}
C {lab_pin.sym} 960 550 0 0 {name=l19 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1100 595 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 230 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 470 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 330 0 1 {name=l23 sig_type=std_logic lab=na}
C {lab_pin.sym} 180 945 0 0 {name=l24 sig_type=std_logic lab=n4}
C {lab_pin.sym} -40 800 0 0 {name=l25 sig_type=std_logic lab=ck}
C {lab_pin.sym} 120 800 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 900 0 0 {name=l27 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 1000 0 0 {name=l28 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 845 0 0 {name=l29 sig_type=std_logic lab=n6}
C {lab_pin.sym} 300 850 0 1 {name=l30 sig_type=std_logic lab=nd}
C {lab_pin.sym} 360 890 0 0 {name=l31 sig_type=std_logic lab=yb}
C {lab_pin.sym} 520 1000 0 0 {name=l32 sig_type=std_logic lab=yb}
C {lab_pin.sym} 640 940 0 1 {name=l33 sig_type=std_logic lab=n2}
C {lab_pin.sym} 760 880 0 1 {name=l34 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 940 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 850 0 0 {name=l36 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1020 850 0 1 {name=l37 sig_type=std_logic lab=yb}
C {lab_pin.sym} -60 740 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 1060 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 850 0 1 {name=l40 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1520 945 0 0 {name=l41 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1300 800 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1460 800 0 0 {name=l43 sig_type=std_logic lab=A}
C {lab_pin.sym} 1460 900 0 0 {name=l44 sig_type=std_logic lab=A}
C {lab_pin.sym} 1460 1000 0 0 {name=l45 sig_type=std_logic lab=ck}
