v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK PHASES} 140 -260 0 0 0.4 0.4 {}
T {BOOTSTRAP} 140 340 0 0 0.4 0.4 {}
T {PULL-DOWN} 140 700 0 0 0.4 0.4 {}
T {OUTPUT HOLD} 140 1220 0 0 0.4 0.4 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=A}
C {opin.sym} -200 -220 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPC1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -70 0 1 {name=p6 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 180 -100 0 0 {name=p7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -130 0 1 {name=p8 sig_type=std_logic lab=VDD}
N 220 -100 250 -100 {lab=VDD}
C {lab_pin.sym} 250 -100 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNC1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=p10 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 180 100 0 0 {name=p11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 130 0 1 {name=p12 sig_type=std_logic lab=VSS}
N 220 100 250 100 {lab=VSS}
C {lab_pin.sym} 250 100 0 1 {name=p13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPC2
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -70 0 1 {name=p14 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 -100 0 0 {name=p15 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 -130 0 1 {name=p16 sig_type=std_logic lab=VDD}
N 420 -100 450 -100 {lab=VDD}
C {lab_pin.sym} 450 -100 0 1 {name=p17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNC2
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 1 {name=p18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 100 0 0 {name=p19 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 130 0 1 {name=p20 sig_type=std_logic lab=VSS}
N 420 100 450 100 {lab=VSS}
C {lab_pin.sym} 450 100 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPD1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -70 0 1 {name=p22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 -100 0 0 {name=p23 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 -130 0 1 {name=p24 sig_type=std_logic lab=VDD}
N 620 -100 650 -100 {lab=VDD}
C {lab_pin.sym} 650 -100 0 1 {name=p25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MND1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 1 {name=p26 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 100 0 0 {name=p27 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 130 0 1 {name=p28 sig_type=std_logic lab=VSS}
N 620 100 650 100 {lab=VSS}
C {lab_pin.sym} 650 100 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPD2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -70 0 1 {name=p30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 780 -100 0 0 {name=p31 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 -130 0 1 {name=p32 sig_type=std_logic lab=VDD}
N 820 -100 850 -100 {lab=VDD}
C {lab_pin.sym} 850 -100 0 1 {name=p33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MND2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 1 {name=p34 sig_type=std_logic lab=d2}
C {lab_pin.sym} 780 100 0 0 {name=p35 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 130 0 1 {name=p36 sig_type=std_logic lab=VSS}
N 820 100 850 100 {lab=VSS}
C {lab_pin.sym} 850 100 0 1 {name=p37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MPP
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -70 0 1 {name=p38 sig_type=std_logic lab=pa}
C {lab_pin.sym} 980 -100 0 0 {name=p39 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1020 -130 0 1 {name=p40 sig_type=std_logic lab=VDD}
N 1020 -100 1050 -100 {lab=VDD}
C {lab_pin.sym} 1050 -100 0 1 {name=p41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNP
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 70 0 1 {name=p42 sig_type=std_logic lab=pa}
C {lab_pin.sym} 980 100 0 0 {name=p43 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1020 130 0 1 {name=p44 sig_type=std_logic lab=VSS}
N 1020 100 1050 100 {lab=VSS}
C {lab_pin.sym} 1050 100 0 1 {name=p45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -70 0 1 {name=p46 sig_type=std_logic lab=pab}
C {lab_pin.sym} 1180 -100 0 0 {name=p47 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1220 -130 0 1 {name=p48 sig_type=std_logic lab=VDD}
N 1220 -100 1250 -100 {lab=VDD}
C {lab_pin.sym} 1250 -100 0 1 {name=p49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 1 {name=p50 sig_type=std_logic lab=pab}
C {lab_pin.sym} 1180 100 0 0 {name=p51 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1220 130 0 1 {name=p52 sig_type=std_logic lab=VSS}
N 1220 100 1250 100 {lab=VSS}
C {lab_pin.sym} 1250 100 0 1 {name=p53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CBOOT
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 470 0 1 {name=p54 sig_type=std_logic lab=plate}
C {lab_pin.sym} 200 530 0 1 {name=p55 sig_type=std_logic lab=pa}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=MHC
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 530 0 1 {name=p56 sig_type=std_logic lab=na}
C {lab_pin.sym} 380 500 0 0 {name=p57 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 470 0 1 {name=p58 sig_type=std_logic lab=VDD}
N 420 500 450 500 {lab=na}
C {lab_pin.sym} 450 500 0 1 {name=p59 sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MHGP
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 1 {name=p60 sig_type=std_logic lab=g}
C {lab_pin.sym} 580 400 0 0 {name=p61 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 370 0 1 {name=p62 sig_type=std_logic lab=na}
N 620 400 650 400 {lab=na}
C {lab_pin.sym} 650 400 0 1 {name=p63 sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MHGN
l=0.6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 1 {name=p64 sig_type=std_logic lab=g}
C {lab_pin.sym} 580 600 0 0 {name=p65 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 630 0 1 {name=p66 sig_type=std_logic lab=VSS}
N 620 600 650 600 {lab=VSS}
C {lab_pin.sym} 650 600 0 1 {name=p67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MHU
l=0.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 530 0 1 {name=p68 sig_type=std_logic lab=nb}
C {lab_pin.sym} 780 500 0 0 {name=p69 sig_type=std_logic lab=pab}
C {lab_pin.sym} 820 470 0 1 {name=p70 sig_type=std_logic lab=na}
N 820 500 850 500 {lab=na}
C {lab_pin.sym} 850 500 0 1 {name=p71 sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MHRP
l=0.5u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 430 0 1 {name=p72 sig_type=std_logic lab=Y}
C {lab_pin.sym} 980 400 0 0 {name=p73 sig_type=std_logic lab=g}
C {lab_pin.sym} 1020 370 0 1 {name=p74 sig_type=std_logic lab=nb}
N 1020 400 1050 400 {lab=na}
C {lab_pin.sym} 1050 400 0 1 {name=p75 sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MHRN
l=0.6u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 1 {name=p76 sig_type=std_logic lab=nb}
C {lab_pin.sym} 980 600 0 0 {name=p77 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020 630 0 1 {name=p78 sig_type=std_logic lab=Y}
N 1020 600 1050 600 {lab=VSS}
C {lab_pin.sym} 1050 600 0 1 {name=p79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 500 0 0 {name=QU
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 1220 470 0 1 {name=p80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=p81 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 530 0 1 {name=p82 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1220 500 0 1 {name=p83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 830 0 1 {name=p84 sig_type=std_logic lab=nd}
C {lab_pin.sym} 180 800 0 0 {name=p85 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 770 0 1 {name=p86 sig_type=std_logic lab=VDD}
N 220 800 250 800 {lab=VDD}
C {lab_pin.sym} 250 800 0 1 {name=p87 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MNN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 970 0 1 {name=p88 sig_type=std_logic lab=nd}
C {lab_pin.sym} 180 1000 0 0 {name=p89 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 1030 0 1 {name=p90 sig_type=std_logic lab=n4}
N 220 1000 250 1000 {lab=VSS}
C {lab_pin.sym} 250 1000 0 1 {name=p91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 830 0 1 {name=p92 sig_type=std_logic lab=nd}
C {lab_pin.sym} 380 800 0 0 {name=p93 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 770 0 1 {name=p94 sig_type=std_logic lab=VDD}
N 420 800 450 800 {lab=VDD}
C {lab_pin.sym} 450 800 0 1 {name=p95 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MNN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1070 0 1 {name=p96 sig_type=std_logic lab=n4}
C {lab_pin.sym} 380 1100 0 0 {name=p97 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 1130 0 1 {name=p98 sig_type=std_logic lab=VSS}
N 420 1100 450 1100 {lab=VSS}
C {lab_pin.sym} 450 1100 0 1 {name=p99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 830 0 1 {name=p100 sig_type=std_logic lab=yb}
C {lab_pin.sym} 580 800 0 0 {name=p101 sig_type=std_logic lab=Y}
C {lab_pin.sym} 620 770 0 1 {name=p102 sig_type=std_logic lab=VDD}
N 620 800 650 800 {lab=VDD}
C {lab_pin.sym} 650 800 0 1 {name=p103 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 1 {name=p104 sig_type=std_logic lab=yb}
C {lab_pin.sym} 580 1000 0 0 {name=p105 sig_type=std_logic lab=Y}
C {lab_pin.sym} 620 1030 0 1 {name=p106 sig_type=std_logic lab=VSS}
N 620 1000 650 1000 {lab=VSS}
C {lab_pin.sym} 650 1000 0 1 {name=p107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MPD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 730 0 1 {name=p108 sig_type=std_logic lab=n6}
C {lab_pin.sym} 780 700 0 0 {name=p109 sig_type=std_logic lab=nd}
C {lab_pin.sym} 820 670 0 1 {name=p110 sig_type=std_logic lab=VDD}
N 820 700 850 700 {lab=VDD}
C {lab_pin.sym} 850 700 0 1 {name=p111 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 850 0 0 {name=MPE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 880 0 1 {name=p112 sig_type=std_logic lab=n2}
C {lab_pin.sym} 780 850 0 0 {name=p113 sig_type=std_logic lab=yb}
C {lab_pin.sym} 820 820 0 1 {name=p114 sig_type=std_logic lab=n6}
N 820 850 850 850 {lab=VDD}
C {lab_pin.sym} 850 850 0 1 {name=p115 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MND
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 970 0 1 {name=p116 sig_type=std_logic lab=n2}
C {lab_pin.sym} 980 1000 0 0 {name=p117 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1020 1030 0 1 {name=p118 sig_type=std_logic lab=VSS}
N 1020 1000 1050 1000 {lab=VSS}
C {lab_pin.sym} 1050 1000 0 1 {name=p119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1150 0 0 {name=MNE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1120 0 1 {name=p120 sig_type=std_logic lab=n2}
C {lab_pin.sym} 980 1150 0 0 {name=p121 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1020 1180 0 1 {name=p122 sig_type=std_logic lab=VSS}
N 1020 1150 1050 1150 {lab=VSS}
C {lab_pin.sym} 1050 1150 0 1 {name=p123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=QD
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 1220 870 0 1 {name=p124 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1180 900 0 0 {name=p125 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 930 0 1 {name=p126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=p127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MPK1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1330 0 1 {name=p128 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 1300 0 0 {name=p129 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 1270 0 1 {name=p130 sig_type=std_logic lab=VDD}
N 220 1300 250 1300 {lab=VDD}
C {lab_pin.sym} 250 1300 0 1 {name=p131 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MNK1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1470 0 1 {name=p132 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 1500 0 0 {name=p133 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 1530 0 1 {name=p134 sig_type=std_logic lab=n7}
N 220 1500 250 1500 {lab=VSS}
C {lab_pin.sym} 250 1500 0 1 {name=p135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MPK2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1330 0 1 {name=p136 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 1300 0 0 {name=p137 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 1270 0 1 {name=p138 sig_type=std_logic lab=VDD}
N 420 1300 450 1300 {lab=VDD}
C {lab_pin.sym} 450 1300 0 1 {name=p139 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1650 0 0 {name=MNK2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1620 0 1 {name=p140 sig_type=std_logic lab=n7}
C {lab_pin.sym} 380 1650 0 0 {name=p141 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 1680 0 1 {name=p142 sig_type=std_logic lab=VSS}
N 420 1650 450 1650 {lab=VSS}
C {lab_pin.sym} 450 1650 0 1 {name=p143 sig_type=std_logic lab=VSS}
