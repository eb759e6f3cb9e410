* sar_core: sampling switches, DAC array, bottom-plate drivers and comparator
* sel[3i] to vref, sel[3i+1] to vcm, sel[3i+2] to ground, driver i in the order
* pm4..pm10, pl4..pl10, crest, nm, nl, pa, na

.subckt sar_core vinp vinn vref vcm smp hold cclk
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29
+ sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44
+ sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56
+ cmp vdd vss

* sampling
xsp vinp topp pa smp hold vcm vdd vss bootswitch
xsn vinn topn na smp hold vcm vdd vss bootswitch

* capacitor array
xdac topp topn pm4 pm5 pm6 pm7 pm8 pm9 pm10 pl4 pl5 pl6 pl7 pl8 pl9 pl10 crest pa nm nl na vss dac_array

* P MSB halves
xd0 sel0 sel1 sel2 pm4 vref vcm vdd vss drv
xd1 sel3 sel4 sel5 pm5 vref vcm vdd vss drv
xd2 sel6 sel7 sel8 pm6 vref vcm vdd vss drv
xd3 sel9 sel10 sel11 pm7 vref vcm vdd vss drv
xd4 sel12 sel13 sel14 pm8 vref vcm vdd vss drv
xd5 sel15 sel16 sel17 pm9 vref vcm vdd vss drv
xd6 sel18 sel19 sel20 pm10 vref vcm vdd vss drv

* P LSB halves
xd7 sel21 sel22 sel23 pl4 vref vcm vdd vss drv
xd8 sel24 sel25 sel26 pl5 vref vcm vdd vss drv
xd9 sel27 sel28 sel29 pl6 vref vcm vdd vss drv
xd10 sel30 sel31 sel32 pl7 vref vcm vdd vss drv
xd11 sel33 sel34 sel35 pl8 vref vcm vdd vss drv
xd12 sel36 sel37 sel38 pl9 vref vcm vdd vss drv
xd13 sel39 sel40 sel41 pl10 vref vcm vdd vss drv

* Crest and N halves
xd14 sel42 sel43 sel44 crest vref vcm vdd vss drv
xd15 sel45 sel46 sel47 nm vref vcm vdd vss drv
xd16 sel48 sel49 sel50 nl vref vcm vdd vss drv

* attenuation groups, on their inputs through the bootswitches while tracking
xd17 sel51 sel52 sel53 pa vref vcm vdd vss drv
xd18 sel54 sel55 sel56 na vref vcm vdd vss drv

* comparator, both outputs loaded alike
xcmp topp topn cclk outp outn vdd vss comparator
xbp cmp outp vdd vss sg13g2_buf_1
xbn outn_buf outn vdd vss sg13g2_buf_1
.ends sar_core
