v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* latch.sch : ring rail pair sampling latch
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=g}
C {opin.sym} -400 -480 0 0 {name=p4 lab=q}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=pd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MPH l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 -560 0 1 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 -530 0 0 {name=l3 sig_type=std_logic lab=vh}
C {lab_pin.sym} 220 -560 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {shared pd header; a floating rail draws nothing asleep} 280 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -560 0 0 {name=MP1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -590 0 0 {name=l5 sig_type=std_logic lab=vh}
C {lab_pin.sym} 600 -560 0 1 {name=l6 sig_type=std_logic lab=dp}
C {lab_pin.sym} 640 -530 0 0 {name=l7 sig_type=std_logic lab=ap}
C {lab_pin.sym} 640 -560 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {wide: rises early on a falling rail} 700 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -560 0 0 {name=MN1p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -590 0 0 {name=l9 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1020 -560 0 1 {name=l10 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1060 -530 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -560 0 0 {name=l12 sig_type=std_logic lab=vss}
T {narrow: skewed, 0.15 V rail low} 1120 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -560 0 0 {name=MC1p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -590 0 0 {name=l13 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1440 -560 0 1 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1480 -530 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -560 0 0 {name=l16 sig_type=std_logic lab=vss}
T {ap low in pd} 1540 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 0 {name=MP1n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l17 sig_type=std_logic lab=vh}
C {lab_pin.sym} 180 -340 0 1 {name=l18 sig_type=std_logic lab=dn}
C {lab_pin.sym} 220 -310 0 0 {name=l19 sig_type=std_logic lab=an}
C {lab_pin.sym} 220 -340 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {twin, rails load alike} 280 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -340 0 0 {name=MN1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -370 0 0 {name=l21 sig_type=std_logic lab=an}
C {lab_pin.sym} 600 -340 0 1 {name=l22 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 -310 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -340 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -340 0 0 {name=MC1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -370 0 0 {name=l25 sig_type=std_logic lab=an}
C {lab_pin.sym} 1020 -340 0 1 {name=l26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 -310 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -340 0 0 {name=l28 sig_type=std_logic lab=vss}
T {an low in pd} 1120 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -340 0 0 {name=MNGn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -370 0 0 {name=l29 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1440 -340 0 1 {name=l30 sig_type=std_logic lab=g}
C {lab_pin.sym} 1480 -310 0 0 {name=l31 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1480 -340 0 0 {name=l32 sig_type=std_logic lab=vss}
T {g on top: the held node never sees the input} 1540 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=MNAn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l33 sig_type=std_logic lab=sn}
C {lab_pin.sym} 180 -120 0 1 {name=l34 sig_type=std_logic lab=an}
C {lab_pin.sym} 220 -90 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -120 0 0 {name=l36 sig_type=std_logic lab=vss}
T {set stack, sets the decision time} 280 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -120 0 0 {name=MNXn l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -150 0 0 {name=l37 sig_type=std_logic lab=yn}
C {lab_pin.sym} 600 -120 0 1 {name=l38 sig_type=std_logic lab=yp}
C {lab_pin.sym} 640 -90 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -120 0 0 {name=l40 sig_type=std_logic lab=vss}
T {hold pair, acts only while g is low} 700 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -120 0 0 {name=MPGn l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -150 0 0 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 -120 0 1 {name=l42 sig_type=std_logic lab=g}
C {lab_pin.sym} 1060 -90 0 0 {name=l43 sig_type=std_logic lab=un}
C {lab_pin.sym} 1060 -120 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {pull-up only releases: small} 1120 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -120 0 0 {name=MPAn l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -150 0 0 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1440 -120 0 1 {name=l46 sig_type=std_logic lab=an}
C {lab_pin.sym} 1480 -90 0 0 {name=l47 sig_type=std_logic lab=un}
C {lab_pin.sym} 1480 -120 0 0 {name=l48 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPXn l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l49 sig_type=std_logic lab=un}
C {lab_pin.sym} 180 100 0 1 {name=l50 sig_type=std_logic lab=yp}
C {lab_pin.sym} 220 130 0 0 {name=l51 sig_type=std_logic lab=yn}
C {lab_pin.sym} 220 100 0 0 {name=l52 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=MNGp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l53 sig_type=std_logic lab=yp}
C {lab_pin.sym} 600 100 0 1 {name=l54 sig_type=std_logic lab=g}
C {lab_pin.sym} 640 130 0 0 {name=l55 sig_type=std_logic lab=sp}
C {lab_pin.sym} 640 100 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=MNAp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 0 {name=l57 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1020 100 0 1 {name=l58 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1060 130 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 100 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 100 0 0 {name=MNXp l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 70 0 0 {name=l61 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1440 100 0 1 {name=l62 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1480 130 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MPGp l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 320 0 1 {name=l66 sig_type=std_logic lab=g}
C {lab_pin.sym} 220 350 0 0 {name=l67 sig_type=std_logic lab=up}
C {lab_pin.sym} 220 320 0 0 {name=l68 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 320 0 0 {name=MPAp l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 320 0 1 {name=l70 sig_type=std_logic lab=ap}
C {lab_pin.sym} 640 350 0 0 {name=l71 sig_type=std_logic lab=up}
C {lab_pin.sym} 640 320 0 0 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=MPXp l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l73 sig_type=std_logic lab=up}
C {lab_pin.sym} 1020 320 0 1 {name=l74 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1060 350 0 0 {name=l75 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1060 320 0 0 {name=l76 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 320 0 0 {name=MNFp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 290 0 0 {name=l77 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1440 320 0 1 {name=l78 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1480 350 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 320 0 0 {name=l80 sig_type=std_logic lab=vss}
T {pd pulls yp low, so q is low} 1540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MNFn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l81 sig_type=std_logic lab=yn}
C {lab_pin.sym} 180 540 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 570 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 540 0 0 {name=l84 sig_type=std_logic lab=vss}
T {off twin, yn loads as yp} 280 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 540 0 0 {name=MPBp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 510 0 0 {name=l85 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 540 0 1 {name=l86 sig_type=std_logic lab=yp}
C {lab_pin.sym} 640 570 0 0 {name=l87 sig_type=std_logic lab=bp}
C {lab_pin.sym} 640 540 0 0 {name=l88 sig_type=std_logic lab=vdda}
T {buffer keeps the q load off the core} 700 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 540 0 0 {name=MNBp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 510 0 0 {name=l89 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1020 540 0 1 {name=l90 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1060 570 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 540 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 540 0 0 {name=MPOp l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 510 0 0 {name=l93 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1440 540 0 1 {name=l94 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1480 570 0 0 {name=l95 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 540 0 0 {name=l96 sig_type=std_logic lab=vdda}
T {drives the wire} 1540 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MNOp l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} 180 760 0 1 {name=l98 sig_type=std_logic lab=bp}
C {lab_pin.sym} 220 790 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 760 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 760 0 0 {name=MPBn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 730 0 0 {name=l101 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 760 0 1 {name=l102 sig_type=std_logic lab=yn}
C {lab_pin.sym} 640 790 0 0 {name=l103 sig_type=std_logic lab=bn}
C {lab_pin.sym} 640 760 0 0 {name=l104 sig_type=std_logic lab=vdda}
T {twin buffer} 700 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 760 0 0 {name=MNBn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 730 0 0 {name=l105 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1020 760 0 1 {name=l106 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1060 790 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 760 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 760 0 0 {name=MPOn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 730 0 0 {name=l109 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1440 760 0 1 {name=l110 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1480 790 0 0 {name=l111 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1480 760 0 0 {name=l112 sig_type=std_logic lab=vdda}
T {unloaded twin: same Miller on yn} 1540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=MNOn l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 950 0 0 {name=l113 sig_type=std_logic lab=qd}
C {lab_pin.sym} 180 980 0 1 {name=l114 sig_type=std_logic lab=bn}
C {lab_pin.sym} 220 1010 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 980 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 980 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 950 0 0 {name=l117 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 1010 0 0 {name=l118 sig_type=std_logic lab=vss}
T {wire to the logic, estimate} 700 920 0 0 0.2 0.2 {}
