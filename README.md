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

Every DAC move is scaled by the ratio of the array to all the capacitance on its top
plate, while a top-plate sample is not, so a plain array of this kind clips short of
full scale. An attenuation group of 18 units on each side (pa, split from pl4, and na,
split from nl) follows its own input while the tops track and goes to ground half a
cycle after they open. That scales the sample by the same kind of ratio as the moves,
and plus and minus 1.0 V convert with room to spare. The price is a gain of about
0.97: the codes run from about 17 to 1007 over the full input range at typical.

```
 vinp --[bootswitch]--+-- topp ---------------+
             |        |  P array (256 Cu):    |      +------------+
             +- pa ---+  pairs 64..1, Crest,  +----->| comparator |-- cmp --+
                      |  group pa of 18       |      | double-tail|         |
 vinn --[bootswitch]--+-- topn ---------------+      +-----^------+         |
             |        |  N array (256 Cu):                 | cclk           |
             +- na ---+  halves 128 / 110, group na of 18  |                |
      19 drivers (vref, vcm, ground) on the bottom plates <-+---- sar_ctrl <-+
                                                                 dout[9:0], eoc
```

## Results

Every figure below comes from the full `signoff run` of commit 3f504a7 in a clean clone,
as CI runs it (`.ci/run`, 2026-12-25). Both configurations ended SIGNOFF PASS: the drawn
array alone (signoff/dac_array.toml) with DRC, LVS and its balance row, and the macro
(signoff/daptwostep.toml) with all 29 rows and both planted faults. The
reference-energy stretch row is printed as unmet. The DAC array in every
whole-converter run is the extraction of its drawn layout, and the other leaf cells are
their xschem schematics. Model figures are from the Python model with parameters from
block runs of the same netlists at the same corner. doc/results.md lists every row of
that run and each bench's run time.

| Figure | Limit | typical | slow | fast | Source |
|---|---|---|---|---|---|
| Valid codes of eight held inputs, both ends at plus and minus 1.0 V | 8 | 8 | 8 | 8 | tran, extracted array |
| Code error after offset and gain | 1.5 LSB typical, 3 LSB | 0.389 | 0.841 | 0.138 | tran, extracted array |
| Inputs placed at the steps, distance | 2 LSB (project) | 0.66 | 0.68 | 0.65 | tran, extracted array |
| Analog supply plus reference power | 15 uW at typical | 1.87 uW |  |  | tran, extracted array |
| Reference energy (stretch, unmet) | 15 CVref^2 | 62.6 | 60.4 | 84.9 | tran, extracted array |
| Power-down current | 1 uA at fast |  |  | 0.524 uA | wake, extracted array |
| Conversions to a valid code after pd | 1 to 2 | 1 | 1 | 1 | wake, extracted array |
| Comparator noise (estimate from .noise, worse of the corner's supply and 1.08 V) | 0.5 mV | 0.189 | 0.174 | 0.281 | schematic |
| Comparator decision at 0.5 LSB | 40 ns (project) | 21.3 | 25.3 | 16.2 | schematic |
| P/N top-plate ratio mismatch | 0.1% (project) | 0.0327 | 0.0299 | 0.0359 | balance, extracted array |
| Held-sample HD3 near Nyquist | -72 dBc (project) | -86.3 | -95.0 | -78.1 | bootswitch, schematic |
| Droop of a held top | 0.25 LSB (project) | 0.014 | 0.064 | 0.024 | bootswitch, schematic |
| Driver settling to the target level | 100 ns (project) | 36.4 | 61.9 | 30.7 | drv, schematic |
| SNDR, -1 dBFS near Nyquist, worst of 30 offset samples | 56 dB | 59.93 | 59.65 | 59.36 | model, extracted array |
| DNL, worst of 150 capacitor seeds (stretch) | 0.5 LSB | 0.218 | 0.295 | 0.255 | model, extracted array |
| Range beyond plus and minus 1.0 V | 0 LSB (project) | 16.0 | 16.8 | 13.5 | model, extracted array |
| Model against transistors, noise off | 1 LSB | 1 | 1 | 0 | model against transistors with the extracted array |
| P/N top-plate ratio mismatch of the drawn array alone | 0.1% (project) | 0.033 | 0.031 | 0.037 | array, extracted layout |
| Comparator offset, 3 sigma of 30, at 0.47 / 0.5 / 0.75 / 1.0 V | 8 mV | 4.06 / 4.07 / 4.21 / 4.41 | | | schematic |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | | | Icarus |
| Routing violations | 0 | 0 | | | stock OpenROAD flow |
| Worst setup / hold slack, 5% derate | 0 ns | | 122.1 / 0.23 | 123.7 / 0.07 | stock OpenROAD flow |
| Logic power (report only) | | 9.96 uW | | | OpenROAD flow, activity of 32 simulated conversions |

The reference-energy row is a stretch row and is not met: the reset alone costs about
31 CVref^2 (doc/failures.md), and the extracted array's bottom-plate wiring and, at fast,
the drivers' leakage from vcm add more. The comparator is clocked only until it has
decided: its input pair's gates tunnel into the channel while it is clocked, 12 nA at
0.95 V at fast, and clocked for the whole half cycle that current made a missing code at
mid-scale at fast (doc/failures.md, "Comparator gate current"). The decision latch that
stops it also took the analog power at typical from 2.55 to 1.87 uW. The model carries
the gate current and agrees with the transistors within 1 LSB at every corner. The same
run took 49 minutes on 8 cores, with the model's long records running beside its last
50 minutes, against an aim of 30 minutes (doc/failures.md, "Whole-converter run time").

## Power

At typical the macro draws about 12 uW, most of it in the conversion control.

| Part | Power at typical | Source |
|---|---|---|
| Analog supply vdd with what vref and vcm deliver | 1.87 uW | tran, extracted array |
| Interface cells on vddd between the control and the analog blocks, with the bench's load inverters on dout and eoc | 0.21 uW (0.173 uA at 1.2 V) | tran, extracted array |
| Conversion control | 9.96 uW | OpenROAD flow, activity of 32 simulated conversions |
| Total | 12.0 uW | |

The control's figure comes from its own switching: the flow simulates 32 conversions of
codes from a sine on the routed netlist at typical delays in Icarus and reads the VCD
into its power report, with every pin annotated. Of the 9.96 uW, 6.31 uW is the clock
(clock cells and the flip-flops' clock pins), 0.73 uW the driver select registers, 0.38
uW the sequence state and 2.54 uW the rest of the logic and its buffers. Clock gates on
each driver's select register and on dout, and reading the code back from the plates
instead of a shift register, took it from 22.0 uW. It is still above the analog
supply's figure, because each of the 12 flip-flops that are clocked every cycle and each
of the 17 clock gates costs about 0.1 to 0.15 uW at 2.4 MHz; this stands in
signoff/pending.

## Use

The project needs the sign-off command `signoff`, which is installed on the project's
machines and is not part of this repository. It judges every figure against the
specification's locked limits in signoff/daptwostep.limits.toml. Only a run whose last
line is SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in
signoff/pending, and a run with open items ends SIGNOFF OPEN.

On a fresh machine of the project's kind (ngspice, xschem, Verilator, Icarus, Magic,
netgen, KLayout with its Python module named by PYTHON_EXE, the OpenROAD flow and the IHP
SG13G2 kit under PDK_ROOT), two commands do the work:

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

tran converts one warm-up input and then eight held inputs: plus and minus 1.0 V, and
inputs half an LSB either side of the steps at 0 and near plus and minus 0.5 V. Before
the conversions it steps the bottom plates of a second copy of the array and its loads,
and places those inputs by the gain that this step test gives. Its codes, energy and
power are taken over the eight held inputs. power_uw is the analog supply vdd plus what
vref and vcm deliver. vddd_current_ua, printed beside it, is the mean current of
vddd, which feeds the kit cells between the control and the analog blocks and the
bench's load inverters on dout and eoc, and wake prints the same in power-down as
pd_vddd_current_ua beside pd_current_ua (vdd, vref and vcm). The
control's own power is the flow's logic_power.
`make energy` prints the golden model's reference energy and
unit-capacitor counts for the conventional and the two-step schemes. `make sndr` runs
the behavioural model on a 2,048-point coherent sine.

The model's long records run outside CI, on the parameter files that the model bench
writes at each corner. `make linearity` takes the code-density DNL and INL over 150
capacitor seeds, and `make sndr-sweep` the SNDR against input frequency and level. Each
writes its tables and plots to doc/ (doc/linearity.md and doc/sndr_sweep.md), and the
results are committed with the run that made them. `make plots` redraws the datasheet's
energy and spectrum plots, the spectrum from the typical parameters. The three targets
read the folder named by PARAMETERS, which must hold typical/, slow/ and
fast/parameters.json, and they stop on a missing or unreadable file. It defaults to the
model runs of the last full signoff, build/signoff/daptwostep/spec/model. They need
matplotlib as well as numpy, and build/venv has no matplotlib until it is installed
there:

```
build/venv/bin/pip install matplotlib
make linearity PYTHON=build/venv/bin/python
make sndr-sweep PARAMETERS=path/to/model PYTHON=build/venv/bin/python
```

| Target | What it runs | Time |
|---|---|---|
| `make` | xschem netlists, macro netlist, Verilator library of the control, golden vectors | under a minute |
| `make tran` | whole converter, step test, a warm-up and eight conversions, one corner | about 28 minutes on one core beside other runs |
| `make wake` | power-down, release, five conversions | about 14 minutes |
| `make layout` | the DAC array's GDS from layout/dac_array.tcl | seconds |
| `make rules` | own checks of LU.b and the wide-line spaces on that GDS (needs PYTHON_EXE with klayout) | seconds |
| `make energy` | golden model of the switching sequence | seconds |
| `make agree` | model against the eight-input transistor run, one corner | about 31 minutes |
| `make sndr` | behavioural model, nominal parameters | seconds |
| `make linearity` | model, code density over 150 capacitor seeds at three corners | 12 to 35 minutes a corner on one core, about an hour in all |
| `make sndr-sweep` | model, SNDR against frequency and level at three corners | seconds |
| `make plots` | the datasheet's energy and spectrum plots | seconds |
| `make timing-png` | the datasheet's timing plots of the control, from an Icarus run (needs matplotlib) | seconds |
| `make check` | tests and every signoff configuration | about 50 minutes on 8 cores |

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

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells bootswitch, comparator and drv, drawn in xschem with the reason for each size beside its device, and dac_array, typed out by gen_dac_array.py |
| layout/ | the DAC array's layout, drawn by one Magic Tcl script (GDS under build/gds) |
| spice/ | sar_core and the macro daptwostep (typed out by gen_daptwostep.py) |
| rtl/ | conversion control sar_ctrl and its d_cosim wrapper |
| model/ | golden charge model of the sequence (energy.py, sequence.py) and the behavioural model (adc.py) |
| benches/ | ngspice decks and their measurement scripts |
| flow/, scripts/ | stock OpenROAD flow of the control, logic check, layout plot, own layout rule checks (scripts/rules) |
| signoff/ | configurations of the macro (daptwostep.toml) and of the drawn array (dac_array.toml), locked limits, pending list |
| tests/ | pytest tests, logic benches, planted faults, test inputs in tests/cases |
| doc/ | design review, design failures, datasheet, results |
