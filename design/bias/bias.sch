v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias    Constant-gm reference, tail bias and vcm} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vssa}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {diode of the 2 uA branch, L 2 um for matching to M2} 60 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M2
l=2u
w=6u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {three fingers of M1, 6 uA into vbn} 60 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M3
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {tail reference, 2u/2u at 6 uA,
the 10u/2u tails copy it five times} 60 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M4
l=2u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l14 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {four fingers of M3 at a third of its current} 60 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1
w=0.5u
l=220u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 370 0 0 {name=l17 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 0 430 0 0 {name=l18 sig_type=std_logic lab=vssa}
T {sets gm of M3, 220 um at 0.5 um is 113 kohm,
chosen for 6.1 uA in M3 at tt} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M5
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l20 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l21 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l22 sig_type=std_logic lab=vdda}
T {weak pull-up, 0.75 uA once running} 660 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M6
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l23 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l26 sig_type=std_logic lab=vssa}
T {pulls su low once vbn is up} 660 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M7
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l28 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l29 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 620 0 0 1 {name=l30 sig_type=std_logic lab=vssa}
T {start-up, draws current from vbp into vbn
while both branches are off} 660 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 -400 0 0 {name=R2
w=1u
l=58u
model=rhigh
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l31 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l32 sig_type=std_logic lab=vcm}
T {82 kohm each, 41 kohm source, 20 uA at 3.3 V} 1240 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 -200 0 0 {name=R3
w=1u
l=58u
model=rhigh
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l33 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l34 sig_type=std_logic lab=vssa}
T {equal to R2} 1240 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1
w=58u
l=58u
model=cap_cmim
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l35 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {5 pF, absorbs the kick of 15 S3b closing.
Returned to vdda, not vssa, so it offsets
the 7.5 pF of C1b and vcm keeps up with a
slow supply ramp (bottom plate on vdda)} 1240 -20 0 0 0.15 0.15 {}
