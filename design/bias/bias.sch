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
C {devices/lab_pin.sym} 580 -400 0 0 {name=l21 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l22 sig_type=std_logic lab=vdda}
T {weak pull-up, 0.75 uA once running,
off in power-down} 660 -420 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M8
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l37 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 620 230 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 580 200 0 0 {name=l39 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 620 200 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {holds M7 off in power-down, minimum size
since M5 is off then} 660 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l42 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 600 0 0 {name=l43 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=vssa}
T {holds vbn and the 15 tails at vssa in power-down,
small since M2 is off then} 60 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M10
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 830 0 1 {name=l46 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l47 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 20 800 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {holds M1 and M2 off in power-down,
small since M4 is off then} 60 780 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 -400 0 0 {name=R2
w=1u
l=58u
model=rhigh
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l31 sig_type=std_logic lab=slow_top}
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
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l34 sig_type=std_logic lab=slow_bot}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=M11
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l50 sig_type=std_logic lab=slow_top}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l51 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {opens the divider in power-down so that vcm falls
to vssa through R3, 0.8 kohm against 82 kohm} 1560 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=M12
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l53 sig_type=std_logic lab=slow_bot}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l55 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {always on, matches M11 so that vcm stays
at half of VDDA} 1560 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1800 -400 0 0 {name=R4
w=1u
l=58u
model=rhigh
body=vssa
spiceprefix=X
b=0
m=10
}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l57 sig_type=std_logic lab=fast_top}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l58 sig_type=std_logic lab=fast_mid}
T {ten of R2 in parallel, a tenth of the slow
divider; time constant on vcm about 55 ns at tt} 1840 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1800 -200 0 0 {name=R5
w=1u
l=58u
model=rhigh
body=vssa
spiceprefix=X
b=0
m=10
}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l59 sig_type=std_logic lab=fast_mid}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l60 sig_type=std_logic lab=fast_bot}
T {ten of R3} 1840 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -600 0 0 {name=M13
l=0.45u
w=6u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l62 sig_type=std_logic lab=fast_top}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l63 sig_type=std_logic lab=boost_n}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {ten of M11, so that fast_mid sits at the
same level as vcm at every corner} 2160 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M14
l=0.45u
w=2u
ng=1
m=10
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l65 sig_type=std_logic lab=fast_bot}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l67 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l68 sig_type=std_logic lab=vssa}
T {ten of M12} 2160 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -300 0 0 {name=M15
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l69 sig_type=std_logic lab=fast_mid}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l70 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l71 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {joins fast_mid to vcm for the pulse, 0.4 kohm;
it opens first, so that neither half acts alone on vcm} 2160 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -600 0 0 {name=M16
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l74 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l75 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2720 -600 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {power-down inverter, minimum size,
it drives three small gates} 2760 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -400 0 0 {name=M17
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -430 0 1 {name=l77 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 2720 -370 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l79 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2720 -400 0 1 {name=l80 sig_type=std_logic lab=vssa}
T {NMOS half of the inverter} 2760 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -200 0 0 {name=M18
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l82 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l83 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {charges C2 within 50 ns of power-down,
so that a short power-down still gives a full pulse} 2760 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2700 0 0 0 {name=R6
w=0.5u
l=300u
model=rhigh
body=vssa
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l85 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l86 sig_type=std_logic lab=pd}
T {times the fast recharge with C2, 0.97 Mohm and 1 pF
give 0.94 us at tt; rhigh, so that the pulse tracks R4
and R5 over the corners} 2740 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2700 200 0 0 {name=C2
w=26u
l=26u
model=cap_cmim
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} 2700 170 0 0 {name=l87 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 2700 230 0 0 {name=l88 sig_type=std_logic lab=vssa}
T {1 pF} 2740 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -600 0 0 {name=M19
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -630 0 1 {name=l89 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3320 -570 0 1 {name=l90 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l91 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 3320 -600 0 1 {name=l92 sig_type=std_logic lab=vdda}
T {NAND of pd_n and timer, fire_n low while awake
and C2 still high; minimum size for its small load} 3360 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -400 0 0 {name=M20
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -430 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3320 -370 0 1 {name=l94 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 3280 -400 0 0 {name=l95 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 3320 -400 0 1 {name=l96 sig_type=std_logic lab=vdda}
T {second PMOS of the NAND} 3360 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -200 0 0 {name=M21
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -230 0 1 {name=l97 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 3320 -170 0 1 {name=l98 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l99 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l100 sig_type=std_logic lab=vssa}
T {NMOS stack of the NAND, 1 um
so that two in series match one PMOS} 3360 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=M22
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l101 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l102 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l103 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {lower device of the stack} 3360 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 200 0 0 {name=M23
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 170 0 1 {name=l105 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3320 230 0 1 {name=l106 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l107 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 3320 200 0 1 {name=l108 sig_type=std_logic lab=vdda}
T {drives the 30 um of gates in M14 and M15
within a few ns} 3360 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 400 0 0 {name=M24
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 370 0 1 {name=l109 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 3320 430 0 1 {name=l110 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3280 400 0 0 {name=l111 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 3320 400 0 1 {name=l112 sig_type=std_logic lab=vssa}
T {NMOS half, half of M23} 3360 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -600 0 0 {name=M25
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -630 0 1 {name=l113 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3920 -570 0 1 {name=l114 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 3880 -600 0 0 {name=l115 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 3920 -600 0 1 {name=l116 sig_type=std_logic lab=vdda}
T {three stages of delay, so that M13 opens after
M14 and M15 and fast_mid rises away from vcm} 3960 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -400 0 0 {name=M26
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -430 0 1 {name=l117 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 3920 -370 0 1 {name=l118 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3880 -400 0 0 {name=l119 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 3920 -400 0 1 {name=l120 sig_type=std_logic lab=vssa}
T {NMOS half, minimum inverter} 3960 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -200 0 0 {name=M27
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -230 0 1 {name=l121 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3920 -170 0 1 {name=l122 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 3880 -200 0 0 {name=l123 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 3920 -200 0 1 {name=l124 sig_type=std_logic lab=vdda}
T {second delay stage, minimum size} 3960 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 0 0 0 {name=M28
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l125 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l126 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l127 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l128 sig_type=std_logic lab=vssa}
T {NMOS half} 3960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 200 0 0 {name=M29
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 170 0 1 {name=l129 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3920 230 0 1 {name=l130 sig_type=std_logic lab=boost_n}
C {devices/lab_pin.sym} 3880 200 0 0 {name=l131 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 3920 200 0 1 {name=l132 sig_type=std_logic lab=vdda}
T {drives the 60 um of gates in M13} 3960 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 400 0 0 {name=M30
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 370 0 1 {name=l133 sig_type=std_logic lab=boost_n}
C {devices/lab_pin.sym} 3920 430 0 1 {name=l134 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3880 400 0 0 {name=l135 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 3920 400 0 1 {name=l136 sig_type=std_logic lab=vssa}
T {NMOS half, half of M29} 3960 380 0 0 0.15 0.15 {}
