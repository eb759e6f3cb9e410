v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampling switch} 0 -880 0 0 0.5 0.5 {}
T {With smp high (track) C1 sits between vin and gate, so M1, M2 and M14 see about vdd above the input.
With smp low C1 recharges to vdd through M4 and M5 while M10 and M11 pull gate to ground.} 0 -830 0 0 0.25 0.25 {}
T {smp inverter M13, M12,
small because it drives
only M5 and M11} 230 -700 0 0 0.2 0.2 {}
T {recharges C1 in hold} 600 -575 0 0 0.2 0.2 {}
T {9x9 um, about 120 fF} 520 -392 0 0 0.2 0.2 {}
T {1u, recharge path
of C1 with M4} 590 -300 0 0 0.2 0.2 {}
T {weak, parks M6 off in hold} 820 -545 0 0 0.2 0.2 {}
T {0.5u, only moves
the gate of M6} 890 -385 0 0 0.2 0.2 {}
T {C1 bottom to vin} 600 -115 0 0 0.2 0.2 {}
T {C1 onto gate in track} 1190 -470 0 0 0.2 0.2 {}
T {keeps M11 below vdd} 1190 -355 0 0 0.2 0.2 {}
T {0.5u, discharges
gate in hold} 1190 -265 0 0 0.2 0.2 {}
T {wire} 1455 -350 0 0 0.2 0.2 {}
T {4.5u, carries most of the width,
its charge goes to vin and mid} 1390 -150 0 0 0.2 0.2 {}
T {1.5u, its channel charge lands on top.
3u gave HD3 of -72 dBc at fast} 1700 -150 0 0 0.2 0.2 {}
T {1u long, lower Vth near vcm} 1620 165 0 0 0.2 0.2 {}
T {wire} 1715 50 0 0 0.2 0.2 {}
T {wire} 1965 50 0 0 0.2 0.2 {}
T {0.5u, the group of 18 units (0.17 pF) settles
before top at slow, little gate load} 1570 300 0 0 0.2 0.2 {}
N 0 0 700 0 {lab=vin}
N 700 0 700 -130 {lab=vin}
N 700 0 1300 0 {lab=vin}
N 1300 0 1470 0 {lab=vin}
N 1300 0 1300 280 {lab=vin}
N 1300 280 1470 280 {lab=vin}
N 1530 0 1600 0 {lab=mid}
N 1600 0 1700 0 {lab=mid}
N 1700 0 1770 0 {lab=mid}
N 1600 0 1600 60 {lab=mid}
N 1830 0 1950 0 {lab=top}
N 1950 0 2100 0 {lab=top}
N 1530 280 2100 280 {lab=grp}
N 0 -500 140 -500 {lab=smp}
N 140 -560 140 -500 {lab=smp}
N 140 -500 140 -440 {lab=smp}
N 180 -530 180 -500 {lab=smpb}
N 180 -500 180 -470 {lab=smpb}
N 180 -500 400 -500 {lab=smpb}
N 400 -500 400 -280 {lab=smpb}
N 400 -280 460 -280 {lab=smpb}
N 500 -530 500 -500 {lab=boost}
N 500 -500 500 -480 {lab=boost}
N 500 -480 500 -450 {lab=boost}
N 500 -560 520 -560 {lab=boost}
N 520 -560 520 -500 {lab=boost}
N 520 -500 500 -500 {lab=boost}
N 500 -480 800 -480 {lab=boost}
N 800 -480 820 -480 {lab=boost}
N 820 -480 1100 -480 {lab=boost}
N 800 -450 820 -450 {lab=boost}
N 820 -450 820 -480 {lab=boost}
N 1100 -480 1120 -480 {lab=boost}
N 1120 -480 1120 -450 {lab=boost}
N 1120 -450 1100 -450 {lab=boost}
N 500 -390 500 -340 {lab=base}
N 500 -340 500 -310 {lab=base}
N 500 -340 700 -340 {lab=base}
N 700 -340 800 -340 {lab=base}
N 700 -340 700 -190 {lab=base}
N 800 -420 800 -410 {lab=turn}
N 800 -410 800 -400 {lab=turn}
N 800 -410 1040 -410 {lab=turn}
N 1040 -410 1040 -450 {lab=turn}
N 1040 -450 1060 -450 {lab=turn}
N 1100 -420 1100 -400 {lab=gate}
N 1100 -400 1100 -370 {lab=gate}
N 1100 -400 1360 -400 {lab=gate}
N 1360 -400 1440 -400 {lab=gate}
N 1360 -400 1360 -660 {lab=gate}
N 1360 -660 760 -660 {lab=gate}
N 760 -660 460 -660 {lab=gate}
N 460 -660 460 -560 {lab=gate}
N 760 -660 760 -450 {lab=gate}
N 1360 -400 1360 -160 {lab=gate}
N 1360 -160 740 -160 {lab=gate}
N 1360 -160 1360 -80 {lab=gate}
N 1360 -80 1500 -80 {lab=gate}
N 1500 -80 1500 -40 {lab=gate}
N 1500 -80 1800 -80 {lab=gate}
N 1800 -80 1800 -40 {lab=gate}
N 1360 -80 1360 200 {lab=gate}
N 1360 200 1500 200 {lab=gate}
N 1500 200 1500 240 {lab=gate}
N 1100 -310 1100 -280 {lab=clamp}
N 1600 90 1620 90 {lab=vss}
N 1560 90 1540 90 {lab=hold}
N 1600 120 1600 140 {lab=vcm}
N 1700 60 1700 80 {lab=vss}
N 1800 0 1800 30 {lab=vss}
N 1950 60 1950 80 {lab=vss}
N 1500 0 1500 30 {lab=vss}
N 1500 280 1500 310 {lab=vss}
N 180 -590 180 -610 {lab=vdd}
N 180 -560 200 -560 {lab=vdd}
N 180 -410 180 -390 {lab=vss}
N 180 -440 200 -440 {lab=vss}
N 500 -590 500 -610 {lab=vdd}
N 500 -250 500 -230 {lab=vss}
N 500 -280 520 -280 {lab=vss}
N 760 -370 740 -370 {lab=smp}
N 800 -370 820 -370 {lab=vss}
N 700 -160 680 -160 {lab=vss}
N 1060 -340 1040 -340 {lab=vdd}
N 1100 -340 1120 -340 {lab=vss}
N 1060 -250 1040 -250 {lab=smpb}
N 1100 -220 1100 -200 {lab=vss}
N 1100 -250 1120 -250 {lab=vss}
N 1440 -340 1440 -320 {lab=vss}
C {ipin.sym} 0 0 0 0 {name=p1 lab=vin}
C {iopin.sym} 2100 0 0 0 {name=p2 lab=top}
C {iopin.sym} 2100 280 0 0 {name=p3 lab=grp}
C {ipin.sym} 0 -500 0 0 {name=p4 lab=smp}
C {ipin.sym} 0 120 0 0 {name=p5 lab=hold}
C {ipin.sym} 0 160 0 0 {name=p6 lab=vcm}
C {iopin.sym} 0 -720 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 400 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -20 3 1 {name=M1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -20 3 1 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 90 0 0 {name=M3 l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 -420 0 0 {name=C1 model=cap_cmim w=9.0e-6 l=9.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -560 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -280 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -450 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -450 0 0 {name=M7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -370 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -160 2 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -340 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -250 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -440 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -560 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 3 1 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 -370 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1950 30 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1700 30 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_wire.sym} 400 -500 0 0 {name=l1 lab=smpb}
C {lab_wire.sym} 820 -480 0 0 {name=l2 lab=boost}
C {lab_wire.sym} 700 -340 0 0 {name=l3 lab=base}
C {lab_wire.sym} 1040 -410 0 0 {name=l4 lab=turn}
C {lab_wire.sym} 1360 -80 0 0 {name=l5 lab=gate}
C {lab_wire.sym} 1100 -280 0 0 {name=l6 lab=clamp}
C {lab_wire.sym} 1600 0 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 1620 90 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1540 90 0 0 {name=l9 lab=hold}
C {lab_pin.sym} 1600 140 0 1 {name=l10 lab=vcm}
C {lab_pin.sym} 1700 80 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1800 30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1950 80 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1500 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1500 310 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 180 -610 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 200 -560 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 180 -390 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 200 -440 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 500 -610 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 500 -230 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 520 -280 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 740 -370 0 0 {name=l23 lab=smp}
C {lab_pin.sym} 820 -370 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 680 -160 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1040 -340 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1120 -340 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1040 -250 0 0 {name=l28 lab=smpb}
C {lab_pin.sym} 1100 -200 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1120 -250 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1440 -320 0 1 {name=l31 lab=vss}
