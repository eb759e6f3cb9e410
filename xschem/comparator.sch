v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-tail comparator} 0 -720 0 0 0.5 0.5 {}
T {clk low precharges dp and dn to vdd and holds outp and outn at ground through M9 and M10.
clk high lets the pair discharge dp and dn, and the latch decides once they have fallen.} 0 -670 0 0 0.25 0.25 {}
T {clock inverter} 200 -520 0 0 0.2 0.2 {}
T {wire} 275 -335 0 0 0.2 0.2 {}
T {precharge, small} 360 -245 0 0 0.2 0.2 {}
T {input pair, wide and
long for offset} 340 -85 0 0 0.2 0.2 {}
T {long tail limits the
first-stage current} 440 182 0 0 0.2 0.2 {}
T {wire} 165 52 0 0 0.2 0.2 {}
T {wire} 165 272 0 0 0.2 0.2 {}
T {wire} 255 112 0 0 0.2 0.2 {}
T {integration capacitance, sets noise} 640 -230 0 0 0.2 0.2 {}
T {as C10} 735 45 0 0 0.2 0.2 {}
T {wire} 815 -135 0 0 0.2 0.2 {}
T {wire} 815 2 0 0 0.2 0.2 {}
T {latch supply gated by dp, hands over early where the PMOS
threshold is low and the tail sits high (fast)} 1000 -580 0 0 0.2 0.2 {}
T {cross-coupled, cuts the
losing side's supply} 850 -375 0 0 0.2 0.2 {}
T {output reset and latch input, long so that the
outputs stay low until dp/dn have fallen 0.2 to 0.35 V} 1010 -185 0 0 0.2 0.2 {}
T {wire} 1235 -348 0 0 0.2 0.2 {}
T {latch tail, sets the handover where the
PMOS threshold is high (slow, cold)} 1460 -580 0 0 0.2 0.2 {}
T {wire} 1615 -348 0 0 0.2 0.2 {}
T {latch, small so that the outputs
leave ground soon after the handover} 1680 -380 0 0 0.2 0.2 {}
T {latch, small for
the same reason} 1720 -200 0 0 0.2 0.2 {}
T {wire} 1965 -248 0 0 0.2 0.2 {}
T {as M15} 1180 -10 0 0 0.2 0.2 {}
T {as M17} 1040 135 0 0 0.2 0.2 {}
T {as M9} 1010 240 0 0 0.2 0.2 {}
T {wire} 1235 112 0 0 0.2 0.2 {}
T {as M5} 1590 100 0 0 0.2 0.2 {}
T {as M7} 1720 260 0 0 0.2 0.2 {}
T {wire} 1965 212 0 0 0.2 0.2 {}
N 0 -260 100 -260 {lab=clk}
N 100 -260 240 -260 {lab=clk}
N 240 -260 660 -260 {lab=clk}
N 240 -260 240 -160 {lab=clk}
N 240 -160 280 -160 {lab=clk}
N 660 -260 660 -160 {lab=clk}
N 660 -160 620 -160 {lab=clk}
N 100 -440 100 -340 {lab=clk}
N 100 -340 100 -260 {lab=clk}
N 140 -410 140 -390 {lab=clkb}
N 140 -390 140 -370 {lab=clkb}
N 140 -390 200 -390 {lab=clkb}
N 200 -390 260 -390 {lab=clkb}
N 0 0 150 0 {lab=inp}
N 150 0 280 0 {lab=inp}
N 0 220 150 220 {lab=inn}
N 150 220 680 220 {lab=inn}
N 680 220 680 0 {lab=inn}
N 680 0 620 0 {lab=inn}
N 320 30 320 60 {lab=tail}
N 320 60 400 60 {lab=tail}
N 400 60 580 60 {lab=tail}
N 580 30 580 60 {lab=tail}
N 400 60 400 90 {lab=tail}
N 320 60 240 60 {lab=tail}
N 320 -130 320 -100 {lab=dp}
N 320 -100 320 -30 {lab=dp}
N 320 -100 720 -100 {lab=dp}
N 720 -100 800 -100 {lab=dp}
N 800 -100 980 -100 {lab=dp}
N 980 -100 980 -250 {lab=dp}
N 980 -250 980 -450 {lab=dp}
N 980 -450 1060 -450 {lab=dp}
N 980 -250 1160 -250 {lab=dp}
N 580 -130 580 -50 {lab=dn}
N 580 -50 580 -30 {lab=dn}
N 580 -50 720 -50 {lab=dn}
N 720 -50 800 -50 {lab=dn}
N 800 -50 920 -50 {lab=dn}
N 920 -50 920 10 {lab=dn}
N 920 10 1060 10 {lab=dn}
N 920 10 920 210 {lab=dn}
N 920 210 1160 210 {lab=dn}
N 1100 -420 1100 -400 {lab=ap}
N 1100 -400 1100 -380 {lab=ap}
N 1100 -400 1220 -400 {lab=ap}
N 1500 -420 1500 -400 {lab=top}
N 1500 -400 1500 -380 {lab=top}
N 1500 -400 1600 -400 {lab=top}
N 1100 -320 1100 -300 {lab=outp}
N 1500 -320 1500 -300 {lab=outp}
N 1200 -280 1200 -300 {lab=outp}
N 1830 -280 1830 -300 {lab=outp}
N 1100 -300 1200 -300 {lab=outp}
N 1200 -300 1500 -300 {lab=outp}
N 1500 -300 1830 -300 {lab=outp}
N 1830 -300 1950 -300 {lab=outp}
N 1950 -300 2110 -300 {lab=outp}
N 1100 40 1100 60 {lab=an}
N 1100 60 1100 80 {lab=an}
N 1100 60 1220 60 {lab=an}
N 1100 140 1100 160 {lab=outn}
N 1500 140 1500 160 {lab=outn}
N 1200 180 1200 160 {lab=outn}
N 1830 180 1830 160 {lab=outn}
N 1100 160 1200 160 {lab=outn}
N 1200 160 1500 160 {lab=outn}
N 1500 160 1830 160 {lab=outn}
N 1830 160 1950 160 {lab=outn}
N 1950 160 2110 160 {lab=outn}
N 140 -470 140 -490 {lab=vdd}
N 140 -440 160 -440 {lab=vdd}
N 140 -310 140 -290 {lab=vss}
N 140 -340 160 -340 {lab=vss}
N 260 -330 260 -310 {lab=vss}
N 320 -190 320 -210 {lab=vdd}
N 320 -160 340 -160 {lab=vdd}
N 580 -190 580 -210 {lab=vdd}
N 580 -160 560 -160 {lab=vdd}
N 320 0 340 0 {lab=vss}
N 580 0 560 0 {lab=vss}
N 360 120 340 120 {lab=clk}
N 400 150 400 170 {lab=vss}
N 400 120 420 120 {lab=vss}
N 240 120 240 140 {lab=vss}
N 150 60 150 80 {lab=vss}
N 150 280 150 300 {lab=vss}
N 720 -160 720 -180 {lab=vss}
N 800 -160 800 -180 {lab=vss}
N 720 10 720 30 {lab=vss}
N 800 10 800 30 {lab=vss}
N 1100 -480 1100 -500 {lab=vdd}
N 1100 -450 1120 -450 {lab=vdd}
N 1100 -350 1120 -350 {lab=vdd}
N 1060 -350 1040 -350 {lab=outn}
N 1220 -340 1220 -320 {lab=vss}
N 1500 -480 1500 -500 {lab=vdd}
N 1500 -450 1520 -450 {lab=vdd}
N 1460 -450 1440 -450 {lab=clkb}
N 1600 -340 1600 -320 {lab=vss}
N 1500 -350 1520 -350 {lab=vdd}
N 1460 -350 1440 -350 {lab=outn}
N 1200 -220 1200 -200 {lab=vss}
N 1200 -250 1220 -250 {lab=vss}
N 1790 -250 1770 -250 {lab=outn}
N 1830 -220 1830 -200 {lab=vss}
N 1830 -250 1850 -250 {lab=vss}
N 1950 -240 1950 -220 {lab=vss}
N 1100 -20 1100 -40 {lab=vdd}
N 1100 10 1120 10 {lab=vdd}
N 1100 110 1120 110 {lab=vdd}
N 1060 110 1040 110 {lab=outp}
N 1220 120 1220 140 {lab=vss}
N 1500 80 1500 60 {lab=top}
N 1500 110 1520 110 {lab=vdd}
N 1460 110 1440 110 {lab=outp}
N 1200 240 1200 260 {lab=vss}
N 1200 210 1220 210 {lab=vss}
N 1790 210 1770 210 {lab=outp}
N 1830 240 1830 260 {lab=vss}
N 1830 210 1850 210 {lab=vss}
N 1950 220 1950 240 {lab=vss}
C {ipin.sym} 0 0 0 0 {name=P1 lab=inp}
C {ipin.sym} 0 220 0 0 {name=P2 lab=inn}
C {ipin.sym} 0 -260 0 0 {name=P3 lab=clk}
C {opin.sym} 2110 -300 0 0 {name=P4 lab=outp}
C {opin.sym} 2110 160 0 0 {name=P5 lab=outn}
C {iopin.sym} 0 -560 0 0 {name=P6 lab=vdd}
C {iopin.sym} 0 360 0 0 {name=P7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.7u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 1 {name=M2 l=0.7u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 120 0 0 {name=M0 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 1 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -450 0 0 {name=M11 l=0.6u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -350 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 110 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1810 -250 0 0 {name=M7 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1810 210 0 0 {name=M8 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -250 0 0 {name=M9 l=3u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 210 0 0 {name=M10 l=3u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -450 0 0 {name=M15 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 10 0 0 {name=M16 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -350 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 110 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -440 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -340 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 -130 2 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 -20 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1950 -270 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1950 190 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 90 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1600 -370 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 260 -360 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 150 30 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 150 250 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1220 -370 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1220 90 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 -130 2 0 {name=C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 -20 0 0 {name=C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_wire.sym} 200 -390 0 0 {name=l1 lab=clkb}
C {lab_wire.sym} 400 60 0 0 {name=l2 lab=tail}
C {lab_wire.sym} 720 -100 0 0 {name=l3 lab=dp}
C {lab_wire.sym} 720 -50 0 0 {name=l4 lab=dn}
C {lab_wire.sym} 1100 -400 0 0 {name=l5 lab=ap}
C {lab_wire.sym} 1500 -400 0 0 {name=l6 lab=top}
C {lab_wire.sym} 1100 60 0 0 {name=l7 lab=an}
C {lab_pin.sym} 140 -490 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 160 -440 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 140 -290 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 160 -340 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 260 -310 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 320 -210 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 340 -160 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 580 -210 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 560 -160 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 340 120 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 400 170 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 240 140 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 150 80 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 150 300 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 720 -180 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 800 -180 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 720 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 800 30 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1100 -500 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1120 -450 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1120 -350 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1040 -350 0 0 {name=l32 lab=outn}
C {lab_pin.sym} 1220 -320 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1500 -500 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1520 -450 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1440 -450 0 0 {name=l36 lab=clkb}
C {lab_pin.sym} 1600 -320 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1520 -350 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1440 -350 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 1200 -200 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1220 -250 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1770 -250 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 1830 -200 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1850 -250 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1950 -220 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1100 -40 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1120 10 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1120 110 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1040 110 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 1220 140 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1500 60 0 1 {name=l51 lab=top}
C {lab_pin.sym} 1520 110 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1440 110 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 1200 260 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1220 210 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1770 210 0 0 {name=l56 lab=outp}
C {lab_pin.sym} 1830 260 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1850 210 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1950 240 0 1 {name=l59 lab=vss}
