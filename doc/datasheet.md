# daptwostep datasheet

daptwostep is a 10-bit, 200 kS/s differential SAR ADC macro on IHP SG13G2. It samples
2.0 Vpp differential around 0.5 V on two 256-unit MIM arrays through bootstrapped
switches, decides with a double-tail dynamic comparator, and converts in twelve cycles of
a 2.4 MHz clock. A SystemVerilog control sets 17 bottom-plate drivers to the reference,
the common mode or ground.

## Operation

| Cycle | Action |
|---|---|
| 1 | eoc and the last code leave. Every bottom plate returns to its sampling state while the tops float, then tracking starts on the falling clock edge. |
| 2 | The tops track the inputs. |
| 3 | The sample is taken on the rising edge. D1 is decided with no move. |
| 4 | The lower side lifts every bottom plate by Vcm. D2. |
| 5 | One N half moves by Vcm toward P, so both N halves end level. D3. |
| 6 to 12 | P pair k (k = 4 to 10, 64 to 1 units a half) moves by Vcm, down on the MSB half or up on the LSB half. D4 to D10. |

The comparator fires on the falling edge of each decision cycle, so the array has half a
clock period (208 ns) to settle after each move. With pd high the control parks every
plate at ground, opens the sampling switches, holds the comparator clock low and stays in
reset. The first conversion starts on the third rising clock edge after pd falls.

## Blocks

| Block | Design | Main sizes |
|---|---|---|
| bootswitch | bootstrapped NMOS T-switch, midpoint clamped to vcm from cycle 4 | 3 um / 0.13 um switches, 120 fF bootstrap MIM, 1 um clamp |
| dac_array | 512 cap_cmim units of 2.4 um square (9.0 fF), 100 dummies | P: pairs 64 to 1 and Crest of 2, N: two halves of 128 |
| drv | PMOS to vref, NMOS plus PMOS to vcm, NMOS to ground, NAND3 interlock for break-before-make | vcm NMOS 2 um / 0.25 um |
| comparator | double-tail dynamic comparator, NMOS input pair | pair 24 um / 0.7 um, 5 um square integration MIMs, 0.8 to 1.5 pJ a decision (comparator_speed over the three corners, signoff sim, schematic) |
| sar_ctrl | 12-cycle sequencer with one-hot selects | 81 flip-flops after Yosys synthesis in the stock flow |

## Energy

The golden model (`make energy`) gives an average of 10.54 CVref^2 for the forward
moves, as the reference paper gives for its first part, and 31.88 CVref^2 for the reset,
42.42 CVref^2 in all with ideal capacitors. The conventional scheme needs 1363.33
CVref^2 with 2048 units against 512 here. With 2.2% top-plate and 1% bottom-plate
parasitic the model gives 45.44 CVref^2. The full signoff run of commit 204495b
measured 47.7, 44.4 and 74.1 CVref^2 at typical, slow and fast (tran, schematic), the
last one raised by driver leakage from vcm. The reset cost is the reason the reference-energy row (15
CVref^2, stretch) is not met (doc/failures.md).

![Reference energy by phase, golden model](energy_by_phase.png)

The behavioural model with the nominal design (2.2% top-plate parasitic, unit mismatch
from the kit's figure, 0.35 mV comparator noise, seed 1) gives 59.7 dB SNDR for a
-1 dBFS tone at 99.7 kHz (`make sndr`, model). The plots are drawn by scripts/plots.py.

![Model spectrum](model_spectrum.png)

## Figures

doc/results.md lists every row of the specification with its corner, value and source
from the last full signoff run. The README table names the single-corner runs used
while designing.

## Area

The array needs 18 by 34 unit sites, about 55 um by 102 um at a 3.0 um pitch, which is an
estimate until the array is drawn. The control took a core of 120 um by 120 um at 57%
utilisation in the stock flow. Area is reported only.
