v {xschem version=3.4.7 file_version=1.2}
T {========================================================
enbuf.sch : enable buffer: power-down, ring reset, logic reset
========================================================} -40 -420 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=en}
C {opin.sym} -40 -270 0 0 {name=p2 lab=pd}
C {opin.sym} -40 -240 0 0 {name=p3 lab=rst}
C {opin.sym} -40 -210 0 0 {name=p4 lab=rstb}
C {opin.sym} -40 -180 0 0 {name=p5 lab=lrst_n}
C {iopin.sym} -40 -150 0 0 {name=p6 lab=vdda}
C {iopin.sym} -40 -120 0 0 {name=p7 lab=vss}
T {pd = not en} 200 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l1 lab=pd}
C {lab_pin.sym} 180 -500 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 -530 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 220 -500 0 1 {name=l4 lab=vdda}
T {6u: loads off at once} 290 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -340 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=pd}
C {lab_pin.sym} 180 -340 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 -310 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -340 0 1 {name=l8 lab=vss}
T {4u: 60 load gates and wire on} 290 -350 0 0 0.2 0.2 {}
T {release delay: five stages from pd, cleared at once by en low} 700 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l9 lab=c1}
C {lab_pin.sym} 680 -500 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 720 -530 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 720 -500 0 1 {name=l12 lab=vdda}
T {0.4u/0.6u chain: 0.3 ns at ff} 790 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -340 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l13 lab=c1}
C {lab_pin.sym} 680 -340 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 720 -310 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 -340 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 1 {name=l17 lab=c2}
C {lab_pin.sym} 1280 -500 0 0 {name=l18 lab=c1}
C {lab_pin.sym} 1320 -530 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1320 -500 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 1 {name=l21 lab=c2}
C {lab_pin.sym} 1780 -500 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1820 -530 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 1820 -500 0 1 {name=l24 lab=vdda}
T {clears: high while en low} 1890 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -340 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 1 {name=l25 lab=c2}
C {lab_pin.sym} 1280 -340 0 0 {name=l26 lab=c1}
C {lab_pin.sym} 1320 -310 0 1 {name=l27 lab=a2}
C {lab_pin.sym} 1320 -340 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l29 lab=a2}
C {lab_pin.sym} 1280 -200 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1320 -170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1320 -200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -500 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -470 0 1 {name=l33 lab=a3}
C {lab_pin.sym} 2280 -500 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 2320 -530 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 2320 -500 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -360 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l37 lab=c3}
C {lab_pin.sym} 2280 -360 0 0 {name=l38 lab=c2}
C {lab_pin.sym} 2320 -390 0 1 {name=l39 lab=a3}
C {lab_pin.sym} 2320 -360 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -200 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l41 lab=c3}
C {lab_pin.sym} 2280 -200 0 0 {name=l42 lab=c2}
C {lab_pin.sym} 2320 -170 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2320 -200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l45 lab=c3}
C {lab_pin.sym} 2780 -200 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 2820 -170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2820 -200 0 1 {name=l48 lab=vss}
T {clears: low while pd high} 2890 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -500 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -470 0 1 {name=l49 lab=c4}
C {lab_pin.sym} 3280 -500 0 0 {name=l50 lab=c3}
C {lab_pin.sym} 3320 -530 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 3320 -500 0 1 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -500 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -470 0 1 {name=l53 lab=c4}
C {lab_pin.sym} 3780 -500 0 0 {name=l54 lab=en}
C {lab_pin.sym} 3820 -530 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 3820 -500 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -340 0 0 {name=M15 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -370 0 1 {name=l57 lab=c4}
C {lab_pin.sym} 3280 -340 0 0 {name=l58 lab=c3}
C {lab_pin.sym} 3320 -310 0 1 {name=l59 lab=a4}
C {lab_pin.sym} 3320 -340 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -200 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=l61 lab=a4}
C {lab_pin.sym} 3280 -200 0 0 {name=l62 lab=en}
C {lab_pin.sym} 3320 -170 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3320 -200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -500 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -470 0 1 {name=l65 lab=a5}
C {lab_pin.sym} 4280 -500 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 4320 -530 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 4320 -500 0 1 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -360 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -330 0 1 {name=l69 lab=c5}
C {lab_pin.sym} 4280 -360 0 0 {name=l70 lab=c4}
C {lab_pin.sym} 4320 -390 0 1 {name=l71 lab=a5}
C {lab_pin.sym} 4320 -360 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -200 0 0 {name=M19 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -230 0 1 {name=l73 lab=c5}
C {lab_pin.sym} 4280 -200 0 0 {name=l74 lab=c4}
C {lab_pin.sym} 4320 -170 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 4320 -200 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -200 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -230 0 1 {name=l77 lab=c5}
C {lab_pin.sym} 4780 -200 0 0 {name=l78 lab=pd}
C {lab_pin.sym} 4820 -170 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 4820 -200 0 1 {name=l80 lab=vss}
T {r0 = nand(en, c5), rstb = not r0, rst = r0 through two stages} 200 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l81 lab=r0}
C {lab_pin.sym} 180 240 0 0 {name=l82 lab=c5}
C {lab_pin.sym} 220 210 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 220 240 0 1 {name=l84 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 240 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l85 lab=r0}
C {lab_pin.sym} 680 240 0 0 {name=l86 lab=en}
C {lab_pin.sym} 720 210 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 720 240 0 1 {name=l88 lab=vdda}
T {4u: asserts the reset at once} 790 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l89 lab=r0}
C {lab_pin.sym} 180 400 0 0 {name=l90 lab=c5}
C {lab_pin.sym} 220 430 0 1 {name=l91 lab=r1}
C {lab_pin.sym} 220 400 0 1 {name=l92 lab=vss}
T {2u: drives both output stages} 290 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l93 lab=r1}
C {lab_pin.sym} 180 540 0 0 {name=l94 lab=en}
C {lab_pin.sym} 220 570 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 220 540 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=M25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l97 lab=rstb}
C {lab_pin.sym} 1180 240 0 0 {name=l98 lab=r0}
C {lab_pin.sym} 1220 210 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 1220 240 0 1 {name=l100 lab=vdda}
T {3u: as slow as r2 and rst together} 1290 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l101 lab=rstb}
C {lab_pin.sym} 1180 400 0 0 {name=l102 lab=r0}
C {lab_pin.sym} 1220 430 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l104 lab=vss}
T {40 reset gates and wire} 1290 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 240 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l105 lab=r2}
C {lab_pin.sym} 1680 240 0 0 {name=l106 lab=r0}
C {lab_pin.sym} 1720 210 0 1 {name=l107 lab=vdda}
C {lab_pin.sym} 1720 240 0 1 {name=l108 lab=vdda}
T {3u: r2 fast, rst-rstb skew small} 1790 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=M28 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l109 lab=r2}
C {lab_pin.sym} 1680 400 0 0 {name=l110 lab=r0}
C {lab_pin.sym} 1720 430 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1720 400 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 240 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l113 lab=rst}
C {lab_pin.sym} 2180 240 0 0 {name=l114 lab=r2}
C {lab_pin.sym} 2220 210 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 2220 240 0 1 {name=l116 lab=vdda}
T {4u: 40 reset gates and wire} 2290 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l117 lab=rst}
C {lab_pin.sym} 2180 400 0 0 {name=l118 lab=r2}
C {lab_pin.sym} 2220 430 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2220 400 0 1 {name=l120 lab=vss}
T {lrst_n = nor(pd, rst), after rst} 2700 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 240 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l121 lab=r3}
C {lab_pin.sym} 2680 240 0 0 {name=l122 lab=pd}
C {lab_pin.sym} 2720 210 0 1 {name=l123 lab=vdda}
C {lab_pin.sym} 2720 240 0 1 {name=l124 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 380 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 410 0 1 {name=l125 lab=lrst_n}
C {lab_pin.sym} 2680 380 0 0 {name=l126 lab=rst}
C {lab_pin.sym} 2720 350 0 1 {name=l127 lab=r3}
C {lab_pin.sym} 2720 380 0 1 {name=l128 lab=vdda}
T {1u: a bridge and wire} 2790 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 540 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 510 0 1 {name=l129 lab=lrst_n}
C {lab_pin.sym} 2680 540 0 0 {name=l130 lab=rst}
C {lab_pin.sym} 2720 570 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2720 540 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 540 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 510 0 1 {name=l133 lab=lrst_n}
C {lab_pin.sym} 3180 540 0 0 {name=l134 lab=pd}
C {lab_pin.sym} 3220 570 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3220 540 0 1 {name=l136 lab=vss}
T {falls at once with pd} 3290 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3700 840 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 3700 810 0 1 {name=l137 lab=c1}
C {lab_pin.sym} 3700 870 0 1 {name=l138 lab=vss}
T {wire} 3760 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3900 840 0 0 {name=C2 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 3900 810 0 1 {name=l139 lab=c2}
C {lab_pin.sym} 3900 870 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4100 840 0 0 {name=C3 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 4100 810 0 1 {name=l141 lab=c3}
C {lab_pin.sym} 4100 870 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4300 840 0 0 {name=C4 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 4300 810 0 1 {name=l143 lab=c4}
C {lab_pin.sym} 4300 870 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4500 840 0 0 {name=C5 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 4500 810 0 1 {name=l145 lab=c5}
C {lab_pin.sym} 4500 870 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4700 840 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 4700 810 0 1 {name=l147 lab=r0}
C {lab_pin.sym} 4700 870 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 840 0 0 {name=C7 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 4900 810 0 1 {name=l149 lab=r2}
C {lab_pin.sym} 4900 870 0 1 {name=l150 lab=vss}
