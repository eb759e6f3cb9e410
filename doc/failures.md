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
schematic). Every row held except one. At fast with 1.08 V the comparator's first stage
had a gain of -0.007 at 1.0 V common mode when the latch took over, against 6.3 at
0.75 V, so the noise bench found no estimate there. Cause: with the inputs at 1.0 V the
tail node sits at 0.78 V and the integrating nodes, precharged to only 1.08 V, run into
it before the latch fires. Decisions at 0.5 LSB are still right (23 ns), but noise and
offset at that point fall to the latch alone. Fix: not yet. The case is listed in
signoff/pending. A later latch handover or a first stage with more headroom at high
common mode are the candidates.

| Bench | fast, 85 C, 1.08 V | slow, -20 C, 1.32 V |
|---|---|---|
| bootswitch droop | 0.041 LSB | 0.158 LSB |
| drv settling, leakage | 28.3 ns, 10.9 nA | 45.6 ns, 0.0006 nA |
| comparator decision | 23.0 ns | 27.7 ns |
| comparator noise | no estimate at 1.0 V (see above) | 0.112 mV |

## Driver leakage into the reference energy at fast

The full signoff run of commit 204495b measured 74.1 CVref^2 of reference energy at fast
against 47.7 at typical (tran, schematic). Cause: with the vcm path at 0.25 um length,
each of the 17 drivers leaks about 10 nA at fast and 85 C (drv bench), and the 170 nA
from vcm over a 5 us conversion is as much charge as the whole reset. Fix: not yet. The
row is a stretch row, and drivers scaled to their loads would cut the leakage with the
bottom-plate parasitic.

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
