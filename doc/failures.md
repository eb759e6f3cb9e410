# Design failures

Each entry is a failure met while building the macro, with its cause and fix. Figures
name the run that showed them.

## Reset energy of the floating-top reset

The plan budgeted 14.6 CVref^2 per conversion for the reference energy, counting only
the forward moves of cycles 6 to 12. The golden model (`make energy`, ideal
capacitors) gives 42.42 CVref^2, of which 31.88 is the reset, all drawn from vcm. The
schematic run `signoff sim signoff/daptwostep.toml tran --corner typical` measured
45.46 CVref^2. Cause: every array half that ends a conversion level with its partner
must be pulled 0.5 V apart from it again while the top floats, and the half that lands
on vcm takes its charge from vcm. Fix: none found. A search in the golden model over
every reset of up to two floating moves, a tracking step and a held move finds none
below 16 CVref^2 for the N array, and the all-to-vcm reset costs 32. The reference
energy row is a stretch row and stays unmet with its figure.

## Comparator at 1.0 V common mode with a low supply at fast

Each block's short bench was run at the supply crossings, fast devices at 85 C with
1.08 V and slow devices at -20 C with 1.32 V (`signoff sim ... --at vdd=...`,
schematic). At fast with 1.08 V the comparator's first stage had a gain of -0.007 at
1.0 V common mode when the latch took over, against 6.3 at 0.75 V, so the noise bench
found no estimate there. Once the noise and speed benches ran every corner at 1.08 V as
well, the case showed up wider: a gain of only 1.6 at typical with 1.08 V (noise
estimate 0.468 mV), 2e-4 at fast with wcs passives, and a 3 sigma offset of 14.6 mV at
1.0 V at fast with 1.08 V (30 seeds, `comparator_offset --corner fast --at vdd=1.08`).

Cause: the latch took over only after the integrating nodes had fallen about 0.40 V,
because the NMOS devices holding the outputs low are gated by those nodes. With the
inputs at 1.0 V and a 1.08 V supply the tail node of the input pair sits at 0.78 to
0.82 V, so the pair ran out of headroom first.

Attempts: weaker or longer output holds hand over early, but their channel charge couples
the faster-falling node into its output and flips 1 mV decisions at fast. A stronger latch
tail raised the offset sigma to about 10 mV at 0.47 V. A second stage with only PMOS
inputs on the integrating nodes (after the double-tail comparators of Schinkel et al.,
2007, and Miyahara et al., 2008) moved the handover with the PMOS threshold instead. It
worked at fast but not at slow and -20 C, where about 0.5 V of fall was needed (gain 0.16
at 1.05 V). A stronger tail lowers the tail node, but it needs 14 um by 14 um integration
capacitors to keep the fall slower than the latch, and slow was still short (gain 1.2).

Fix: the latch keeps its NMOS output holds and clocked PMOS tail, and gains a second
supply per side, a PMOS gated by the integrating node (8/0.13) in series with a
cross-coupled PMOS (0.5/0.13). The latch pair is made smaller (PMOS 0.5/0.5, NMOS
0.5/0.3). The new path takes over early where the PMOS threshold is low and the tail
sits high (fast), and the clocked tail still sets the handover at slow, so the handover
comes after 0.21 to 0.34 V of fall. At fast with 1.08 V the gain at 1.0 V common mode is
2.98, the noise estimate 0.276 mV and the 3 sigma offset 6.88 mV (30 seeds), and every
comparator row holds at each corner, supply crossing and passives crossing (schematic,
`signoff sim` of comparator_noise, comparator_speed and comparator_offset). The price is
8 to 14% more energy a decision (1.84 pJ worst, slow at 1.32 V) and 75 nA of idle
current at fast, up from 34 nA. The weakest point left is fast with 1.08 V at 1.05 V
common mode, with a gain of 1.9 and a noise estimate of 0.388 mV.

## Stale control outputs after an ngspice reset

The first whole-converter run with the attenuation group clipped both ends (codes 989
and 16 for plus and minus 1.0 V against about 1001 and 21) while the codes near the
steps were right (`signoff sim signoff/daptwostep.toml tran --corner typical`,
schematic). The tops showed that the pl4 and Crest plates floated with the P top, so
the group's move in cycle 3 was 22% too large. Cause: the deck measured the gain in a
short first run, then used `alterparam` and `reset` before the conversion run. After the
reset the d_cosim model kept the Verilated control's state but its outputs in ngspice
started at zero, and a select that was already high before the reset never sent a new
event. Every driver whose level had not changed since power-down stayed with no switch
on. Fix: one run only. The deck stops after the step test with `stop when`, places the
inputs with `alter` on the input sources' PWL points and resumes.

## Top-plate step test depends on the comparator's history

The first step test of the tops gave a P/N ratio mismatch of 0.13% at slow and 0.12%
at fast against 0.1% (`signoff sim signoff/daptwostep.toml balance`, schematic), and the
figure followed the order in which the two sides were stepped, not the side. Cause: with
the clock low the comparator's tail node floats, so its input capacitance depends on the
voltage the tail was left at. Fix: the bench fires the comparator once before each step,
as the converter does before every move. The mismatch is then under 0.001% at every corner.

## Crossings with the attenuation group

Each block's short bench was run once more on 2026-12-25 at the supply crossings and at
the passives crossings (fast devices with wcs passives, slow devices with bcs passives,
from a copy of the configuration with only the corners' res, cap and hbt changed), with
`signoff sim signoff/daptwostep.toml BENCH --corner C [--at vdd=V]`, schematic. Noise and
decision time are the worse of the corner's supply and 1.08 V.

| Bench | fast, 1.08 V | slow, 1.32 V | fast, wcs passives | slow, bcs passives |
|---|---|---|---|---|
| comparator noise (mV) | 0.276 | 0.174 | 0.280 | 0.176 |
| comparator decision (ns) | 16.2 | 25.3 | 17.0 | 23.9 |
| comparator offset, 3 sigma at 1.0 V (mV, 30 seeds) | 6.88 | | | |
| drv settling (ns), leakage (nA) | 28.4, 10.9 | 45.6, 0.00065 | 30.7, 9.85 | 61.9, 0.00067 |
| bootswitch droop (LSB), HD3 (dBc) | 0.050, -73.43 | 0.146, -83.86 | 0.040, -70.64 | no result |

The bootswitch row above is from the bench before its switch was resized (see Held
samples near Nyquist at fast). At fast with 1.08 V it came from a variant whose lift had
5 ns edges, and at slow with bcs passives that bench stopped with a timestep too small
on its vcm node. With M1 4.5 um and M2 1.5 um and the bench of "Bootswitch bench
numerics" (`signoff sim ... bootswitch`, schematic, 2026-12-25):

| Bootswitch | fast, 1.08 V | slow, 1.32 V | fast, wcs passives | slow, bcs passives |
|---|---|---|---|---|
| droop (LSB) | 0.025 | 0.073 | 0.018 | no result |
| HD3 (dBc) | -84.48 | -87.31 | -77.87 | no result |

At slow with bcs passives the bench stops with a timestep too small (node vref, 210.8
us), so that case stays listed in signoff/pending.

## Driver leakage into the reference energy at fast

The full signoff run of commit 204495b measured 74.1 CVref^2 of reference energy at fast
against 47.7 at typical (tran, schematic). Cause: with the vcm path at 0.25 um length,
each of the 17 drivers leaks about 10 nA at fast and 85 C (drv bench), and the 170 nA
from vcm over a 5 us conversion is as much charge as the whole reset. Fix: not yet. The
row is a stretch row, and drivers scaled to their loads would cut the leakage with the
bottom-plate parasitic.

## Held samples near Nyquist at fast

The first sample-and-hold record of the bootswitch bench (64 samples of a -1 dBFS sine,
31 periods, one per conversion) gave -60.8 dBc of HD3 at fast against -72 dBc, while it
gave -73.4 dBc read right after the sampling edge (`signoff sim ... bootswitch --corner
fast`, schematic). Cause: the record kept every bottom plate on vcm, so a low sample sat
near ground through cycles 4 to 12 while the midpoint was clamped to vcm, and the inner
switch's off-current at 85 C lifted it. In the converter the lower side's plates rise by
vcm on cycle 4, so its top is then near the clamp. Fix, in part: the record lifts the
lower side's bottom plates by vcm on cycle 4 of each sample, as the control does. That
gives -69.96 dBc at fast (2026-12-25, `signoff sim signoff/daptwostep.toml bootswitch
--corner fast`, schematic), still 2 dB short, with a cubic term of -5.5e-3 per V^2 in
the fit of the held error, and -80.8 dBc at typical. The distortion is 0.14 mV at -1 dBFS,
under a tenth of an LSB.

Third attempt, in two steps, on the record alone (benches/sampling.sp, the same record
the bootswitch bench runs, 2026-12-25, fast unless named, schematic):

| Change | HD3 (dBc) | Cubic term (1/V^2) |
|---|---|---|
| record as before, held top read at the next conversion's cycle 1 | -69.96 | -5.5e-3 |
| held top read at the last decision (end of cycle 12), lift step taken out | -71.72 | -4.4e-3 |
| and M2 (the switch on the top) 5 um / 0.25 um, less leakage | -65.26 | -9.8e-3 |
| and M2 2 um / 0.13 um | -75.01 | -2.9e-3 |
| and M2 1.5 um / 0.13 um | -77.60 | -2.0e-3 |
| and M2 1.5 um, M1 4.5 um / 0.13 um (kept) | -78.11 | -1.8e-3 |

The read point: after cycle 12 the converter no longer uses the sample, but the record
dropped the lower side's lift there and read the top a cycle later, so a low top sat
against the clamped midpoint for 2.5 cycles instead of the converter's 1.5. Reading at
the last decision, less the lift step measured across its edge on that sample, is what
the comparator sees. It gained 1.8 dB, not enough. The fit of the held error with terms
in the input's slope (a tracking delay of 1.3 to 1.9 ns) left 44 uV rms, and its static
cubic term alone gave -73 dBc, so the distortion was static. A longer M2 made it worse
in proportion to its gate area (W L), not better, so M2's channel charge, which lands on
the top when the switch opens and follows the input through the body effect, was the
cause and its leakage was not. M2 went to 1.5 um and M1 to 4.5 um: the series
resistance rises by a third, the tracking delay to 1.8 ns, and M1's charge goes to vin
and the midpoint. HD3 is now -78.1 / -86.6 / -94.8 dBc at fast / typical / slow on the
record alone; the bootswitch bench's figures are in doc/results.md.

## Bootswitch bench load and step failures

With the 256-unit array cell as the load of each top, the held tops drifted by about
0.1 mV/us while the bootswitch drew 3 pA, a numerical effect of the units' series
resistors in many parallel branches. The bench lumps each side's units into two kit MIM
capacitors of the same area and edge (238 units to the bottom plates, 18 on the group
net). The long record also stopped with 'timestep too small' a few ns after some
sampling edges. A 10 ns step limit, 10 pF on the bench's vcm behind its 100 ohm and
short cases that stop after their conversions let it complete at the three corners
(see Bootswitch bench numerics).

## Bootswitch bench numerics

The sine record moved into benches/sampling.inc, so that the model bench can run it
alone; the bootswitch deck includes it. Only the order of the deck's elements changed,
and the whole deck then stopped with a timestep too small at fast (95.4 us, node vcm),
and the record alone at slow (100.8 us, vcm). The stops come about 0.8 us or 0.6 us into a conversion, on a node that
many cases share (vcm, vref, vcmb) or on a control net, and move with any change of
options. Runs of the whole deck (2026-12-25, ngspice in batch on signoff's netlists):

| Starting deck | Change | Case | Result |
|---|---|---|---|
| vcm behind 100 ohm and 10 pF | maxord=2 | fast | stops at the same time and node |
| vcm behind 100 ohm and 10 pF | 1 Tohm shunt on every node (rshunt) | fast, slow | finishes at fast (droop 0.0512 LSB as before); stops at slow (95.8 us, vcm) |
| the same with the shunt | trapezoidal integration | slow | stops at 160.8 us (vcm) |
| the same with the shunt | gmin 1e-11 | slow | finishes |
| the same with the shunt | vcm straight from its source | slow | finishes; then at the three corners and three crossings; stops at slow with bcs passives (210.8 us, vref) |
| shunt, vcm from its source | gmin 1e-11 | slow, bcs passives | stops at 295.8 us (vcmb) |
| shunt, vcm from its source | vntol 1e-5 | slow, bcs passives | stops at 55.8 us (vcmb) |
| shunt, vcm from its source | vref through 1 mohm | slow, bcs passives | stops at 85.8 us (the P case's smp) |
| shunt, vcm from its source | abstol 1e-10 | slow, bcs passives | finishes |
| shunt, vcm from its source | abstol 1e-10 | every corner and crossing | stops at slow (10.8 us, vref), slow with 1.32 V (215.7 us) and fast with wcs passives (145.6 us, vcmb) |

The bench keeps the shunt and vcm straight from its source, which run at the three
corners and at three crossings; the clamps draw only leakage from vcm, so its source
impedance bears on no figure, and the shunt adds under 0.002 LSB of droop. The cause
was not found. At slow with bcs passives it still stops (node vref, 210.8 us), which
stays in signoff/pending.

## Group driver leakage in the droop cases

The first droop figure with the attenuation group was 0.29 LSB at fast against 0.25.
Cause: in the bench, the group's driver leaks while the group net floats between the
sampling edge and cycle 3, which moves the top through the group's capacitors without
taking charge from the top. That is not droop of the sample. Fix: the bench removes
that share with the top-to-group ratio of its own group move (0.0695), which gives
0.051 LSB at fast.

## Bootswitch Ron too high

The first cut with 2 um switches gave 1.6 kohm at slow (bootswitch bench). The switches
were widened to 3 um, which gives 1.08 kohm at slow.

## Driver leakage near the limit

A vcm path of 2 um by 0.5 um leaked 16.9 nA at fast with the plate parked at ground,
close to the 20 nA budget (drv bench). Sweeping the length showed that 0.25 um has
nearly the best product of on-resistance and leakage, and it leaks 9.9 nA at fast.

## Comparator output reset devices too long

Output reset devices of 6 um length gave wrong decisions, because their gate-drain
capacitance pulled the faster-falling output down (comparator_speed bench, first cut).
They were shortened to 1 um.

## Comparator offset and noise over their limits

The first-cut comparator gave a 3 sigma offset of 11.19 mV at 0.75 V (30 samples,
typical) against 8 mV, and a noise estimate of 0.641 mV at fast against 0.5 mV
(schematic, comparator_offset and comparator_noise benches). The first diagnosis blamed
the latch input devices. Shifting one gate at a time by 10 mV showed instead that the
PMOS latch pair dominated, at 0.38 to 0.54 mV of input offset per mV, because the first
stage had a gain of only 5 to 10 when the latch took over. Three attempts followed:
more latch area at the same W/L (offset still about 7.3 mV 3 sigma at 1.0 V), a longer
PMOS latch pair with a stronger latch tail (offset met, but kickback at fast 0.408 mV
against 0.39 mV), and larger integration capacitors of 5 um by 5 um on top of that.
The last one gives 3.80 to 5.15 mV 3 sigma over 0.5 to 1.0 V at typical (30 samples),
0.219 mV of noise at fast and 0.315 mV of kickback at fast. The price is energy: 0.8 to
1.5 pJ a decision against the plan's 150 fJ, about 3 uW at 200 kS/s, well inside the
15 uW limit.

## d_cosim ports wider than 32 bits

A single 65-bit output vector did not compile in the library that ngspice's vlnggen
builds, and a port of 33 to 64 bits would read the wrong bits. The wrapper splits the
outputs into three ports of 22, 22 and 21 bits, and the build checks their order.

## d_cosim vector order

In a d_cosim pin list the first node is the top bit of the port. The first macro
netlist listed the control's outputs from bit 0 up, which was caught by reading the
generated model headers before the first whole-converter run. The generator now lists
them from the top bit down, and the control's smoke deck checks the mapping.

## Whole-converter run time

One tran run took about 19 minutes on one core before this round, and with the
attenuation group, the step test and the warm-up conversion it took 22 to 25 minutes
with eight runs side by side. The aim is under 10 minutes on one core. Profiles of the
warm-up and one held conversion at typical (`rusage all` in copies of the deck,
schematic, 2026-12-25, with other runs on the machine) showed that 87% of the time is
spent loading the PSP device models, so the only levers are fewer time points and
fewer Newton iterations. Attempts, on warm-up plus one conversion:

| Setting | Time points | Analysis time | Codes | Charges against the first row |
|---|---|---|---|---|
| reltol 1e-4, gear, step limit 2 ns, Sparse solver | 19963 | 384 s | same | reference |
| the same with KLU | 19945 | 377 s | same | vcm +0.9% |
| KLU, reltol 1e-3, step limit 10 ns | 7920 | 178 s | same | vref -7%, vcm +1.6%, vdd -1.2% |
| KLU, reltol 1e-3, step limit 20 ns | 7479 | 173 s | same | vref -9%, vcm +1.4% |
| KLU, reltol 2e-4, vntol 1e-5, abstol 1e-10 | 12684 | 233 s | same | vref -3%, vcm +0.9% |
| KLU, reltol 1e-3, trapezoidal | 6457 | 173 s | same | vref +14% against gear |
| KLU, reltol 1e-3, trtol 7 for the d_cosim devices | 4130 | 111 s | one bit differs | vdd x3.2 |
| KLU, reltol 1e-4, trtol 7 for the d_cosim devices | 9668 | 229 s | same | within 1% |
| without the eleven pin loads | 8652 | 215 s | same | same |

ngspice sets trtol to 1 for the whole circuit once it holds XSPICE devices, which is why
the time points are so dense. The last setting but one (reltol 1e-4 with trtol 7) kept
the charges best, but its first time step failed at fast. The deck uses KLU, reltol
1e-3 and a 10 ns step limit, which gave the same codes as the reference setting in the
profile at typical, met the static-code rows at all three corners, and took 12.0 to 13.3 minutes a run with other runs on the machine. The
reference energy, a stretch figure, moves by about 1.5% with it. The aim of 10 minutes
is not met. The remaining levers are the driver's interlock logic (26 of its 30
transistors, 19 drivers) and the kit cells between the control and the array.

The full run of commit 563e5c7 (`.ci/run` in a clean clone, 2026-12-25) took 60.9
minutes on 8 cores and 239 minutes of CPU time, which ended SIGNOFF OPEN with exit 0.
The specification's rows took 32 minutes, set by agree (19 to 21 minutes a corner, one
tran run plus the model's block runs) and tran (13 to 14 minutes), and the planted
faults 28 minutes, mostly the model bench rerun at three corners for the unbalanced top
wiring (14 minutes each, 30 mismatch runs of the offset deck and the bootswitch deck
among them). On a machine of 2 cores that CPU time alone is about two hours, which is
CI's limit, so the model bench and the whole-converter decks are the next things to
make shorter. The aims of 30 minutes on 8 cores and 2 CPU hours are not met.

Cuts after that run, each on one corner (`signoff sim`, 2026-12-25, other runs on the
machine):

- The planted fault top_wiring_unbalanced is judged by row top_balance, the P/N ratio
  of the step test, which it moves to -8.0% at each corner against 0.1%, instead of by
  the model's SNDR: a balance run takes seconds, the model bench 14 minutes a corner.
  The model's own test still shows the same slip taking its SNDR under 56 dB
  (tests/test_adc.py).
- The model and agree benches run the bootswitch's sine record alone
  (benches/sampling.sp) for the sampling error, instead of the whole bootswitch deck:
  72 to 87 s against about 7 minutes. The model bench at typical took 8.2 minutes (13.9
  before) and agree 16.0 minutes (20.9 before), with the same figures (SNDR 59.8 dB,
  DNL 0.175 LSB, agreement 0 LSB).
- Left as they are: the wake bench converts five inputs, the last two of which are the
  reference for the first three; the comparator offset deck bisects with eleven steps at
  four common modes (about 10 s a sample, 30 samples a corner in the model bench).

The full run of commit cb0c75e with these cuts (`.ci/run` in a clean clone, 2026-12-25)
ended SIGNOFF PASS in 30.2 minutes on 8 cores and 174 minutes of CPU time, with the
specification's rows taking 28 minutes and the planted faults 50 s. Other work shared
the machine during that run (layout runs and single-corner benches), so both are upper
bounds. The rows are set by agree (16 to 17 minutes a corner) and tran (14 to 15). One
tran run still takes 14 minutes on one core against the aim of 10, and the CPU time is
still over the aim of 2 hours: on a machine of 2 cores CI would take about 90 minutes.

With the drawn array, its own configuration and the layout checks, the full run of
commit 7080f12 took 30.2 minutes on 8 cores and 178 minutes of CPU time with nothing
else on the machine (`.ci/run` in a clean clone, 2026-12-25). The array's own run takes
under a minute, and the extraction adds seconds to each run of the macro. The aims of
30 minutes and 2 CPU hours are not met; the remaining levers are the same.

The decision latch doubled the whole-converter runs. At the relative tolerance that the
latch needs (1e-4, see "Comparator gate current") tran takes 28 to 30 minutes a corner,
agree 31 to 33 and wake 13 to 14, and the model bench 13 to 15 with the gate current in
the model. The full run of commit 3f504a7 took 49 minutes on 8 cores, with the model's
long records running beside its last 50 minutes (`.ci/run` in a clean clone,
2026-12-25). A shorter step limit in place of the tighter tolerance was not tried.

## DAC array layout against its plan

The first drawing of layout/dac_array.tcl met four faults of the plan (2026-12-25,
`signoff run signoff/dac_array.toml` and `signoff extract`, extracted layout):

- A grounded TopMetal1 line cannot pass between two pads at the 4.2 um pitch: it needs
  4.92 um (1.64 um of space, line and space) and 2.2 um is there. A vss dummy row and a
  vss dummy column now lie between the quadrants, their pads joined into the line, so the
  array has 150 dummies instead of 100.
- Two mirror-image top routes that must cross do so on the mirror axis, so the crossing
  cannot be balanced by a mirrored copy. N passes under P on TopMetal1 down the centre
  column, where three dummies give way. The extracted tops differ by 0.8 fF, 0.03% of a
  side, and the array's row reads 0.031 to 0.037%.
- Ties in the dummy ring alone leave the centre about 38 um from a tie, so ties also run
  along the inner dummy row and column (about 19.5 um at the worst point).
- The schematic's estimated loads were low: 23 fF per top against about 41 fF extracted
  outside the units, and 1% per bottom net against 8 to 13% to vss for the large groups.
  The wiring between a unit's own plates adds about 0.35 fF a unit (3.9%), which moves
  with the bottoms and counts as weight, so tran and the model's block runs now take the
  unit from a copy of the extracted array instead of the kit's cell alone.

The first planted layout fault typed pm9 as pl9 in the placement table. That left pm9
with no unit, the script stopped on the missing net, and Magic still exited with status
0, so the fault's build kept the GDS of the clean copy and LVS passed. The layout rule
now deletes the GDS first and fails on any 'Error' line in Magic's log, and the planted
fault moves one pm8 unit to pl8, which builds and fails LVS.

With the estimated loads gone, the planted fault top_wiring_unbalanced (230 fF instead
of 23 fF of estimated wiring on the P top) has nothing to change and was removed. A
layout slip in its place, P's south spine drawn on for 20 um over the bottom buses,
moved the array's ratio by 0.08% and stayed inside the 0.1% row, so no layout fault is
aimed at the balance rows yet; the model's own test keeps the SNDR check of an
unbalanced top (tests/test_adc.py).

## Model against the extracted array

With the extracted array in every run, the full run of commit 616474c (`.ci/run` in a
clean clone, 2026-12-25) met every row but model_agreement: the model's codes were one
LSB short of the transistors' at both ends and at the steps near plus and minus 0.5 V,
2 LSB at slow and fast. The model's gain was 0.2% low: 0.9646 against the step test's
0.9667 at typical. Attempts, each on the agree bench's own parameters at the corner:

| Model | Gain at typical | agree, typical / slow / fast (LSB) |
|---|---|---|
| unit and top wiring from the extracted array | 0.9632 | 1 / 2 / 2 (full run of 616474c) |
| and each group's capacitance onto its own top and onto the other top | 0.9646 | 1 / 1 / 2 (`signoff sim ... agree`) |
| and the array's 1.1 fF between the tops | 0.9655 | not run |
| and the comparator's coupling between its inputs after it has fired, 8.2 fF | 0.9669 | 1 / 1 / 2 (`signoff sim ... agree`) |

The transistor step test showed the cause: when one side's bottoms step, the other top
follows by 1.3 mV, four times what the array's couplings give. The comparator's inputs
couple through its first stage, and once it has fired, as it does before every move,
about 3.5 fF of each input's load becomes coupling to the other input. The block deck
measured the comparator fresh and counted all of it as load to ground. It now fires the
comparator before the ramps and measures the current into the standing input, and the
model carries that coupling between the tops, with the array's own.

That brought the model's gain within 0.02% of the step test's, and every code at typical
agrees but those at plus and minus 1.0 V (1006 and 17 against 1007 and 16). At fast two
differences remain: -1.0 V gives 16 on transistors and 14 in the model, and plus and
minus 1 mV give 513 and 510 on transistors, a step of three codes for one LSB of input,
where the model gives 512 and 511. The transistors' step at mid-scale at fast was there
before the array was drawn (512 and 510 in the full run of cb0c75e) and is not in the
model, whose comparator offset comes from one nominal run at four common modes. The row
stays in signoff/pending with 2 LSB at fast, after the three attempts above.

Two causes of that step are ruled out at fast. The nominal offset run gives 0.01 mV at
every common mode. In a deck of the comparator alone, its inputs floating on 2.48 pF
each and fired once with 0.5 mV either way, the decision left under 0.001 mV of
differential kickback on the inputs, and 0.23 mV of common-mode kickback (ngspice on
the netlists of the agree bench at fast from the run of 7080f12, 2026-12-25).

A run of tran with the tops saved (a copy of the deck that writes both tops and the
comparator clock, `signoff sim` at fast and typical on commit c300197, extracted array)
points at the D1 lift instead. Reading the differential 1 ns before each decision of the
conversions of plus and minus 1 mV, the lift of the lower side by vcm moves the tops by
480.5 mV at fast, and the binary steps after it plus one more LSB step add up to 0.85
and 1.29 mV more than that: the lift is short by 0.45 to 0.7 LSB. At typical it is short
by 0.19 and 0.30 mV. Every later move also uses vcm, so a vcm that sags only while
most plates sit on it was the first suspect.

It was not vcm. The same run on commit 0be7b1b with vcm and vref saved at the pins
(`signoff sim` of a copy of tran at fast, 2026-12-25) shows vcm within 16 uV of 0.5 V
and vref within 1 uV of 1.0 V at every decision. Reading each top alone instead showed
the cause: a top that stands still drifts down while the comparator's clock is high,
by 0.5 mV a cycle at 0.95 V and 0.1 mV a cycle at 0.70 V. The input pair's gates tunnel
into the channel, which sits near ground while the comparator decides. A DC sweep of
the comparator alone with its clock high gives 0.54 nA into an input at 0.5 V, 12.2 nA
at 0.95 V and 16.1 nA at 1.0 V at fast (ff, 1.32 V, 85 C), against 2.9 nA at 1.0 V at
typical and 0.5 nA at slow. The lifted side stands half a volt above the other for the
cycle after D1 and loses more charge, which is the lift falling short, and the
three-code step at mid-scale.

The model now carries it. benches/model_blocks.sp sweeps that gate current from 0 to
1.3 V at the corner, and the model takes it off each top for as long as the comparator
is clocked after every decision, at the voltage of that decision. On the transistor
codes of the runs above, with the comparator clocked for the whole half cycle, the model
agrees within 1 LSB at every corner: 0 at typical, 1 at slow (-0.52 V), and 1 at fast
(+1.0 V, 1007 against 1008), where the mid-scale step comes out as 513 and 510 in both
(`signoff sim ... agree --corner fast` on the working tree after 0be7b1b gave 1 LSB).
The same model then showed what the current costs: at fast the model bench gave 55.19 dB
SNDR against 56 and a worst DNL of 1 LSB, a missing code at mid-scale. So the circuit
was changed as well (next section).

## Comparator gate current

The comparator was clocked for the whole second half of each decision cycle, 208 ns,
though it decides in 10 to 25 ns, because the control reads its output on the next
rising edge. For all that time its input pair draws the gate current above from both
tops. A decision latch in sar_core now stops the comparator's clock as soon as one
output rises and holds the decision until cclk falls: a NOR latch on the two outputs for
the decision, and a second one, set by either output and cleared by cclk low, that gates
the comparator clock. The comparator is then clocked for 11 ns at fast and 17 ns at slow
at 0.5 mV (comparator and latch alone), and the gate current's charge falls by more than
ten times. In the whole converter at fast the code error went from 1.376 to 0.138 LSB and
the placement from 1.21 to 0.65 LSB, and the power at fast fell from 3.84 to 2.57 uW,
because the first stage no longer draws current for the rest of the half cycle (tran at
fast, schematic cells and extracted array, working tree after 0be7b1b).

Two failures came with it. With two static latches the operating point at typical no
longer converged (gmin and source stepping and the transient operating point all
failed). A 1 Tohm shunt on every node (`.option rshunt`) brings it in, and takes 1 pA
from a top at 1 V. At slow the run at the bench's relative tolerance of 1e-3 gave a code
error of 17.8 LSB: some decisions were read the wrong way. Both latches jumped state
together within one 0.35 ns step that followed a 3.7 ns one, while both comparator
outputs were still creeping up near 0.15 V, which no gate input can have seen. A
comparator and latch alone at slow decided correctly with the same inputs. Estimated
wire loads of 3 to 5 fF on the latch nodes cut the wrong decisions but did not remove
them (code error 9.2 LSB). With a relative tolerance of 1e-4 the slow run gave a code
error of 0.841 LSB and a placement of 0.684 LSB, as before the change, in 26 minutes
against 15. tran and wake now run at 1e-4.

The full run of commit 3f504a7 (`.ci/run` in a clean clone, 2026-12-25) met every row
with the latch in place. The code error is 0.389, 0.841 and 0.138 LSB at typical, slow
and fast, against 0.160, 0.841 and 1.376 before, so typical moved up and fast down, all
inside their limits. The model agrees within 1, 1 and 0 LSB, and its SNDR at fast is
59.36 dB with a worst DNL of 0.255 LSB.
