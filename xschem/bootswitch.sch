v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/bootswitch.py, do not edit} -200 -700 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p100 lab=vin}
C {iopin.sym} -200 -370 0 0 {name=p101 lab=top}
C {iopin.sym} -200 -340 0 0 {name=p102 lab=grp}
C {ipin.sym} -200 -310 0 0 {name=p103 lab=smp}
C {ipin.sym} -200 -280 0 0 {name=p104 lab=hold}
C {ipin.sym} -200 -250 0 0 {name=p105 lab=vcm}
C {iopin.sym} -200 -220 0 0 {name=p106 lab=vdd}
C {iopin.sym} -200 -190 0 0 {name=p107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=vin}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {4.5u: carries most of the width, its charge goes to vin and mid} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=top}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {1.5u: its channel charge lands on top; 3u gave HD3 -72 dBc at fast} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M3 l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {1u long: lower Vth near vcm} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 100 0 0 {name=C1 model=cap_cmim w=9.0e-6 l=9.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 70 0 0 {name=l13 lab=boost}
C {lab_pin.sym} 980 130 0 0 {name=l14 lab=base}
T {9x9 um, about 120 fF} 1020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 1260 130 0 0 {name=l17 lab=boost}
C {lab_pin.sym} 1260 100 0 0 {name=l18 lab=boost}
T {recharges C1 in hold} 1280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l19 lab=base}
C {lab_pin.sym} 1480 100 0 0 {name=l20 lab=smpb}
C {lab_pin.sym} 1520 130 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l23 lab=boost}
C {lab_pin.sym} 180 300 0 0 {name=l24 lab=turn}
C {lab_pin.sym} 220 330 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 220 300 0 0 {name=l26 lab=boost}
T {C1 onto gate in track} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=M7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l27 lab=boost}
C {lab_pin.sym} 440 300 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 480 330 0 0 {name=l29 lab=turn}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=boost}
T {weak, parks M6 off in hold} 500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l31 lab=turn}
C {lab_pin.sym} 700 300 0 0 {name=l32 lab=smp}
C {lab_pin.sym} 740 330 0 0 {name=l33 lab=base}
C {lab_pin.sym} 740 300 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 300 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l35 lab=vin}
C {lab_pin.sym} 960 300 0 0 {name=l36 lab=gate}
C {lab_pin.sym} 1000 330 0 0 {name=l37 lab=base}
C {lab_pin.sym} 1000 300 0 0 {name=l38 lab=vss}
T {C1 bottom to vin} 1020 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 270 0 0 {name=l39 lab=gate}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1260 330 0 0 {name=l41 lab=clamp}
C {lab_pin.sym} 1260 300 0 0 {name=l42 lab=vss}
T {keeps M11 below vdd} 1280 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l43 lab=clamp}
C {lab_pin.sym} 1480 300 0 0 {name=l44 lab=smpb}
C {lab_pin.sym} 1520 330 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l47 lab=smpb}
C {lab_pin.sym} 180 500 0 0 {name=l48 lab=smp}
C {lab_pin.sym} 220 530 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 500 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 470 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 440 500 0 0 {name=l52 lab=smp}
C {lab_pin.sym} 480 530 0 0 {name=l53 lab=smpb}
C {lab_pin.sym} 480 500 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 470 0 0 {name=l55 lab=vin}
C {lab_pin.sym} 700 500 0 0 {name=l56 lab=gate}
C {lab_pin.sym} 740 530 0 0 {name=l57 lab=grp}
C {lab_pin.sym} 740 500 0 0 {name=l58 lab=vss}
T {0.5u: group of 18 units (0.17 pF) settles before top at slow, little gate load} 760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 500 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 980 470 0 0 {name=l59 lab=gate}
C {lab_pin.sym} 980 530 0 0 {name=l60 lab=vss}
T {wire} 1020 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 500 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 470 0 0 {name=l61 lab=top}
C {lab_pin.sym} 1240 530 0 0 {name=l62 lab=vss}
T {wire} 1280 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 500 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l63 lab=mid}
C {lab_pin.sym} 1500 530 0 0 {name=l64 lab=vss}
T {wire} 1540 440 0 0 0.2 0.2 {}
