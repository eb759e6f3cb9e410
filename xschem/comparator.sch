v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen/comparator.py, do not edit} 50 -1000 0 0 0.3 0.3 {}
C {ipin.sym} 50 -900 0 0 {name=P1 lab=inp}
C {ipin.sym} 50 -870 0 0 {name=P2 lab=inn}
C {ipin.sym} 50 -840 0 0 {name=P3 lab=clk}
C {opin.sym} 50 -810 0 0 {name=P4 lab=outp}
C {opin.sym} 50 -780 0 0 {name=P5 lab=outn}
C {iopin.sym} 50 -750 0 0 {name=P6 lab=vdd}
C {iopin.sym} 50 -720 0 0 {name=P7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M1 l=0.7u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=p1 lab=dp}
C {lab_pin.sym} 180 -400 0 0 {name=p2 lab=inp}
C {lab_pin.sym} 220 -370 0 1 {name=p3 lab=tail}
C {lab_pin.sym} 220 -400 0 1 {name=p4 lab=vss}
T {input pair, 24 / 0.7 ng 6} 260 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=M2 l=0.7u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=p5 lab=dn}
C {lab_pin.sym} 480 -400 0 0 {name=p6 lab=inn}
C {lab_pin.sym} 520 -370 0 1 {name=p7 lab=tail}
C {lab_pin.sym} 520 -400 0 1 {name=p8 lab=vss}
T {24 / 0.7 ng 6} 560 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -250 0 0 {name=M0 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -280 0 1 {name=p9 lab=tail}
C {lab_pin.sym} 330 -250 0 0 {name=p10 lab=clk}
C {lab_pin.sym} 370 -220 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 370 -250 0 1 {name=p12 lab=vss}
T {long tail limits the first-stage current, 0.3 / 4} 410 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=p14 lab=clk}
C {lab_pin.sym} 220 -570 0 1 {name=p15 lab=dp}
C {lab_pin.sym} 220 -600 0 1 {name=p16 lab=vdd}
T {precharge, 0.3 / 0.13} 260 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 480 -600 0 0 {name=p18 lab=clk}
C {lab_pin.sym} 520 -570 0 1 {name=p19 lab=dn}
C {lab_pin.sym} 520 -600 0 1 {name=p20 lab=vdd}
T {0.3 / 0.13} 560 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -750 0 0 {name=M11 l=0.6u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -780 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} 980 -750 0 0 {name=p22 lab=clkb}
C {lab_pin.sym} 1020 -720 0 1 {name=p23 lab=top}
C {lab_pin.sym} 1020 -750 0 1 {name=p24 lab=vdd}
T {latch tail, sets the handover where the PMOS threshold is high (slow, cold), 2.4 / 0.6} 1060 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=p25 lab=top}
C {lab_pin.sym} 880 -600 0 0 {name=p26 lab=outn}
C {lab_pin.sym} 920 -570 0 1 {name=p27 lab=outp}
C {lab_pin.sym} 920 -600 0 1 {name=p28 lab=vdd}
T {latch, small so that the outputs leave ground soon after the handover, 0.5 / 0.5} 960 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -600 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -630 0 1 {name=p29 lab=top}
C {lab_pin.sym} 1130 -600 0 0 {name=p30 lab=outp}
C {lab_pin.sym} 1170 -570 0 1 {name=p31 lab=outn}
C {lab_pin.sym} 1170 -600 0 1 {name=p32 lab=vdd}
T {0.5 / 0.5} 1210 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=M7 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=p33 lab=outp}
C {lab_pin.sym} 880 -400 0 0 {name=p34 lab=outn}
C {lab_pin.sym} 920 -370 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 920 -400 0 1 {name=p36 lab=vss}
T {latch, small for the same reason, 0.5 / 0.3} 960 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -400 0 0 {name=M8 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -430 0 1 {name=p37 lab=outn}
C {lab_pin.sym} 1130 -400 0 0 {name=p38 lab=outp}
C {lab_pin.sym} 1170 -370 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 1170 -400 0 1 {name=p40 lab=vss}
T {0.5 / 0.3} 1210 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -250 0 0 {name=M9 l=3u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -280 0 1 {name=p41 lab=outp}
C {lab_pin.sym} 730 -250 0 0 {name=p42 lab=dp}
C {lab_pin.sym} 770 -220 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 770 -250 0 1 {name=p44 lab=vss}
T {output reset and latch input, long so that the outputs stay low until dp/dn have fallen 0.2 to 0.35 V, 0.9 / 3} 810 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -250 0 0 {name=M10 l=3u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -280 0 1 {name=p45 lab=outn}
C {lab_pin.sym} 1330 -250 0 0 {name=p46 lab=dn}
C {lab_pin.sym} 1370 -220 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 1370 -250 0 1 {name=p48 lab=vss}
T {0.9 / 3} 1410 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -600 0 0 {name=M15 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -630 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} 2280 -600 0 0 {name=p50 lab=dp}
C {lab_pin.sym} 2320 -570 0 1 {name=p51 lab=ap}
C {lab_pin.sym} 2320 -600 0 1 {name=p52 lab=vdd}
T {latch supply gated by dp/dn, hands over early where the PMOS threshold is low and the tail sits high (fast), 8 / 0.13} 2360 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=M16 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=p53 lab=vdd}
C {lab_pin.sym} 2980 -600 0 0 {name=p54 lab=dn}
C {lab_pin.sym} 3020 -570 0 1 {name=p55 lab=an}
C {lab_pin.sym} 3020 -600 0 1 {name=p56 lab=vdd}
T {8 / 0.13} 3060 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -400 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -430 0 1 {name=p57 lab=ap}
C {lab_pin.sym} 2280 -400 0 0 {name=p58 lab=outn}
C {lab_pin.sym} 2320 -370 0 1 {name=p59 lab=outp}
C {lab_pin.sym} 2320 -400 0 1 {name=p60 lab=vdd}
T {cross-coupled, cuts the losing side's supply, 0.5 / 0.13} 2360 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=p61 lab=an}
C {lab_pin.sym} 2980 -400 0 0 {name=p62 lab=outp}
C {lab_pin.sym} 3020 -370 0 1 {name=p63 lab=outn}
C {lab_pin.sym} 3020 -400 0 1 {name=p64 lab=vdd}
T {0.5 / 0.13} 3060 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -800 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -830 0 1 {name=p65 lab=vdd}
C {lab_pin.sym} 680 -800 0 0 {name=p66 lab=clk}
C {lab_pin.sym} 720 -770 0 1 {name=p67 lab=clkb}
C {lab_pin.sym} 720 -800 0 1 {name=p68 lab=vdd}
T {clock inverter, 0.3 / 0.13} 760 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -650 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -680 0 1 {name=p69 lab=clkb}
C {lab_pin.sym} 680 -650 0 0 {name=p70 lab=clk}
C {lab_pin.sym} 720 -620 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 720 -650 0 1 {name=p72 lab=vss}
T {clock inverter, 0.15 / 0.13} 760 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -700 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 -730 0 0 {name=p73 lab=dp}
C {lab_pin.sym} 1500 -670 0 0 {name=p74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 -700 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 -730 0 0 {name=p75 lab=dn}
C {lab_pin.sym} 1560 -670 0 0 {name=p76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 -700 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 0 {name=p77 lab=outp}
C {lab_pin.sym} 1620 -670 0 0 {name=p78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 -700 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 -730 0 0 {name=p79 lab=outn}
C {lab_pin.sym} 1680 -670 0 0 {name=p80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1740 -700 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1740 -730 0 0 {name=p81 lab=tail}
C {lab_pin.sym} 1740 -670 0 0 {name=p82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -700 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 -730 0 0 {name=p83 lab=top}
C {lab_pin.sym} 1800 -670 0 0 {name=p84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 -700 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1860 -730 0 0 {name=p85 lab=clkb}
C {lab_pin.sym} 1860 -670 0 0 {name=p86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 -700 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 -730 0 0 {name=p87 lab=inp}
C {lab_pin.sym} 1920 -670 0 0 {name=p88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 -700 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1980 -730 0 0 {name=p89 lab=inn}
C {lab_pin.sym} 1980 -670 0 0 {name=p90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 -700 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2040 -730 0 0 {name=p91 lab=ap}
C {lab_pin.sym} 2040 -670 0 0 {name=p92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -700 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 0 {name=p93 lab=an}
C {lab_pin.sym} 2100 -670 0 0 {name=p94 lab=vss}
T {estimated wire loads} 1500 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=p95 lab=dp}
C {lab_pin.sym} 200 -120 0 0 {name=p96 lab=vss}
T {integration capacitance, sets noise, 5 x 5} 230 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -150 0 0 {name=C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -180 0 0 {name=p97 lab=dn}
C {lab_pin.sym} 500 -120 0 0 {name=p98 lab=vss}
T {5 x 5} 530 -150 0 0 0.2 0.2 {}
