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

* comparator, reset as soon as it has decided
xcmp topp topn cmp_clk outp outn vdd vss comparator
xlatch cclk outp outn cmp_clk cmp vdd vss decision_latch
.ends sar_core

* The input pair's gates tunnel into the channel while the comparator decides, about
* 12 nA at 0.95 V at fast and 85 C, and a top far above the other loses more charge
* (doc/failures.md, "Model against the extracted array"). So the comparator is clocked
* only until one output rises; its decision is held here until cclk falls, when the
* control reads it.
.subckt decision_latch cclk outp outn cmp_clk cmp vdd vss

* decision, held while both outputs sit low in reset
xq cmp outn cmp_b vdd vss sg13g2_nor2_1
xqb cmp_b outp cmp vdd vss sg13g2_nor2_1

* done from the first output to rise until cclk falls
xvalid valid outp outn vdd vss sg13g2_or2_1
xcclkb cclk_b cclk vdd vss sg13g2_inv_1
xdone done cclk_b done_b vdd vss sg13g2_nor2_1
xdoneb done_b valid done vdd vss sg13g2_nor2_1

* comparator clock
xclk cmp_clk cclk done_b vdd vss sg13g2_and2_1

* estimated wire loads
xc1 cmp vss cparasitic C=3f
xc2 cmp_b vss cparasitic C=3f
xc3 done vss cparasitic C=3f
xc4 done_b vss cparasitic C=3f
xc5 valid vss cparasitic C=3f
xc6 cmp_clk vss cparasitic C=5f
.ends decision_latch
