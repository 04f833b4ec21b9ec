v {xschem version=3.4.7 file_version=1.2}
T {========================================================
gdrv.sch : bank gate driver, closed by in, opened by ctl
========================================================} -40 -420 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -40 -270 0 0 {name=p2 lab=ctl}
C {opin.sym} -40 -240 0 0 {name=p3 lab=g}
C {ipin.sym} -40 -225 0 0 {name=p6 lab=pd}
C {iopin.sym} -40 -210 0 0 {name=p4 lab=vdda}
C {iopin.sym} -40 -180 0 0 {name=p5 lab=vss}
T {output g = nor(in, sb)} 200 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -480 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l1 lab=p1}
C {lab_pin.sym} 180 -480 0 0 {name=l2 lab=sb}
C {lab_pin.sym} 220 -510 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 220 -480 0 1 {name=l4 lab=vdda}
T {4u: bank B must be open 0.8 ns before its next close at ss} 290 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -310 0 1 {name=l5 lab=g}
C {lab_pin.sym} 180 -340 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=p1}
C {lab_pin.sym} 220 -340 0 1 {name=l8 lab=vdda}
T {4u: with M1, g rises in 0.28 ns at ss} 290 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -190 0 1 {name=l9 lab=g}
C {lab_pin.sym} 180 -160 0 0 {name=l10 lab=in}
C {lab_pin.sym} 220 -130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 -160 0 1 {name=l12 lab=vss}
T {4u: closes 17 gates and wire alone} 290 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l13 lab=g}
C {lab_pin.sym} 680 -160 0 0 {name=l14 lab=sb}
C {lab_pin.sym} 720 -130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 -160 0 1 {name=l16 lab=vss}
T {small: holds g low once closed} 790 -170 0 0 0.2 0.2 {}
T {in buffered twice, so the state never loads in} 1200 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -480 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 1 {name=l17 lab=inb}
C {lab_pin.sym} 1180 -480 0 0 {name=l18 lab=in}
C {lab_pin.sym} 1220 -510 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1220 -480 0 1 {name=l20 lab=vdda}
T {small: off the close path} 1290 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -340 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 1 {name=l21 lab=inb}
C {lab_pin.sym} 1180 -340 0 0 {name=l22 lab=in}
C {lab_pin.sym} 1220 -310 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1220 -340 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -480 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -450 0 1 {name=l25 lab=ind}
C {lab_pin.sym} 1680 -480 0 0 {name=l26 lab=inb}
C {lab_pin.sym} 1720 -510 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 1720 -480 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -340 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 1 {name=l29 lab=ind}
C {lab_pin.sym} 1680 -340 0 0 {name=l30 lab=inb}
C {lab_pin.sym} 1720 -310 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1720 -340 0 1 {name=l32 lab=vss}
T {state s = nor(ind, sb), sb = not(s or (ctl and inb))} 200 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l33 lab=p2}
C {lab_pin.sym} 180 160 0 0 {name=l34 lab=sb}
C {lab_pin.sym} 220 130 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 220 160 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l37 lab=s}
C {lab_pin.sym} 180 300 0 0 {name=l38 lab=ind}
C {lab_pin.sym} 220 270 0 1 {name=l39 lab=p2}
C {lab_pin.sym} 220 300 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l41 lab=s}
C {lab_pin.sym} 180 460 0 0 {name=l42 lab=ind}
C {lab_pin.sym} 220 490 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220 460 0 1 {name=l44 lab=vss}
T {reset by in: in wins} 290 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 460 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l45 lab=s}
C {lab_pin.sym} 680 460 0 0 {name=l46 lab=sb}
C {lab_pin.sym} 720 490 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 460 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l49 lab=p3}
C {lab_pin.sym} 1180 160 0 0 {name=l50 lab=s}
C {lab_pin.sym} 1220 130 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 1220 160 0 1 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l53 lab=sb}
C {lab_pin.sym} 1180 300 0 0 {name=l54 lab=ctl}
C {lab_pin.sym} 1220 270 0 1 {name=l55 lab=p3}
C {lab_pin.sym} 1220 300 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 330 0 1 {name=l57 lab=sb}
C {lab_pin.sym} 1680 300 0 0 {name=l58 lab=inb}
C {lab_pin.sym} 1720 270 0 1 {name=l59 lab=p3}
C {lab_pin.sym} 1720 300 0 1 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 460 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l61 lab=sb}
C {lab_pin.sym} 1180 460 0 0 {name=l62 lab=s}
C {lab_pin.sym} 1220 490 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 460 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 460 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 430 0 1 {name=l65 lab=sb}
C {lab_pin.sym} 1680 460 0 0 {name=l66 lab=ctl}
C {lab_pin.sym} 1720 490 0 1 {name=l67 lab=n1}
C {lab_pin.sym} 1720 460 0 1 {name=l68 lab=vss}
T {set only while in is low} 1790 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l69 lab=n1}
C {lab_pin.sym} 1680 600 0 0 {name=l70 lab=inb}
C {lab_pin.sym} 1720 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1720 600 0 1 {name=l72 lab=vss}
T {1u: sb falls fast once ctl rises} 1790 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -340 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 2200 -370 0 1 {name=l73 lab=inb}
C {lab_pin.sym} 2200 -310 0 1 {name=l74 lab=vss}
T {wire} 2260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -160 0 0 {name=C2 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 2200 -190 0 1 {name=l75 lab=ind}
C {lab_pin.sym} 2200 -130 0 1 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 160 0 0 {name=C3 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 2200 130 0 1 {name=l77 lab=s}
C {lab_pin.sym} 2200 190 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 340 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2200 310 0 1 {name=l79 lab=sb}
C {lab_pin.sym} 2200 370 0 1 {name=l80 lab=vss}
T {power-down closes the bank: a defined state with no static current, where in and ctl are both low and the state element would otherwise hold any level} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 660 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 660 0 0 {name=l90 lab=pd}
C {lab_pin.sym} 1020 630 0 0 {name=l91 lab=s}
C {lab_pin.sym} 1020 690 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1020 660 0 0 {name=l93 lab=vss}
