v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate driver} 0 -340 0 0 0.5 0.5 {}
T {Break-before-make. Each switch turns on only once the other two are off.} 0 -290 0 0 0.25 0.25 {}
T {NAND3 to ref_b, 0.3u PMOS and 0.5u NMOS,
small because they drive only gates} 300 -120 0 0 0.2 0.2 {}
T {NAND3 to gnd_b, same sizes} 300 380 0 0 0.2 0.2 {}
T {NAND3 to cm_b, same sizes} 300 980 0 0 0.2 0.2 {}
T {0.5u / 0.3u inverter,
drives M2 and the next inverter} 860 400 0 0 0.2 0.2 {}
T {same sizes, gnd_off back
to the ref and cm NAND3s} 1100 800 0 0 0.2 0.2 {}
T {0.5u / 0.3u inverter,
drives M3 and the next inverter} 860 1200 0 0 0.2 0.2 {}
T {same sizes, cm_off back
to the ref and gnd NAND3s} 1100 1600 0 0 0.2 0.2 {}
T {1u, 3k at slow near vref} 1120 20 0 0 0.2 0.2 {}
T {0.5u, 2k at slow} 1120 520 0 0 0.2 0.2 {}
T {faster from vref down to vcm} 1120 1120 0 0 0.2 0.2 {}
T {2u/0.25u, 4.8k at slow,
10 nA at fast} 1120 1296 0 0 0.2 0.2 {}
T {wire} 1715 750 0 0 0.2 0.2 {}
N 620 60 1380 60 {lab=ref_b}
N 620 560 780 560 {lab=gnd_b}
N 820 560 900 560 {lab=gnd_on}
N 900 560 1380 560 {lab=gnd_on}
N 900 560 900 760 {lab=gnd_on}
N 900 760 980 760 {lab=gnd_on}
N 1020 760 1060 760 {lab=gnd_off}
N 620 1160 700 1160 {lab=cm_b}
N 700 1160 1380 1160 {lab=cm_b}
N 700 1160 700 1360 {lab=cm_b}
N 700 1360 780 1360 {lab=cm_b}
N 820 1360 900 1360 {lab=cm_on}
N 900 1360 1380 1360 {lab=cm_on}
N 900 1360 900 1560 {lab=cm_on}
N 900 1560 980 1560 {lab=cm_on}
N 1020 1560 1060 1560 {lab=cm_off}
N 1420 30 1420 -80 {lab=vref}
N 1420 90 1420 120 {lab=out}
N 1420 120 1600 120 {lab=out}
N 1420 530 1420 500 {lab=out}
N 1420 500 1600 500 {lab=out}
N 1420 1190 1420 1260 {lab=out}
N 1420 1260 1420 1330 {lab=out}
N 1420 1260 1600 1260 {lab=out}
N 1600 120 1600 500 {lab=out}
N 1600 500 1600 700 {lab=out}
N 1600 700 1600 1260 {lab=out}
N 1600 700 1700 700 {lab=out}
N 1700 700 1800 700 {lab=out}
N 1420 1390 1420 1700 {lab=vcm}
N 1420 1130 1420 1110 {lab=vcm}
N 1420 60 1440 60 {lab=vdd}
N 1420 1160 1440 1160 {lab=vdd}
N 1420 590 1420 610 {lab=vss}
N 1420 560 1440 560 {lab=vss}
N 1420 1360 1440 1360 {lab=vss}
N 1700 760 1700 780 {lab=vss}
N 220 30 220 60 {lab=ref_b}
N 420 30 420 60 {lab=ref_b}
N 620 30 620 60 {lab=ref_b}
N 220 60 420 60 {lab=ref_b}
N 420 60 620 60 {lab=ref_b}
N 220 60 220 90 {lab=ref_b}
N 220 150 220 170 {lab=r1}
N 220 230 220 250 {lab=r2}
N 0 90 180 90 {lab=sel_ref}
N 180 0 180 90 {lab=sel_ref}
N 180 90 180 120 {lab=sel_ref}
N 380 0 360 0 {lab=cm_off}
N 180 200 160 200 {lab=cm_off}
N 580 0 560 0 {lab=gnd_off}
N 180 280 160 280 {lab=gnd_off}
N 220 -30 220 -50 {lab=vdd}
N 420 -30 420 -50 {lab=vdd}
N 620 -30 620 -50 {lab=vdd}
N 220 0 240 0 {lab=vdd}
N 420 0 440 0 {lab=vdd}
N 620 0 640 0 {lab=vdd}
N 220 310 220 330 {lab=vss}
N 220 120 240 120 {lab=vss}
N 220 200 240 200 {lab=vss}
N 220 280 240 280 {lab=vss}
N 220 530 220 560 {lab=gnd_b}
N 420 530 420 560 {lab=gnd_b}
N 620 530 620 560 {lab=gnd_b}
N 220 560 420 560 {lab=gnd_b}
N 420 560 620 560 {lab=gnd_b}
N 220 560 220 590 {lab=gnd_b}
N 220 650 220 670 {lab=g1}
N 220 730 220 750 {lab=g2}
N 0 590 180 590 {lab=sel_gnd}
N 180 500 180 590 {lab=sel_gnd}
N 180 590 180 620 {lab=sel_gnd}
N 380 500 360 500 {lab=ref_b}
N 180 700 160 700 {lab=ref_b}
N 580 500 560 500 {lab=cm_off}
N 180 780 160 780 {lab=cm_off}
N 220 470 220 450 {lab=vdd}
N 420 470 420 450 {lab=vdd}
N 620 470 620 450 {lab=vdd}
N 220 500 240 500 {lab=vdd}
N 420 500 440 500 {lab=vdd}
N 620 500 640 500 {lab=vdd}
N 220 810 220 830 {lab=vss}
N 220 620 240 620 {lab=vss}
N 220 700 240 700 {lab=vss}
N 220 780 240 780 {lab=vss}
N 780 500 780 560 {lab=gnd_b}
N 780 560 780 620 {lab=gnd_b}
N 820 530 820 560 {lab=gnd_on}
N 820 560 820 590 {lab=gnd_on}
N 820 470 820 450 {lab=vdd}
N 820 500 840 500 {lab=vdd}
N 820 650 820 670 {lab=vss}
N 820 620 840 620 {lab=vss}
N 980 700 980 760 {lab=gnd_on}
N 980 760 980 820 {lab=gnd_on}
N 1020 730 1020 760 {lab=gnd_off}
N 1020 760 1020 790 {lab=gnd_off}
N 1020 670 1020 650 {lab=vdd}
N 1020 700 1040 700 {lab=vdd}
N 1020 850 1020 870 {lab=vss}
N 1020 820 1040 820 {lab=vss}
N 220 1130 220 1160 {lab=cm_b}
N 420 1130 420 1160 {lab=cm_b}
N 620 1130 620 1160 {lab=cm_b}
N 220 1160 420 1160 {lab=cm_b}
N 420 1160 620 1160 {lab=cm_b}
N 220 1160 220 1190 {lab=cm_b}
N 220 1250 220 1270 {lab=c1}
N 220 1330 220 1350 {lab=c2}
N 0 1190 180 1190 {lab=sel_cm}
N 180 1100 180 1190 {lab=sel_cm}
N 180 1190 180 1220 {lab=sel_cm}
N 380 1100 360 1100 {lab=ref_b}
N 180 1300 160 1300 {lab=ref_b}
N 580 1100 560 1100 {lab=gnd_off}
N 180 1380 160 1380 {lab=gnd_off}
N 220 1070 220 1050 {lab=vdd}
N 420 1070 420 1050 {lab=vdd}
N 620 1070 620 1050 {lab=vdd}
N 220 1100 240 1100 {lab=vdd}
N 420 1100 440 1100 {lab=vdd}
N 620 1100 640 1100 {lab=vdd}
N 220 1410 220 1430 {lab=vss}
N 220 1220 240 1220 {lab=vss}
N 220 1300 240 1300 {lab=vss}
N 220 1380 240 1380 {lab=vss}
N 780 1300 780 1360 {lab=cm_b}
N 780 1360 780 1420 {lab=cm_b}
N 820 1330 820 1360 {lab=cm_on}
N 820 1360 820 1390 {lab=cm_on}
N 820 1270 820 1250 {lab=vdd}
N 820 1300 840 1300 {lab=vdd}
N 820 1450 820 1470 {lab=vss}
N 820 1420 840 1420 {lab=vss}
N 980 1500 980 1560 {lab=cm_on}
N 980 1560 980 1620 {lab=cm_on}
N 1020 1530 1020 1560 {lab=cm_off}
N 1020 1560 1020 1590 {lab=cm_off}
N 1020 1470 1020 1450 {lab=vdd}
N 1020 1500 1040 1500 {lab=vdd}
N 1020 1650 1020 1670 {lab=vss}
N 1020 1620 1040 1620 {lab=vss}
C {ipin.sym} 0 90 0 0 {name=p1 lab=sel_ref}
C {ipin.sym} 0 1190 0 0 {name=p2 lab=sel_cm}
C {ipin.sym} 0 590 0 0 {name=p3 lab=sel_gnd}
C {iopin.sym} 1800 700 0 0 {name=p4 lab=out}
C {iopin.sym} 1420 -80 0 0 {name=p5 lab=vref}
C {iopin.sym} 1420 1700 0 0 {name=p6 lab=vcm}
C {iopin.sym} 0 -200 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 1750 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 560 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1360 0 0 {name=M3 l=0.25u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1160 0 0 {name=M4 l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 820 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1220 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1380 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1420 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1620 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1700 730 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 900 560 0 0 {name=l1 lab=gnd_on}
C {lab_wire.sym} 900 1360 0 0 {name=l2 lab=cm_on}
C {lab_pin.sym} 1060 760 0 1 {name=l3 lab=gnd_off}
C {lab_pin.sym} 1060 1560 0 1 {name=l4 lab=cm_off}
C {lab_pin.sym} 1420 1110 0 1 {name=l5 lab=vcm}
C {lab_pin.sym} 1440 60 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 1440 1160 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1420 610 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1440 560 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1440 1360 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1700 780 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 620 60 0 0 {name=lOUTr lab=ref_b}
C {lab_wire.sym} 220 170 0 0 {name=lS1r lab=r1}
C {lab_wire.sym} 220 250 0 0 {name=lS2r lab=r2}
C {lab_pin.sym} 360 0 0 0 {name=lB1r lab=cm_off}
C {lab_pin.sym} 160 200 0 0 {name=lB2r lab=cm_off}
C {lab_pin.sym} 560 0 0 0 {name=lC1r lab=gnd_off}
C {lab_pin.sym} 160 280 0 0 {name=lC2r lab=gnd_off}
C {lab_pin.sym} 220 -50 0 1 {name=lV1r lab=vdd}
C {lab_pin.sym} 420 -50 0 1 {name=lV2r lab=vdd}
C {lab_pin.sym} 620 -50 0 1 {name=lV3r lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=lV4r lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=lV5r lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=lV6r lab=vdd}
C {lab_pin.sym} 220 330 0 1 {name=lG1r lab=vss}
C {lab_pin.sym} 240 120 0 1 {name=lG2r lab=vss}
C {lab_pin.sym} 240 200 0 1 {name=lG3r lab=vss}
C {lab_pin.sym} 240 280 0 1 {name=lG4r lab=vss}
C {lab_wire.sym} 620 560 0 0 {name=lOUTg lab=gnd_b}
C {lab_wire.sym} 220 670 0 0 {name=lS1g lab=g1}
C {lab_wire.sym} 220 750 0 0 {name=lS2g lab=g2}
C {lab_pin.sym} 360 500 0 0 {name=lB1g lab=ref_b}
C {lab_pin.sym} 160 700 0 0 {name=lB2g lab=ref_b}
C {lab_pin.sym} 560 500 0 0 {name=lC1g lab=cm_off}
C {lab_pin.sym} 160 780 0 0 {name=lC2g lab=cm_off}
C {lab_pin.sym} 220 450 0 1 {name=lV1g lab=vdd}
C {lab_pin.sym} 420 450 0 1 {name=lV2g lab=vdd}
C {lab_pin.sym} 620 450 0 1 {name=lV3g lab=vdd}
C {lab_pin.sym} 240 500 0 1 {name=lV4g lab=vdd}
C {lab_pin.sym} 440 500 0 1 {name=lV5g lab=vdd}
C {lab_pin.sym} 640 500 0 1 {name=lV6g lab=vdd}
C {lab_pin.sym} 220 830 0 1 {name=lG1g lab=vss}
C {lab_pin.sym} 240 620 0 1 {name=lG2g lab=vss}
C {lab_pin.sym} 240 700 0 1 {name=lG3g lab=vss}
C {lab_pin.sym} 240 780 0 1 {name=lG4g lab=vss}
C {lab_pin.sym} 820 450 0 1 {name=lV1g1 lab=vdd}
C {lab_pin.sym} 840 500 0 1 {name=lV2g1 lab=vdd}
C {lab_pin.sym} 820 670 0 1 {name=lG1g1 lab=vss}
C {lab_pin.sym} 840 620 0 1 {name=lG2g1 lab=vss}
C {lab_pin.sym} 1020 650 0 1 {name=lV1g2 lab=vdd}
C {lab_pin.sym} 1040 700 0 1 {name=lV2g2 lab=vdd}
C {lab_pin.sym} 1020 870 0 1 {name=lG1g2 lab=vss}
C {lab_pin.sym} 1040 820 0 1 {name=lG2g2 lab=vss}
C {lab_wire.sym} 620 1160 0 0 {name=lOUTc lab=cm_b}
C {lab_wire.sym} 220 1270 0 0 {name=lS1c lab=c1}
C {lab_wire.sym} 220 1350 0 0 {name=lS2c lab=c2}
C {lab_pin.sym} 360 1100 0 0 {name=lB1c lab=ref_b}
C {lab_pin.sym} 160 1300 0 0 {name=lB2c lab=ref_b}
C {lab_pin.sym} 560 1100 0 0 {name=lC1c lab=gnd_off}
C {lab_pin.sym} 160 1380 0 0 {name=lC2c lab=gnd_off}
C {lab_pin.sym} 220 1050 0 1 {name=lV1c lab=vdd}
C {lab_pin.sym} 420 1050 0 1 {name=lV2c lab=vdd}
C {lab_pin.sym} 620 1050 0 1 {name=lV3c lab=vdd}
C {lab_pin.sym} 240 1100 0 1 {name=lV4c lab=vdd}
C {lab_pin.sym} 440 1100 0 1 {name=lV5c lab=vdd}
C {lab_pin.sym} 640 1100 0 1 {name=lV6c lab=vdd}
C {lab_pin.sym} 220 1430 0 1 {name=lG1c lab=vss}
C {lab_pin.sym} 240 1220 0 1 {name=lG2c lab=vss}
C {lab_pin.sym} 240 1300 0 1 {name=lG3c lab=vss}
C {lab_pin.sym} 240 1380 0 1 {name=lG4c lab=vss}
C {lab_pin.sym} 820 1250 0 1 {name=lV1c1 lab=vdd}
C {lab_pin.sym} 840 1300 0 1 {name=lV2c1 lab=vdd}
C {lab_pin.sym} 820 1470 0 1 {name=lG1c1 lab=vss}
C {lab_pin.sym} 840 1420 0 1 {name=lG2c1 lab=vss}
C {lab_pin.sym} 1020 1450 0 1 {name=lV1c2 lab=vdd}
C {lab_pin.sym} 1040 1500 0 1 {name=lV2c2 lab=vdd}
C {lab_pin.sym} 1020 1670 0 1 {name=lG1c2 lab=vss}
C {lab_pin.sym} 1040 1620 0 1 {name=lG2c2 lab=vss}
