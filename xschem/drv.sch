v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/drv.py, do not edit} -200 -700 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p100 lab=sel_ref}
C {ipin.sym} -200 -370 0 0 {name=p101 lab=sel_cm}
C {ipin.sym} -200 -340 0 0 {name=p102 lab=sel_gnd}
C {iopin.sym} -200 -310 0 0 {name=p103 lab=out}
C {iopin.sym} -200 -280 0 0 {name=p104 lab=vref}
C {iopin.sym} -200 -250 0 0 {name=p105 lab=vcm}
C {iopin.sym} -200 -220 0 0 {name=p106 lab=vdd}
C {iopin.sym} -200 -190 0 0 {name=p107 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=vref}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=ref_b}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=out}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {1u: 3k at slow near vref} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=out}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=gnd_on}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {0.5u: 2k at slow} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M3 l=0.25u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=out}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=cm_on}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {2u/0.25u: 4.8k at slow, 10 nA at fast} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=M4 l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=vcm}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=cm_b}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=out}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vdd}
T {faster from vref down to vcm} 1020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=l18 lab=sel_ref}
C {lab_pin.sym} 1260 130 0 0 {name=l19 lab=ref_b}
C {lab_pin.sym} 1260 100 0 0 {name=l20 lab=vdd}
T {NAND3 to ref_b} 1280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=cm_off}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=ref_b}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=gnd_off}
C {lab_pin.sym} 220 330 0 0 {name=l27 lab=ref_b}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l29 lab=ref_b}
C {lab_pin.sym} 440 300 0 0 {name=l30 lab=sel_ref}
C {lab_pin.sym} 480 330 0 0 {name=l31 lab=r1}
C {lab_pin.sym} 480 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l33 lab=r1}
C {lab_pin.sym} 700 300 0 0 {name=l34 lab=cm_off}
C {lab_pin.sym} 740 330 0 0 {name=l35 lab=r2}
C {lab_pin.sym} 740 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l37 lab=r2}
C {lab_pin.sym} 960 300 0 0 {name=l38 lab=gnd_off}
C {lab_pin.sym} 1000 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1000 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 300 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l42 lab=sel_gnd}
C {lab_pin.sym} 1260 330 0 0 {name=l43 lab=gnd_b}
C {lab_pin.sym} 1260 300 0 0 {name=l44 lab=vdd}
T {NAND3 to gnd_b} 1280 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=ref_b}
C {lab_pin.sym} 1520 330 0 0 {name=l47 lab=gnd_b}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 180 500 0 0 {name=l50 lab=cm_off}
C {lab_pin.sym} 220 530 0 0 {name=l51 lab=gnd_b}
C {lab_pin.sym} 220 500 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 500 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 470 0 0 {name=l53 lab=gnd_b}
C {lab_pin.sym} 440 500 0 0 {name=l54 lab=sel_gnd}
C {lab_pin.sym} 480 530 0 0 {name=l55 lab=g1}
C {lab_pin.sym} 480 500 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 470 0 0 {name=l57 lab=g1}
C {lab_pin.sym} 700 500 0 0 {name=l58 lab=ref_b}
C {lab_pin.sym} 740 530 0 0 {name=l59 lab=g2}
C {lab_pin.sym} 740 500 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 500 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l61 lab=g2}
C {lab_pin.sym} 960 500 0 0 {name=l62 lab=cm_off}
C {lab_pin.sym} 1000 530 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1000 500 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 500 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 470 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l66 lab=gnd_b}
C {lab_pin.sym} 1260 530 0 0 {name=l67 lab=gnd_on}
C {lab_pin.sym} 1260 500 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l69 lab=gnd_on}
C {lab_pin.sym} 1480 500 0 0 {name=l70 lab=gnd_b}
C {lab_pin.sym} 1520 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 180 700 0 0 {name=l74 lab=gnd_on}
C {lab_pin.sym} 220 730 0 0 {name=l75 lab=gnd_off}
C {lab_pin.sym} 220 700 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 700 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 670 0 0 {name=l77 lab=gnd_off}
C {lab_pin.sym} 440 700 0 0 {name=l78 lab=gnd_on}
C {lab_pin.sym} 480 730 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 480 700 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 700 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 670 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 700 700 0 0 {name=l82 lab=sel_cm}
C {lab_pin.sym} 740 730 0 0 {name=l83 lab=cm_b}
C {lab_pin.sym} 740 700 0 0 {name=l84 lab=vdd}
T {NAND3 to cm_b} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 700 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 960 700 0 0 {name=l86 lab=ref_b}
C {lab_pin.sym} 1000 730 0 0 {name=l87 lab=cm_b}
C {lab_pin.sym} 1000 700 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 700 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 670 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 700 0 0 {name=l90 lab=gnd_off}
C {lab_pin.sym} 1260 730 0 0 {name=l91 lab=cm_b}
C {lab_pin.sym} 1260 700 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l93 lab=cm_b}
C {lab_pin.sym} 1480 700 0 0 {name=l94 lab=sel_cm}
C {lab_pin.sym} 1520 730 0 0 {name=l95 lab=c1}
C {lab_pin.sym} 1520 700 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l97 lab=c1}
C {lab_pin.sym} 180 900 0 0 {name=l98 lab=ref_b}
C {lab_pin.sym} 220 930 0 0 {name=l99 lab=c2}
C {lab_pin.sym} 220 900 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 900 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 870 0 0 {name=l101 lab=c2}
C {lab_pin.sym} 440 900 0 0 {name=l102 lab=gnd_off}
C {lab_pin.sym} 480 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 480 900 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 900 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 700 900 0 0 {name=l106 lab=cm_b}
C {lab_pin.sym} 740 930 0 0 {name=l107 lab=cm_on}
C {lab_pin.sym} 740 900 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 900 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l109 lab=cm_on}
C {lab_pin.sym} 960 900 0 0 {name=l110 lab=cm_b}
C {lab_pin.sym} 1000 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1000 900 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 900 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 870 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l114 lab=cm_on}
C {lab_pin.sym} 1260 930 0 0 {name=l115 lab=cm_off}
C {lab_pin.sym} 1260 900 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l117 lab=cm_off}
C {lab_pin.sym} 1480 900 0 0 {name=l118 lab=cm_on}
C {lab_pin.sym} 1520 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l121 lab=out}
C {lab_pin.sym} 200 1130 0 0 {name=l122 lab=vss}
T {wire} 240 1040 0 0 0.2 0.2 {}
T {Break-before-make. Each switch turns on only once the other two are off.} -200 -600 0 0 0.25 0.25 {}
