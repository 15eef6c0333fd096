v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder_row    One row of 16 ladder units with tap switches} -400 -1900 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=R1
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l1 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l2 sig_type=std_logic lab=bot}
T {15u x 1u, 260 ohm/sq over 1/15 sq is 17.3 ohm,
plus 70 ohm um of heads over 15 um gives 22.0 ohm,
0.39 % sigma per unit from its 15 um2,
256 units 5.6 kohm, 0.26 mW at 1.2 V,
the least that stays above 5 kohm at ff_cold} 40 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=R2
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l3 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l4 sig_type=std_logic lab=t1}
T {equal unit as R1} 40 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=R3
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l5 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l6 sig_type=std_logic lab=t2}
T {equal unit as R1} 40 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -350 0 0 {name=R4
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -380 0 0 {name=l7 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l8 sig_type=std_logic lab=t3}
T {equal unit as R1} 40 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -450 0 0 {name=R5
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -480 0 0 {name=l9 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l10 sig_type=std_logic lab=t4}
T {equal unit as R1} 40 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -550 0 0 {name=R6
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -580 0 0 {name=l11 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 0 -520 0 0 {name=l12 sig_type=std_logic lab=t5}
T {equal unit as R1} 40 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -650 0 0 {name=R7
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -680 0 0 {name=l13 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 0 -620 0 0 {name=l14 sig_type=std_logic lab=t6}
T {equal unit as R1} 40 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -750 0 0 {name=R8
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -780 0 0 {name=l15 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 0 -720 0 0 {name=l16 sig_type=std_logic lab=t7}
T {equal unit as R1} 40 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -850 0 0 {name=R9
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -880 0 0 {name=l17 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 0 -820 0 0 {name=l18 sig_type=std_logic lab=t8}
T {equal unit as R1} 40 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -950 0 0 {name=R10
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -980 0 0 {name=l19 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 0 -920 0 0 {name=l20 sig_type=std_logic lab=t9}
T {equal unit as R1} 40 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -1050 0 0 {name=R11
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -1080 0 0 {name=l21 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 0 -1020 0 0 {name=l22 sig_type=std_logic lab=t10}
T {equal unit as R1} 40 -1060 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -1150 0 0 {name=R12
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -1180 0 0 {name=l23 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 0 -1120 0 0 {name=l24 sig_type=std_logic lab=t11}
T {equal unit as R1} 40 -1160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -1250 0 0 {name=R13
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -1280 0 0 {name=l25 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 0 -1220 0 0 {name=l26 sig_type=std_logic lab=t12}
T {equal unit as R1} 40 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -1350 0 0 {name=R14
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -1380 0 0 {name=l27 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 0 -1320 0 0 {name=l28 sig_type=std_logic lab=t13}
T {equal unit as R1} 40 -1360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -1450 0 0 {name=R15
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -1480 0 0 {name=l29 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 0 -1420 0 0 {name=l30 sig_type=std_logic lab=t14}
T {equal unit as R1} 40 -1460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -1550 0 0 {name=R16
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -1580 0 0 {name=l31 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 -1520 0 0 {name=l32 sig_type=std_logic lab=t15}
T {equal unit as R1} 40 -1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l33 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l34 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l35 sig_type=std_logic lab=ref1}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {2u/0.45u, under 2 kohm at 1.2 V from a 3.0 V gate,
small drain so 16 rows load a line little} 460 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l37 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l38 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l39 sig_type=std_logic lab=ref2}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {fine tap switch as M1} 460 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=M3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l41 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l42 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l43 sig_type=std_logic lab=ref3}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l44 sig_type=std_logic lab=vssa}
T {fine tap switch as M1} 460 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=M4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l45 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l46 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l47 sig_type=std_logic lab=ref4}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l48 sig_type=std_logic lab=vssa}
T {fine tap switch as M1} 460 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -500 0 0 {name=M5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l49 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l50 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l51 sig_type=std_logic lab=ref5}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l52 sig_type=std_logic lab=vssa}
T {fine tap switch as M1} 460 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -600 0 0 {name=M6
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l53 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l54 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l55 sig_type=std_logic lab=ref6}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {fine tap switch as M1} 460 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -700 0 0 {name=M7
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l57 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l58 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l59 sig_type=std_logic lab=ref7}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l60 sig_type=std_logic lab=vssa}
T {fine tap switch as M1} 460 -720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -800 0 0 {name=M8
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l61 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l62 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l63 sig_type=std_logic lab=ref8}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l64 sig_type=std_logic lab=vssa}
T {fine tap switch as M1} 460 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -900 0 0 {name=M9
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l65 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l66 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l67 sig_type=std_logic lab=ref9}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l68 sig_type=std_logic lab=vssa}
T {fine tap switch as M1} 460 -920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -1000 0 0 {name=M10
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l69 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l70 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l71 sig_type=std_logic lab=ref10}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {fine tap switch as M1} 460 -1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -1100 0 0 {name=M11
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1130 0 1 {name=l73 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 380 -1100 0 0 {name=l74 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -1070 0 1 {name=l75 sig_type=std_logic lab=ref11}
C {devices/lab_pin.sym} 420 -1100 0 1 {name=l76 sig_type=std_logic lab=vssa}
T {fine tap switch as M1} 460 -1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -1200 0 0 {name=M12
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1230 0 1 {name=l77 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 380 -1200 0 0 {name=l78 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -1170 0 1 {name=l79 sig_type=std_logic lab=ref12}
C {devices/lab_pin.sym} 420 -1200 0 1 {name=l80 sig_type=std_logic lab=vssa}
T {fine tap switch as M1} 460 -1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -1300 0 0 {name=M13
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1330 0 1 {name=l81 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 380 -1300 0 0 {name=l82 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -1270 0 1 {name=l83 sig_type=std_logic lab=ref13}
C {devices/lab_pin.sym} 420 -1300 0 1 {name=l84 sig_type=std_logic lab=vssa}
T {fine tap switch as M1} 460 -1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -1400 0 0 {name=M14
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1430 0 1 {name=l85 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 380 -1400 0 0 {name=l86 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -1370 0 1 {name=l87 sig_type=std_logic lab=ref14}
C {devices/lab_pin.sym} 420 -1400 0 1 {name=l88 sig_type=std_logic lab=vssa}
T {fine tap switch as M1} 460 -1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -1500 0 0 {name=M15
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1530 0 1 {name=l89 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 380 -1500 0 0 {name=l90 sig_type=std_logic lab=rowsel}
C {devices/lab_pin.sym} 420 -1470 0 1 {name=l91 sig_type=std_logic lab=ref15}
C {devices/lab_pin.sym} 420 -1500 0 1 {name=l92 sig_type=std_logic lab=vssa}
T {fine tap switch as M1} 460 -1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -1700 0 0 {name=M16
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1730 0 1 {name=l93 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 380 -1700 0 0 {name=l94 sig_type=std_logic lab=allow}
C {devices/lab_pin.sym} 420 -1670 0 1 {name=l95 sig_type=std_logic lab=coarse}
C {devices/lab_pin.sym} 420 -1700 0 1 {name=l96 sig_type=std_logic lab=vssa}
T {coarse switch, sized as the fine switches
so each line sees equal loads} 460 -1720 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 -1700 0 0 {name=p1 lab=vssa}
C {devices/iopin.sym} -300 -1640 0 0 {name=p2 lab=bot}
C {devices/iopin.sym} -300 -1580 0 0 {name=p3 lab=top}
C {devices/ipin.sym} -300 -1520 0 0 {name=p4 lab=rowsel}
C {devices/ipin.sym} -300 -1460 0 0 {name=p5 lab=allow}
C {devices/iopin.sym} -300 -1400 0 0 {name=p6 lab=ref1}
C {devices/iopin.sym} -300 -1340 0 0 {name=p7 lab=ref2}
C {devices/iopin.sym} -300 -1280 0 0 {name=p8 lab=ref3}
C {devices/iopin.sym} -300 -1220 0 0 {name=p9 lab=ref4}
C {devices/iopin.sym} -300 -1160 0 0 {name=p10 lab=ref5}
C {devices/iopin.sym} -300 -1100 0 0 {name=p11 lab=ref6}
C {devices/iopin.sym} -300 -1040 0 0 {name=p12 lab=ref7}
C {devices/iopin.sym} -300 -980 0 0 {name=p13 lab=ref8}
C {devices/iopin.sym} -300 -920 0 0 {name=p14 lab=ref9}
C {devices/iopin.sym} -300 -860 0 0 {name=p15 lab=ref10}
C {devices/iopin.sym} -300 -800 0 0 {name=p16 lab=ref11}
C {devices/iopin.sym} -300 -740 0 0 {name=p17 lab=ref12}
C {devices/iopin.sym} -300 -680 0 0 {name=p18 lab=ref13}
C {devices/iopin.sym} -300 -620 0 0 {name=p19 lab=ref14}
C {devices/iopin.sym} -300 -560 0 0 {name=p20 lab=ref15}
C {devices/iopin.sym} -300 -500 0 0 {name=p21 lab=coarse}
C {sg13g2_pr/rppd.sym} -700 -50 0 0 {name=R17
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -700 -80 0 0 {name=l97 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} -700 -20 0 0 {name=l98 sig_type=std_logic lab=bot}
C {sg13g2_pr/rppd.sym} -700 -150 0 0 {name=R18
w=15u
l=1u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -700 -180 0 0 {name=l99 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -700 -120 0 0 {name=l100 sig_type=std_logic lab=top}
T {dummy units at the row ends, each shorted
to its end so no current flows in it} -660 -130 0 0 0.15 0.15 {}
