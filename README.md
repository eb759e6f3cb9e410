# daptwostep

daptwostep is a 10-bit, 200 kS/s differential SAR ADC hard macro on IHP SG13G2 for a
wearable biopotential and PPG chip. It converts 2.0 Vpp differential around 0.5 V
against a 1.0 V reference (1 LSB = 1.953 mV) from a 2.4 MHz clock, twelve cycles a
conversion, on sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C).

The capacitor array uses two-step switching after C. Zhang, S. Liu and Z. Zhu, "Two-step
switching scheme for SAR ADC with high energy efficiency" (Analog Integrated Circuits and
Signal Processing, 2018), sections 2 and 3. The first three decisions move no reference
charge, and after them only the P array works. Unlike the paper, the fine pairs and the
redundant capacitor Crest sit on the P array from the start, so there are no connection
switches (see doc/design_review.rst, finding 1).

```
 vinp --[bootswitch]--+-- topp ---------------+
                      |  P array (256 Cu):    |      +------------+
                      |  pairs 64..1 + Crest  +----->| comparator |-- cmp --+
 vinn --[bootswitch]--+-- topn ---------------+      | double-tail|         |
                      |  N array (256 Cu):           +-----^------+         |
                      |  two halves of 128                 | cclk           |
      17 drivers (vref, vcm, ground) on the bottom plates <-+---- sar_ctrl <-+
                                                                 dout[9:0], eoc
```

## Results

Every figure below is from a transistor simulation of the xschem schematics with
estimated wire loads, or from the Python model where marked, in the runs named. The DAC
array is not drawn yet, so nothing here is from an extracted layout.

| Figure | Limit | typical | slow | fast | Source |
|---|---|---|---|---|---|
| Valid codes of eight held inputs | 8 | 8 | 8 | see CI | tran, schematic |
| Code error after offset and gain | 1.5 LSB typical, 3 LSB | 0.578 | 0.498 | see CI | tran, schematic |
| Analog supply plus reference power | 15 uW (typical) | 1.15 uW | 4.19 uW | see CI | tran, schematic |
| Reference energy (stretch) | 15 CVref^2 | 45.46 | 42.57 | see CI | tran, schematic |
| Power-down current | 1 uA (fast) | | | 0.402 uA | wake, schematic |
| Conversions to a valid code after pd | 2 | | | 1 | wake, schematic |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | | | Icarus |
| Routing violations, worst slack | 0, >= 0 ns | | 122.8 / 0.37 ns | 124.0 / 0.12 ns | stock OpenROAD flow, setup / hold |
| Logic power (report only) | | 17.85 uW | | | OpenROAD flow, default activity |

The typical and slow figures of tran and the fast figures of wake come from single-corner
`signoff sim` runs of these benches on the first whole-converter schematic. The flow
figures come from `scripts/flow.sh`. The whole table, with the comparator, model and
block rows at every corner, is in doc/results.md, which is written from the last full
`signoff run` and names it.

## Use

The project needs the sign-off command `signoff`, which is installed on the project's
machines and is not part of this repository. It judges every figure against the
specification's locked limits in signoff/daptwostep.limits.toml. Only a run whose last
line is SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in
signoff/pending, and a run with open items ends SIGNOFF OPEN.

On a fresh machine of the project's kind (ngspice, xschem, Verilator, Icarus, the
OpenROAD flow and the IHP SG13G2 kit under PDK_ROOT), two commands do the work:

```
make tran            # build everything, then convert eight inputs on transistors at typical
make check           # build, run the tests, then signoff run on every configuration
```

`make check` needs pytest and numpy. `.ci/run` installs them in build/venv (and make and
g++ if they are missing), then calls `make check`, which is what CI runs.

`make check` builds everything from source, runs the tests, and runs `signoff run` on
every configuration in signoff/. `make tran CORNER=slow` (or `fast`) runs the same bench
at another corner, and an unknown corner stops with the list of corners. `make wake`
releases pd mid-run. `make agree` runs the eight-input transistor conversion against the
behavioural model with noise off.
`make energy` prints the golden model's reference energy and
unit-capacitor counts for the conventional and the two-step schemes. `make sndr` runs
the behavioural model on a 2,048-point coherent sine.

| Target | What it runs | Time |
|---|---|---|
| `make` | xschem netlists, macro netlist, Verilator library of the control, golden vectors | under a minute |
| `make tran` | whole converter, eight conversions, one corner | about 19 minutes on one core |
| `make wake` | power-down, release, five conversions | about 13 minutes |
| `make energy` | golden model of the switching sequence | seconds |
| `make agree` | model against the eight-input transistor run, one corner | about 20 minutes |
| `make sndr` | behavioural model, nominal parameters | seconds |
| `make check` | tests and every signoff configuration | see doc/design_review.rst |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | analog input, 0 to 1.0 V each, common mode 0.5 V |
| vref, vcm | in | 1.0 V reference and 0.5 V common mode |
| clk | in | 2.4 MHz, twelve cycles per conversion |
| pd | in | power-down, active high, also the reset of the control |
| dout0 to dout9 | out | last code, offset binary, valid from the rising edge of eoc |
| eoc | out | one-cycle strobe per conversion |
| vdd | supply | analog supply, 1.2 V |
| vddd | supply | supply of the control's interface cells |
| vss | supply | ground |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bootswitch, comparator, drv, dac_array (typed out by gen_dac_array.py) |
| spice/ | sar_core and the macro daptwostep (typed out by gen_daptwostep.py) |
| rtl/ | conversion control sar_ctrl and its d_cosim wrapper |
| model/ | golden charge model of the sequence (energy.py, sequence.py) and the behavioural model (adc.py) |
| benches/ | ngspice decks and their measurement scripts |
| flow/, scripts/ | stock OpenROAD flow of the control, logic check |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest tests, logic benches, planted faults, test inputs in tests/cases |
| doc/ | design review, design failures, datasheet, results |
