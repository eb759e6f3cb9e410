* bootswitch with three of its devices, for tests/test_bootswitch.py
.subckt bootswitch vin top grp smp hold vcm vdd vss
*.PININFO vin:I top:B grp:B smp:I hold:I vcm:I vdd:B vss:B
XM1 vin gate mid vss sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1
XM2 mid gate top
+ vss sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1
XC1 boost base cap_cmim w=9.0e-6 l=9.0e-6 m=1
.ends
