C {sg13g2_pr/sg13_hv_nmos.sym} 80 1320 0 0 {name=MPD
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 100 1290 100 1270 {lab=x}
C {devices/lab_pin.sym} 100 1270 3 0 {name=l105 sig_type=std_logic lab=x}
N 100 1350 100 1370 {lab=vssa}
C {devices/lab_pin.sym} 100 1370 1 0 {name=l106 sig_type=std_logic lab=vssa}
N 60 1320 40 1320 {lab=pd}
C {devices/lab_pin.sym} 40 1320 0 0 {name=l107 sig_type=std_logic lab=pd}
N 100 1320 120 1320 {lab=vssa}
C {devices/lab_pin.sym} 120 1320 0 1 {name=l108 sig_type=std_logic lab=vssa}
T {holds x low in power-down, minimum size: it only beats leakage, and its junction loads x} 130 1330 0 0 0.18 0.18 {}
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator    Auto-zeroed three-stage comparator} 0 -140 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -60 0 0 {name=p1 lab=vdda}
N 0 -60 0 -40 {lab=vdda}
C {devices/lab_pin.sym} 0 -40 1 0 {name=l1 sig_type=std_logic lab=vdda}
C {devices/iopin.sym} 120 -60 0 0 {name=p2 lab=vssa}
N 120 -60 120 -40 {lab=vssa}
C {devices/lab_pin.sym} 120 -40 1 0 {name=l2 sig_type=std_logic lab=vssa}
C {devices/ipin.sym} 240 -60 0 0 {name=p3 lab=vin}
N 240 -60 240 -40 {lab=vin}
C {devices/lab_pin.sym} 240 -40 1 0 {name=l3 sig_type=std_logic lab=vin}
C {devices/ipin.sym} 360 -60 0 0 {name=p4 lab=vref}
N 360 -60 360 -40 {lab=vref}
C {devices/lab_pin.sym} 360 -40 1 0 {name=l4 sig_type=std_logic lab=vref}
C {devices/ipin.sym} 480 -60 0 0 {name=p5 lab=vcm}
N 480 -60 480 -40 {lab=vcm}
C {devices/lab_pin.sym} 480 -40 1 0 {name=l5 sig_type=std_logic lab=vcm}
C {devices/ipin.sym} 600 -60 0 0 {name=p6 lab=vbn}
N 600 -60 600 -40 {lab=vbn}
C {devices/lab_pin.sym} 600 -40 1 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/ipin.sym} 720 -60 0 0 {name=p7 lab=az1}
N 720 -60 720 -40 {lab=az1}
C {devices/lab_pin.sym} 720 -40 1 0 {name=l7 sig_type=std_logic lab=az1}
C {devices/ipin.sym} 840 -60 0 0 {name=p8 lab=az1_n}
N 840 -60 840 -40 {lab=az1_n}
C {devices/lab_pin.sym} 840 -40 1 0 {name=l8 sig_type=std_logic lab=az1_n}
C {devices/ipin.sym} 960 -60 0 0 {name=p9 lab=az2}
N 960 -60 960 -40 {lab=az2}
C {devices/lab_pin.sym} 960 -40 1 0 {name=l9 sig_type=std_logic lab=az2}
C {devices/ipin.sym} 1080 -60 0 0 {name=p10 lab=az2_n}
N 1080 -60 1080 -40 {lab=az2_n}
C {devices/lab_pin.sym} 1080 -40 1 0 {name=l10 sig_type=std_logic lab=az2_n}
C {devices/ipin.sym} 1200 -60 0 0 {name=p11 lab=smp}
N 1200 -60 1200 -40 {lab=smp}
C {devices/lab_pin.sym} 1200 -40 1 0 {name=l11 sig_type=std_logic lab=smp}
C {devices/ipin.sym} 1320 -60 0 0 {name=p12 lab=cmp}
N 1320 -60 1320 -40 {lab=cmp}
C {devices/lab_pin.sym} 1320 -40 1 0 {name=l12 sig_type=std_logic lab=cmp}
C {devices/opin.sym} 1440 -60 0 0 {name=p13 lab=out}
N 1440 -60 1440 -40 {lab=out}
C {devices/ipin.sym} 1560 -60 0 0 {name=p14 lab=pd}
N 1560 -60 1560 -40 {lab=pd}
C {devices/lab_pin.sym} 1560 -40 1 0 {name=l104 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1440 -40 1 0 {name=l13 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 120 0 0 {name=MS1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 100 90 100 70 {lab=vin}
C {devices/lab_pin.sym} 100 70 3 0 {name=l14 sig_type=std_logic lab=vin}
N 100 150 100 170 {lab=cin}
C {devices/lab_pin.sym} 100 170 1 0 {name=l15 sig_type=std_logic lab=cin}
N 60 120 40 120 {lab=smp}
C {devices/lab_pin.sym} 40 120 0 0 {name=l16 sig_type=std_logic lab=smp}
N 100 120 120 120 {lab=vssa}
C {devices/lab_pin.sym} 120 120 0 1 {name=l17 sig_type=std_logic lab=vssa}
T {input switch, NMOS passes 0 to 1.2 V with 0.7 V to spare at ss_cold} 130 130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 120 0 0 {name=MS2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 90 500 70 {lab=vref}
C {devices/lab_pin.sym} 500 70 3 0 {name=l18 sig_type=std_logic lab=vref}
N 500 150 500 170 {lab=cin}
C {devices/lab_pin.sym} 500 170 1 0 {name=l19 sig_type=std_logic lab=cin}
N 460 120 440 120 {lab=cmp}
C {devices/lab_pin.sym} 440 120 0 0 {name=l20 sig_type=std_logic lab=cmp}
N 500 120 520 120 {lab=vssa}
C {devices/lab_pin.sym} 520 120 0 1 {name=l21 sig_type=std_logic lab=vssa}
T {reference switch, sized as S1} 530 130 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 880 120 0 0 {name=C1
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
N 880 90 880 70 {lab=ginv}
C {devices/lab_pin.sym} 880 70 3 0 {name=l22 sig_type=std_logic lab=ginv}
N 880 150 880 170 {lab=cin}
C {devices/lab_pin.sym} 880 170 1 0 {name=l23 sig_type=std_logic lab=cin}
T {0.49 pF, top plate on the floating gate} 910 130 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1280 120 0 0 {name=C1b
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
N 1280 90 1280 70 {lab=gnon}
C {devices/lab_pin.sym} 1280 70 3 0 {name=l24 sig_type=std_logic lab=gnon}
N 1280 150 1280 170 {lab=vssa}
C {devices/lab_pin.sym} 1280 170 1 0 {name=l25 sig_type=std_logic lab=vssa}
T {equal to C1 so both gates see the same injection} 1310 130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 320 0 0 {name=MS3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 100 290 100 270 {lab=po}
C {devices/lab_pin.sym} 100 270 3 0 {name=l26 sig_type=std_logic lab=po}
N 100 350 100 370 {lab=ginv}
C {devices/lab_pin.sym} 100 370 1 0 {name=l27 sig_type=std_logic lab=ginv}
N 60 320 40 320 {lab=az1}
C {devices/lab_pin.sym} 40 320 0 0 {name=l28 sig_type=std_logic lab=az1}
N 100 320 120 320 {lab=vssa}
C {devices/lab_pin.sym} 120 320 0 1 {name=l29 sig_type=std_logic lab=vssa}
T {NMOS half of S3, with the PMOS half conducts near VDDA/2} 130 330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 320 0 0 {name=MS3d
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 290 500 270 {lab=ginv}
C {devices/lab_pin.sym} 500 270 3 0 {name=l30 sig_type=std_logic lab=ginv}
N 500 350 500 370 {lab=ginv}
C {devices/lab_pin.sym} 500 370 1 0 {name=l31 sig_type=std_logic lab=ginv}
N 460 320 440 320 {lab=az1_n}
C {devices/lab_pin.sym} 440 320 0 0 {name=l32 sig_type=std_logic lab=az1_n}
N 500 320 520 320 {lab=vssa}
C {devices/lab_pin.sym} 520 320 0 1 {name=l33 sig_type=std_logic lab=vssa}
T {S3 dummy, half width} 530 330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 320 0 0 {name=MS3p
l=0.4u
w=0.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 290 900 270 {lab=ginv}
C {devices/lab_pin.sym} 900 270 3 0 {name=l34 sig_type=std_logic lab=ginv}
N 900 350 900 370 {lab=po}
C {devices/lab_pin.sym} 900 370 1 0 {name=l35 sig_type=std_logic lab=po}
N 860 320 840 320 {lab=az1_n}
C {devices/lab_pin.sym} 840 320 0 0 {name=l36 sig_type=std_logic lab=az1_n}
N 900 320 920 320 {lab=vdda}
C {devices/lab_pin.sym} 920 320 0 1 {name=l37 sig_type=std_logic lab=vdda}
T {PMOS half of S3, small so that little charge is left to split} 930 330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 320 0 0 {name=MS3pd
l=0.4u
w=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1300 290 1300 270 {lab=ginv}
C {devices/lab_pin.sym} 1300 270 3 0 {name=l38 sig_type=std_logic lab=ginv}
N 1300 350 1300 370 {lab=ginv}
C {devices/lab_pin.sym} 1300 370 1 0 {name=l39 sig_type=std_logic lab=ginv}
N 1260 320 1240 320 {lab=az1}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l40 sig_type=std_logic lab=az1}
N 1300 320 1320 320 {lab=vdda}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l41 sig_type=std_logic lab=vdda}
T {S3p dummy, half width} 1330 330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 520 0 0 {name=MS3b
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 100 490 100 470 {lab=vcm}
C {devices/lab_pin.sym} 100 470 3 0 {name=l42 sig_type=std_logic lab=vcm}
N 100 550 100 570 {lab=gnon}
C {devices/lab_pin.sym} 100 570 1 0 {name=l43 sig_type=std_logic lab=gnon}
N 60 520 40 520 {lab=az1}
C {devices/lab_pin.sym} 40 520 0 0 {name=l44 sig_type=std_logic lab=az1}
N 100 520 120 520 {lab=vssa}
C {devices/lab_pin.sym} 120 520 0 1 {name=l45 sig_type=std_logic lab=vssa}
T {NMOS half of S3b, samples vcm, matches S3} 130 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 520 0 0 {name=MS3bd
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 490 500 470 {lab=gnon}
C {devices/lab_pin.sym} 500 470 3 0 {name=l46 sig_type=std_logic lab=gnon}
N 500 550 500 570 {lab=gnon}
C {devices/lab_pin.sym} 500 570 1 0 {name=l47 sig_type=std_logic lab=gnon}
N 460 520 440 520 {lab=az1_n}
C {devices/lab_pin.sym} 440 520 0 0 {name=l48 sig_type=std_logic lab=az1_n}
N 500 520 520 520 {lab=vssa}
C {devices/lab_pin.sym} 520 520 0 1 {name=l49 sig_type=std_logic lab=vssa}
T {S3b dummy, half width} 530 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 520 0 0 {name=MS3bp
l=0.4u
w=0.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 490 900 470 {lab=gnon}
C {devices/lab_pin.sym} 900 470 3 0 {name=l50 sig_type=std_logic lab=gnon}
N 900 550 900 570 {lab=vcm}
C {devices/lab_pin.sym} 900 570 1 0 {name=l51 sig_type=std_logic lab=vcm}
N 860 520 840 520 {lab=az1_n}
C {devices/lab_pin.sym} 840 520 0 0 {name=l52 sig_type=std_logic lab=az1_n}
N 900 520 920 520 {lab=vdda}
C {devices/lab_pin.sym} 920 520 0 1 {name=l53 sig_type=std_logic lab=vdda}
T {PMOS half of S3b, matches S3p} 930 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 520 0 0 {name=MS3bpd
l=0.4u
w=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1300 490 1300 470 {lab=gnon}
C {devices/lab_pin.sym} 1300 470 3 0 {name=l54 sig_type=std_logic lab=gnon}
N 1300 550 1300 570 {lab=gnon}
C {devices/lab_pin.sym} 1300 570 1 0 {name=l55 sig_type=std_logic lab=gnon}
N 1260 520 1240 520 {lab=az1}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l56 sig_type=std_logic lab=az1}
N 1300 520 1320 520 {lab=vdda}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l57 sig_type=std_logic lab=vdda}
T {S3bp dummy, half width} 1330 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 720 0 0 {name=M1
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 100 690 100 670 {lab=mir}
C {devices/lab_pin.sym} 100 670 3 0 {name=l58 sig_type=std_logic lab=mir}
N 100 750 100 770 {lab=tail}
C {devices/lab_pin.sym} 100 770 1 0 {name=l59 sig_type=std_logic lab=tail}
N 60 720 40 720 {lab=gnon}
C {devices/lab_pin.sym} 40 720 0 0 {name=l60 sig_type=std_logic lab=gnon}
N 100 720 120 720 {lab=vssa}
C {devices/lab_pin.sym} 120 720 0 1 {name=l61 sig_type=std_logic lab=vssa}
T {input pair, wide for gm at 15 uA, L for gain} 130 730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 720 0 0 {name=M2
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 690 500 670 {lab=po}
C {devices/lab_pin.sym} 500 670 3 0 {name=l62 sig_type=std_logic lab=po}
N 500 750 500 770 {lab=tail}
C {devices/lab_pin.sym} 500 770 1 0 {name=l63 sig_type=std_logic lab=tail}
N 460 720 440 720 {lab=ginv}
C {devices/lab_pin.sym} 440 720 0 0 {name=l64 sig_type=std_logic lab=ginv}
N 500 720 520 720 {lab=vssa}
C {devices/lab_pin.sym} 520 720 0 1 {name=l65 sig_type=std_logic lab=vssa}
T {input pair, inverting side} 530 730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 720 0 0 {name=M3
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 690 900 670 {lab=vdda}
C {devices/lab_pin.sym} 900 670 3 0 {name=l66 sig_type=std_logic lab=vdda}
N 900 750 900 770 {lab=mir}
C {devices/lab_pin.sym} 900 770 1 0 {name=l67 sig_type=std_logic lab=mir}
N 860 720 840 720 {lab=mir}
C {devices/lab_pin.sym} 840 720 0 0 {name=l68 sig_type=std_logic lab=mir}
N 900 720 920 720 {lab=vdda}
C {devices/lab_pin.sym} 920 720 0 1 {name=l69 sig_type=std_logic lab=vdda}
T {mirror diode, long for output resistance} 930 730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 720 0 0 {name=M4
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1300 690 1300 670 {lab=vdda}
C {devices/lab_pin.sym} 1300 670 3 0 {name=l70 sig_type=std_logic lab=vdda}
N 1300 750 1300 770 {lab=po}
C {devices/lab_pin.sym} 1300 770 1 0 {name=l71 sig_type=std_logic lab=po}
N 1260 720 1240 720 {lab=mir}
C {devices/lab_pin.sym} 1240 720 0 0 {name=l72 sig_type=std_logic lab=mir}
N 1300 720 1320 720 {lab=vdda}
C {devices/lab_pin.sym} 1320 720 0 1 {name=l73 sig_type=std_logic lab=vdda}
T {mirror output} 1330 730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 920 0 0 {name=M5
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 100 890 100 870 {lab=tail}
C {devices/lab_pin.sym} 100 870 3 0 {name=l74 sig_type=std_logic lab=tail}
N 100 950 100 970 {lab=vssa}
C {devices/lab_pin.sym} 100 970 1 0 {name=l75 sig_type=std_logic lab=vssa}
N 60 920 40 920 {lab=vbn}
C {devices/lab_pin.sym} 40 920 0 0 {name=l76 sig_type=std_logic lab=vbn}
N 100 920 120 920 {lab=vssa}
C {devices/lab_pin.sym} 120 920 0 1 {name=l77 sig_type=std_logic lab=vssa}
T {tail, five bias units, 30 uA} 130 930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 480 920 0 0 {name=C2
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
N 480 890 480 870 {lab=po}
C {devices/lab_pin.sym} 480 870 3 0 {name=l78 sig_type=std_logic lab=po}
N 480 950 480 970 {lab=x}
C {devices/lab_pin.sym} 480 970 1 0 {name=l79 sig_type=std_logic lab=x}
T {0.15 pF, large against the second-stage input} 510 930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 920 0 0 {name=M6
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 890 900 870 {lab=vdda}
C {devices/lab_pin.sym} 900 870 3 0 {name=l80 sig_type=std_logic lab=vdda}
N 900 950 900 970 {lab=y}
C {devices/lab_pin.sym} 900 970 1 0 {name=l81 sig_type=std_logic lab=y}
N 860 920 840 920 {lab=x}
C {devices/lab_pin.sym} 840 920 0 0 {name=l82 sig_type=std_logic lab=x}
N 900 920 920 920 {lab=vdda}
C {devices/lab_pin.sym} 920 920 0 1 {name=l83 sig_type=std_logic lab=vdda}
T {second stage, 11 uA at its trip point, short enough to recover from saturation within the fine step} 930 930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 920 0 0 {name=M7
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1300 890 1300 870 {lab=y}
C {devices/lab_pin.sym} 1300 870 3 0 {name=l84 sig_type=std_logic lab=y}
N 1300 950 1300 970 {lab=vssa}
C {devices/lab_pin.sym} 1300 970 1 0 {name=l85 sig_type=std_logic lab=vssa}
N 1260 920 1240 920 {lab=x}
C {devices/lab_pin.sym} 1240 920 0 0 {name=l86 sig_type=std_logic lab=x}
N 1300 920 1320 920 {lab=vssa}
C {devices/lab_pin.sym} 1320 920 0 1 {name=l87 sig_type=std_logic lab=vssa}
T {second stage pull-down} 1330 930 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 1120 0 0 {name=MS5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 100 1090 100 1070 {lab=y}
C {devices/lab_pin.sym} 100 1070 3 0 {name=l88 sig_type=std_logic lab=y}
N 100 1150 100 1170 {lab=x}
C {devices/lab_pin.sym} 100 1170 1 0 {name=l89 sig_type=std_logic lab=x}
N 60 1120 40 1120 {lab=az2}
C {devices/lab_pin.sym} 40 1120 0 0 {name=l90 sig_type=std_logic lab=az2}
N 100 1120 120 1120 {lab=vssa}
C {devices/lab_pin.sym} 120 1120 0 1 {name=l91 sig_type=std_logic lab=vssa}
T {second-stage auto-zero, passes its trip point} 130 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1120 0 0 {name=MS5d
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 1090 500 1070 {lab=x}
C {devices/lab_pin.sym} 500 1070 3 0 {name=l92 sig_type=std_logic lab=x}
N 500 1150 500 1170 {lab=x}
C {devices/lab_pin.sym} 500 1170 1 0 {name=l93 sig_type=std_logic lab=x}
N 460 1120 440 1120 {lab=az2_n}
C {devices/lab_pin.sym} 440 1120 0 0 {name=l94 sig_type=std_logic lab=az2_n}
N 500 1120 520 1120 {lab=vssa}
C {devices/lab_pin.sym} 520 1120 0 1 {name=l95 sig_type=std_logic lab=vssa}
T {S5 dummy, half width} 530 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1120 0 0 {name=M8
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 1090 900 1070 {lab=vdda}
C {devices/lab_pin.sym} 900 1070 3 0 {name=l96 sig_type=std_logic lab=vdda}
N 900 1150 900 1170 {lab=out}
C {devices/lab_pin.sym} 900 1170 1 0 {name=l97 sig_type=std_logic lab=out}
N 860 1120 840 1120 {lab=y}
C {devices/lab_pin.sym} 840 1120 0 0 {name=l98 sig_type=std_logic lab=y}
N 900 1120 920 1120 {lab=vdda}
C {devices/lab_pin.sym} 920 1120 0 1 {name=l99 sig_type=std_logic lab=vdda}
T {third stage, sized as the second} 930 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1120 0 0 {name=M9
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1300 1090 1300 1070 {lab=out}
C {devices/lab_pin.sym} 1300 1070 3 0 {name=l100 sig_type=std_logic lab=out}
N 1300 1150 1300 1170 {lab=vssa}
C {devices/lab_pin.sym} 1300 1170 1 0 {name=l101 sig_type=std_logic lab=vssa}
N 1260 1120 1240 1120 {lab=y}
C {devices/lab_pin.sym} 1240 1120 0 0 {name=l102 sig_type=std_logic lab=y}
N 1300 1120 1320 1120 {lab=vssa}
C {devices/lab_pin.sym} 1320 1120 0 1 {name=l103 sig_type=std_logic lab=vssa}
T {third stage pull-down} 1330 1130 0 0 0.18 0.18 {}
