# daptwostep datasheet

daptwostep is a 10-bit, 200 kS/s differential SAR ADC macro on IHP SG13G2. It samples
2.0 Vpp differential around 0.5 V on two 256-unit MIM arrays through bootstrapped
switches, decides with a double-tail dynamic comparator, and converts in twelve cycles of
a 2.4 MHz clock. A SystemVerilog control sets 19 bottom-plate drivers to the reference,
the common mode or ground.

An attenuation group of 18 units on each side samples on its own input and goes to
ground after the sample, so the sample shrinks by the same kind of ratio as every DAC
move and the whole input range converts. The transfer has a gain of about 0.97: plus and
minus 1.0 V give codes 1007 and 17 at typical (1005 and 18 at slow, 1008 and 15 at
fast), and the steps at 768, 512 and 256 sit near +517, 0 and -517 mV (tran bench of the
full signoff run of commit 3f504a7, extracted array, 2026-12-25).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | analog input, 0 to 1.0 V each, common mode 0.5 V |
| vref, vcm | in | 1.0 V reference and 0.5 V common mode |
| clk | in | 2.4 MHz, twelve cycles per conversion |
| pd | in | power-down, active high, also the reset of the control |
| dout0 to dout9 | out | last code, offset binary, valid from the rising edge of eoc; gain about 0.97, so plus and minus 1.0 V give codes near 1007 and 17 at typical |
| eoc | out | one-cycle strobe per conversion |
| vdd | supply | analog supply, 1.2 V |
| vddd | supply | supply of the control's interface cells, at the same voltage as vdd (tie them together) |
| vss | supply | ground |

With vddd below vdd, the gates that the interface cells drive on vdd (the drivers'
interlocks, the sampling switches' controls, the comparator clock) are not fully off,
and the power-down current at fast then fails the 1 uA limit.

## Operation

| Cycle | Action |
|---|---|
| 1 | eoc and the last code leave. Every bottom plate returns to its sampling state while the tops float, the groups to ground with pl4 and nl. On the falling edge the groups' drivers turn every level off. |
| 2 | The tops and the groups track their inputs in the high half. The sample is taken on the falling edge. |
| 3 | The groups go to ground on the rising edge and follow pl4 and nl from then on. D1 is decided with no other move. |
| 4 | The lower side lifts every bottom plate by Vcm. D2. |
| 5 | One N half moves by Vcm toward P, so both N halves end level. D3. |
| 6 to 12 | P pair k (k = 4 to 10, 64 to 1 units a half) moves by Vcm, down on the MSB half or up on the LSB half. D4 to D10. |

The comparator fires on the falling edge of each decision cycle, so the array has half a
clock period (208 ns) to settle after each move. A decision latch stops the comparator's
clock as soon as one output rises and holds the decision until the control reads it on
the next rising edge. With pd high the control parks every
plate at ground, opens the sampling switches, holds the comparator clock low and stays in
reset. The first conversion starts on the third rising clock edge after pd falls.

## Timing

Both plots come from an RTL simulation of sar_ctrl in Icarus, run and drawn by
`make timing-png` at commit a9354c9 on 2026-12-25 (the target needs matplotlib). The
testbench's comparator returns the bits of code 0x15A, MSB first, in cycles 3 to 12.
Each driver is drawn as one trace that is high at vref, in the middle at vcm and low at
ground, and dotted while all its switches are off.

The first plot shows one conversion from eoc to eoc, numbered by the control's cycle
counter. The group pa is off from the falling edge of cycle 1 to the rising edge of
cycle 3 and follows pl4 after that, and the code appears on dout with the next eoc.

![One conversion from eoc to eoc, RTL simulation](timing_conversion.png)

The second plot shows pd rising in cycle 7 of a conversion. The plates go to ground at
once, hold stays high, cclk stays low and dout is cleared. After pd falls, cycle 1
begins on the third rising clock edge, and that first conversion already gives 0x15A.

![Power-down during a conversion and the release, RTL simulation](timing_powerdown.png)

## Blocks

| Block | Design | Main sizes |
|---|---|---|
| bootswitch | bootstrapped NMOS T-switch, midpoint clamped to vcm from cycle 4, and the group's switch on the same gate | 4.5 um / 0.13 um input-side and 1.5 um / 0.13 um top-side switches (the top-side one small for its channel charge, see doc/failures.md), 0.5 um / 0.13 um group switch, 120 fF bootstrap MIM, 1 um clamp |
| dac_array | 512 cap_cmim units of 2.4 um square (9.0 fF), 150 dummies, drawn by layout/dac_array.tcl | P: pairs 64 to 1 with pl4 of 46, Crest of 2, group pa of 18; N: nm of 128, nl of 110, group na of 18 |
| drv | PMOS to vref, NMOS plus PMOS to vcm, NMOS to ground, NAND3 interlock for break-before-make | vcm NMOS 2 um / 0.25 um |
| comparator | double-tail dynamic comparator, NMOS input pair, and a second latch supply per side gated by the integrating node | pair 24 um / 0.7 um, 5 um square integration MIMs, 0.9 to 1.8 pJ a decision (comparator_speed at the corners and crossings, signoff sim, schematic) |
| decision_latch (in sar_core) | stops the comparator's clock once one output rises and holds the decision until cclk falls, so the input pair draws its gate current from the tops for 10 to 25 ns a cycle instead of 208 ns | seven kit cells (sg13g2_nor2_1, or2_1, inv_1, and2_1) with 3 to 5 fF estimated wire loads |
| sar_ctrl | 12-cycle sequencer with one-hot selects, the groups' selects gated off from the falling edge of cycle 1 to the rising edge of cycle 3. Each driver's select register and dout sit behind a kit clock gate (sg13g2_lgcp_1), and the code is read back from the plates in cycle 12 | flip-flops after Yosys synthesis in the stock flow |

## Power

| Part | Power at typical | Source |
|---|---|---|
| Analog supply vdd with what vref and vcm deliver | 1.87 uW | tran, extracted array |
| Interface cells on vddd, with the bench's load inverters on dout and eoc | 0.21 uW | tran, extracted array |
| Conversion control: clock | 6.31 uW | OpenROAD flow, activity of 32 simulated conversions |
| Conversion control: driver select registers | 0.73 uW | same |
| Conversion control: sequence state | 0.38 uW | same |
| Conversion control: other logic and buffers | 2.54 uW | same |
| Total | 12.0 uW | |

The analog and interface figures are means over the eight held conversions of tran, and
the control's come from the flow's power report with the switching of 32 conversions of
the routed netlist simulated in Icarus at typical delays (full signoff run of commit
3f504a7, 2026-12-25). The comparator no longer draws its first-stage current for the
rest of each half cycle once it has decided, which took the analog figure from 2.55 uW.
The control stays above it: each flip-flop clocked every cycle and each clock gate costs
about 0.1 to 0.15 uW at 2.4 MHz, and the item stands in signoff/pending. In power-down
the macro draws 0.52 uA at fast from vdd, vref and vcm, with vddd tied to vdd. That
figure leaves out the interface cells on vddd: vddd drew a further 0.49 uA at fast in
the same run, with the clock running and the bench's eleven load inverters on dout and
eoc on the same supply (wake, extracted array, full signoff run of commit 49ca427,
2026-12-26).

## Energy

The golden model (`make energy`) gives an average of 10.54 CVref^2 for the forward
moves of the bare sequence, as the reference paper gives for its first part, and 31.88
CVref^2 for the reset, 42.42 CVref^2 in all with ideal capacitors. The conventional
scheme needs 1363.33 CVref^2 with 2048 units against 512 here. With the attenuation
groups, 2.9% top-plate and 1% bottom-plate parasitic the model gives 46.22 CVref^2. The
groups draw from the inputs and ground only. The tran bench of the full signoff run of
commit 3f504a7 measured 62.6, 60.4 and 84.9 CVref^2 at typical, slow and fast over the
eight held inputs after one warm-up conversion, with the extracted array and in units of
its extracted unit (9.37 fF at typical). On the schematic with its estimated wire loads
the same bench gave 48.8, 47.5 and 71.4 (commit cb0c75e): the drawn array's bottom-plate
wiring, 8 to 13% of each large group to ground, is charged on every move. The fast
figure is raised further by driver leakage from vcm. The reset cost is the reason the
reference-energy row (15 CVref^2, stretch) is not met (doc/failures.md).

The reset is where most of it goes, and no reset of this sampling state avoids it. At
the sampling state every P pair and the N halves are split by Vcm, one half on Vcm and
one on ground, while every conversion leaves each pair level. Restoring the split of a
side while its top floats moves half the side's capacitance by Vcm against the other
half, and the half that lands on vcm takes C_side/8 of charge at Vcm: C_side/16 Vref^2,
16 CVref^2 for a 256-unit side and 32 for the macro, whatever the code.

![Reference energy by phase, golden model](energy_by_phase.png)

The behavioural model takes its parameters from block runs at each corner: from the
extracted array the unit, each group's capacitance onto its own top and onto the other
top, and each top's wiring; the comparator's and the switch's loads, the coupling
between the tops through the array and through the comparator once it has fired, and
the gate current that the comparator's inputs draw from the tops while it is clocked,
against the top voltage, with the time it stays clocked (14.4, 17.4 and 11.4 ns at
typical, slow and fast). This design has no connection switches, so the charge sharing
that they would cause is carried as what it amounts to here, the attenuation of every
move by the parasitic on its top, P and N apart. The model gives 59.93, 59.65 and 59.36
dB SNDR at typical, slow and fast for a -1 dBFS tone near Nyquist, the worst of 30
comparator mismatch samples, and a DNL of 0.183, 0.255 and 0.209 LSB at the 95th
percentile and 0.218, 0.295 and 0.255 LSB worst over 150 capacitor seeds (model bench in
the full signoff run of commit 3f504a7, 2026-12-25). The plots
are drawn by scripts/plots.py (`make plots`, it needs matplotlib): the energy by phase
from the golden model with the groups and the schematic's parasitics, and the spectrum
from the behavioural model at typical with capacitor seed 1 and offset sample 1. With the
parameter files of the model bench at each corner on the tree of commit 3f504a7
(extracted array) the spectrum gives 60.2 dB (`make plots` at commit 3f504a7, model,
2026-12-25).

![Model spectrum](model_spectrum.png)

## Linearity and SNDR over the range

The model's long records are kept in doc/linearity.md and doc/sndr_sweep.md, each headed
by its command, parameter source, date and commit. The figures here come from the model
with the parameter files of the model bench at each corner on the tree of commit 3f504a7
(extracted array, with the comparator's gate current and clocked time), run by `make
linearity` and `make sndr-sweep` at commit 3f504a7 on 2026-12-25.

The code-density test converts a slow ramp that runs past both ends of the code range,
with about 245 hits a code and noise on, for capacitor seeds 1 to 150, each with the
offset sample that the model bench pairs with it. DNL and INL are the largest magnitude
over the codes of one seed in LSB, the INL against its best-fit line.

| Corner | DNL median | DNL worst | INL median | INL worst | Missing codes |
|---|---|---|---|---|---|
| typical | 0.135 | 0.241 | 0.128 | 0.215 | 0 |
| slow | 0.150 | 0.321 | 0.154 | 0.293 | 0 |
| fast | 0.161 | 0.284 | 0.183 | 0.251 | 0 |

The largest errors sit at carries of the upper bits, such as codes 255 and 767 in the
worst seed (seed 131 at slow, plotted below). Because noise scatters the hits of each
code, these figures lie a little above the noise-free DNL of the model bench.

![Model transfer curve](model_transfer.png)

![Model DNL and INL](model_dnl_inl.png)

With seed 1 and offset sample 1 at -1 dBFS, the SNDR varies by less than 0.2 dB from
0.29 to 99.7 kHz at each corner (60.10 to 60.24 dB at typical, 59.40 to 59.61 dB at fast).
The model's sampling error does not depend on frequency, so this sweep shows no bandwidth
limit. From -40 to -0.5 dBFS near Nyquist the SNDR runs within 1.5 dB below an ideal 10-bit
quantiser. The worst of seeds 1 to 30 at -1 dBFS near Nyquist is 59.93, 59.65 and 59.36 dB
at typical, slow and fast, the same records and figures as the model bench.

![Model SNDR against frequency](model_sndr_frequency.png)

![Model SNDR against amplitude](model_sndr_amplitude.png)

## Figures

doc/results.md lists every row of the specification with its corner, value and source
from the last full signoff run, and the run time of each bench.

## Layout

The array is drawn by one Magic Tcl script, layout/dac_array.tcl, at the kit cell's
4.2 um pitch. P sits in the top-left and bottom-right quadrants and N in the other two,
each quadrant 8 rows by 16 columns, with a vss dummy row and column between them and a
ring of dummies around them. Every group is point-symmetric about the array centre. The
tops run on TopMetal1 fingers along each row to TopMetal2 spines at the centre and leave
on the north edge, P and N as mirror images with a vss shield between them. The bottom
nets run in Metal4 and Metal2 tracks under the columns to Metal3 buses on the south
edge. The extraction replaces the schematic of the array in every whole-converter run.

| Extracted array (typical) | P | N |
|---|---|---|
| top capacitance outside its units, fF | 130.7 | 131.6 |
| of which to vss, fF | 38.8 | 39.3 |
| wiring between a unit's own plates, fF a unit | 0.35 | 0.35 |
| coupling between the tops, fF | 1.1 | |

These come from `signoff extract signoff/dac_array.toml` of the layout of commit 616474c,
unchanged since (extracted layout, 2026-12-25). Its
own row, the P/N top-plate ratio mismatch, is 0.031 to 0.037% across the corners, the
array's own top parasitic is 4.0 to 5.0 units a side, and the group furthest from its unit
count is crest, 1.988 units for 2 (0.58%), with pm4 at 63.93 units the largest error in
units (bench `array` of `signoff run signoff/dac_array.toml` on commit 616474c, slow,
typical and fast, extracted layout).

![DAC array layout](dac_array_layout.png)

## Area

The drawn array is 146.4 um by 96.9 um (14,186 um2, figure dac_array.area_um2 of
`signoff run signoff/dac_array.toml`): the units and dummies take 146.4 um by 79.2 um and
the bottom buses 17.7 um below them. The control took a core of 120 um by 120 um at 57%
utilisation in the stock flow. Area is reported only.
