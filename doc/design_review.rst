Design review
=============

Before design work the plan was read against the specification and its locked
limits. Each finding below was shown with a worked case. A second reading of the plan
added findings 11 to 14. A second round on the landed converter and on the layout plan
added findings 15 to 30, of which 23 to 26 concern the drawn array and are covered when
it is drawn. The table gives the case, its severity, the fix (or why there
is none) and the test or run that covers it. Figures name their run. "Golden model"
means ``make energy`` (``model/energy.py``); "schematic" means a transistor run of
the xschem schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The reference paper's second step read literally (section 3.2) joins a
       second array held at Vcm to the working top plate after the first step.
       Charge sharing pulls the top toward Vcm and the residue is lost.
     - serious
     - The fine pairs and Crest belong to the P array from the start and P is the
       working side in every conversion. There are no connection switches.
     - Golden model: every one of the 1024 codes is exact with ideal capacitors,
       and the literal join gives a worst code error of 31 LSB
       (``tests/test_energy.py``, ``make energy``).
   * - 2
     - A bootswitch of 60 ohm leaks enough at fast to droop a held top plate by
       8 to 35 LSB.
     - serious
     - Ron near 1 kohm (3 um devices, 1.08 kohm at slow in the bootswitch bench,
       schematic) and a T-switch whose
       midpoint is clamped to vcm in hold.
     - ``bootswitch`` bench: ron_max_kohm and droop_lsb at each corner, project
       row ``bootswitch_droop``. ``tran`` at fast with inputs at plus and minus
       0.92 FS.
   * - 3
     - With an S5 switch open in reset, half of each array keeps its old charge,
       so a bench that holds each input for several conversions hides the error.
     - serious
     - No S5. The reset returns every bottom plate to its sampling state with the
       tops floating, and one bootswitch samples the whole array.
     - ``tran`` converts eight unlike inputs back to back, each once.
   * - 4
     - A reset that leaves half of each array on vcm while the tops track back from
       about 0.75 V draws about 32 CVref^2 from vcm per conversion.
     - serious
     - Floating-top reset, so tracking draws vcm charge only for the change of the
       input. Finding 11 shows that the reset itself still costs the same amount.
     - Golden model per phase and per source, 3-bit case counted by hand.
   * - 5
     - At slow a minimum-length transmission gate is off near 0.5 V, where the vcm
       paths and the comparator input pair sit.
     - serious
     - The driver's vcm path uses 0.25 um NMOS and 0.3 um PMOS devices, the
       bootswitch clamp a 1 um NMOS, and the comparator input pair 0.7 um devices.
     - ``drv`` bench: Ron of the vcm path from 0 to 1.1 V at slow. ``tran`` at slow.
   * - 6
     - Top-plate parasitics scale every DAC move but not the sample, so the
       converter clips before full scale.
     - serious
     - Top-plate wiring of 23 fF and a comparator and switch load kept near 2.5% of
       the array on each side, equal on both sides.
     - ``tran`` in the full signoff run of commit 204495b: the fitted gain is 1.029 to
       1.030 and the inputs at plus and minus 0.92 FS give codes 996 and 27 to 28 at
       every corner (schematic), so nothing clips.
   * - 7
     - Cycle 4 is free only without parasitics; each percent of top and bottom
       parasitic adds about 1.1 and 1.3 CVref^2.
     - minor
     - ``make energy`` takes both parasitics.
     - Golden model with 2.2% top and 1% bottom parasitic gives 45.44 CVref^2;
       the first ``tran`` at typical measured 45.46 CVref^2 (schematic,
       ``signoff sim``, first-cut comparator).
   * - 8
     - A double-tail comparator has no operating point at the moment of decision,
       so .noise there gives onoise over zero.
     - serious
     - .noise at a frozen mid-integration point, integrated over 1/(2 T_int), plus
       the latch noise over the first-stage gain, printed as an estimate.
     - ``comparator_noise`` bench and its tests in ``tests/``.
   * - 9
     - CI time was not budgeted for whole-converter runs at three corners.
     - serious
     - tstep, tmax and ``minutes`` set on the long benches, faults aimed at short
       benches. signoff runs the corners side by side.
     - One ``tran`` at typical took 19 minutes alone on one core (``signoff sim``).
       In CI, signoff runs the corners side by side, and with eight runs at once
       a ``tran`` or ``agree`` takes about 30 minutes. The full CI runs of commits
       204495b and 4507bb1 took 44.5 and 36.8 minutes on 8 cores, and their faults
       checks reran only the rows the faults aim at (78 and 84 s).
   * - 10
     - The comparator offset moves with its common mode, which moves DNL near
       codes 256, 512 and 768.
     - minor
     - The offset bench measures each sample at 0.5, 0.75 and 1.0 V.
     - ``comparator_offset`` prints vos_mv, vos_cm050_mv and vos_cm100_mv. The
       ``model`` bench runs the same deck at its corner and gives the model the
       offset against common mode. That run has no mismatch, so the model sees the
       systematic part only (listed in signoff/pending).
   * - 11
     - The floating-top reset itself draws about 16 CVref^2 from vcm on each side:
       a half that ends level with its partner must be pulled 0.5 V apart from it
       again while the top floats, and the half that lands on vcm takes 64 Cu x
       0.5 V. The plan budgeted only the forward moves (10.5 CVref^2).
     - serious (stretch row)
     - None found. The golden model searched every reset of up to two floating
       moves, a tracking step and a held move over the three levels, for every end
       state of the N array, and none costs less than 16 CVref^2 a side. Moving
       every plate to vcm first and letting the inputs re-sample costs 32 CVref^2 a
       side. The floating-top reset is kept, and the reference-energy row stays
       unmet with its figure.
     - Golden model: reset 31.88, switching 10.54, whole cycle 42.42 CVref^2 ideal.
       ``tran`` in the full signoff run of commit 204495b: 47.7, 44.4 and 74.1
       CVref^2 at typical, slow and fast (schematic).
   * - 12
     - The offset row is measured at 0.75 V alone, but the offset at 0.5 and 1.0 V
       sets the steps at plus and minus half scale.
     - serious
     - The same 30 seeds are run at 0.5, 0.75 and 1.0 V, each held to 8 mV.
     - Project rows ``comparator_offset_cm050`` and ``comparator_offset_cm100``:
       3.58 to 5.15 mV 3 sigma at typical over 30 samples (schematic, ``signoff
       sim`` of comparator_offset).
   * - 13
     - During cycle 3 the top still holds a low sample (0.02 V) while a clamped
       midpoint would sit at 0.5 V, so the inner switch leaks into the sample.
     - serious
     - The control raises ``hold`` only on the rising edge of cycle 4, so the
       midpoint floats near the sample through cycle 3.
     - ``bootswitch`` bench covers cycle 3 and cycles 4 to 12 in each droop case,
       project row ``bootswitch_droop``. The logic bench checks when ``hold`` rises.
   * - 14
     - A wake bench that holds one input can pass on a remembered sample while the
       bootswitch does not yet track.
     - serious
     - The wake bench steps the input by most of full scale during power-down and
       between conversions, and judges each code against its own input.
     - ``wake``: inputs -0.8 V, then 0.8, -0.7, 0.8, -0.7, 0.8 V; the last two
       codes are the reference for the first three.
   * - 15
     - Every DAC move is scaled by the top-plate ratio and the sample is not, so the converter clipped beyond about plus and minus 0.97 V: held inputs at -0.9912 and +0.9871 V gave codes 0 and 1023, 4.3 LSB after offset and gain (``tran`` at typical, schematic).
     - serious
     - An attenuation group of 18 units a side (pa from pl4, na from nl) follows its own input while tracking and goes to ground after the tops open, which scales the sample like the moves. 18 units cover a top-plate parasitic of 5% of the side (13 units), 2 units of margin and the comparator's 3 sigma offset (3 units).
     - Golden model: ``tests/test_energy.py`` converts from -1.0 to +1.0 V without clipping at 2.9% and 5% parasitic and with plus and minus 6 mV of offset, and shows the clipping without the group. ``tran`` holds plus and minus 1.0 V at every corner (rows static_codes and static_codes_typical). Model row ``model_range``.
   * - 16
     - DNL was one capacitor draw, and the model's comparator offsets came from a run without mismatch.
     - serious
     - DNL and INL as the 95th percentile and the worst over 150 capacitor seeds, each paired with one of the 30 offset samples. The model bench runs the offset deck for the 30 fixed seeds at its corner and takes each sample's offsets at 0.47, 0.5, 0.75 and 1.0 V.
     - ``model`` bench (dnl_lsb is the worst), ``tests/test_adc.py``.
   * - 17
     - Nothing checked the P/N top-plate balance, and the comparator's input capacitance was taken at one bias point.
     - serious
     - The model takes each top's parasitic against its own voltage, from block runs at 0 to 1.0 V. A step test on each top gives the ratio mismatch.
     - Project row ``top_balance`` on the ``balance`` bench (at most 0.1%, schematic). The drawn array's own row comes with the layout.
   * - 18
     - The model sampled instantly, so its SNDR near Nyquist showed quantization and noise only.
     - serious
     - The bootswitch bench samples and holds a coherent sine near Nyquist at every corner, and the model takes the fitted sampling error (k1, k2, k3) of its corner.
     - Project row ``sampling_hd3`` (at most -72 dBc), ``model`` bench.
   * - 19
     - The energy window started at the first reset after power-down.
     - minor
     - One warm-up conversion before the eight held inputs, and codes, energy and power over the eight.
     - ``tran``.
   * - 20
     - Driver settling was judged against the slot's own end value.
     - minor
     - Error against the target level.
     - ``drv`` bench, row ``driver_settling``, planted fault ``driver_short_vcm_path``.
   * - 21
     - Power and power-down current left out the kit cells on vddd.
     - minor
     - vddd current printed beside both.
     - ``tran`` (vddd_current_ua), ``wake`` (pd_vddd_current_ua).
   * - 22
     - At fast with 1.08 V the comparator's first stage had no gain at 1.0 V common mode.
     - serious
     - A second latch supply per side gated by the integrating node hands over after 0.21 to 0.34 V of fall (doc/failures.md).
     - The noise and speed benches run every corner at its own supply and at 1.08 V and judge the worse (rows comparator_noise and comparator_decision). Offset at fast with 1.08 V recorded once (6.88 mV 3 sigma at 1.0 V, 30 seeds).
   * - 23
     - Layout plan: P and N interleaved column by column couple the two tops by 60 to 120 fF.
     - serious
     - P and N in separate blocks, common centroid as blocks, grounded lines on the boundaries.
     - layout/dac_array.tcl draws P in the top-left and bottom-right quadrants and N in the
       other two, with a vss dummy row and column between them. The tops couple by 1.1 fF
       in the extraction. Row ``top_ratio_mismatch`` of signoff/dac_array.toml and the
       static-code rows of ``tran`` on the extracted array.
   * - 24
     - Layout plan: TopMetal1 leads cannot leave through the dummy ring at the unit pitch.
     - serious
     - Spines and exits on TopMetal2, P and N as mirror images.
     - DRC of signoff/dac_array.toml. The tops cross once, on the centre column, where N
       passes under P on TopMetal1.
   * - 25
     - Layout plan: all bottom nets under one top spine load that top alone.
     - serious
     - Bottom nets leave on the edge opposite the top exits, with a per-group weight check.
     - Bottom nets leave on the south edge, the tops on the north. Bench ``array`` of
       signoff/dac_array.toml prints each group's weight beside row ``top_ratio_mismatch``.
   * - 26
     - Layout plan: the kit cell's Metal5 plate alone is about 5% bottom parasitic.
     - minor
     - Bottom parasitic budgeted per net from the kit cell and track.
     - The extraction (check ``pex`` of signoff/dac_array.toml) replaces the schematic's
       estimated loads in every run, and ``tran`` normalises the energy to the unit taken
       from the extracted array.
   * - 27
     - The group nets had no drivers, so a floating group would drop out of its parent's moves.
     - serious
     - 19 drivers and 57 selects. The control copies the parent's select from cycle 3 on, turns the group's levels off from the falling edge of cycle 1 and parks it at ground with pd.
     - Logic bench with 19-driver vectors and group checks, two RTL mutations in its self-test, cosim smoke run, ``tran`` at three corners.
   * - 28
     - A plain transmission gate as the group's input switch stops near 0.45 V at slow.
     - serious
     - The group's switch shares its side's bootstrapped gate.
     - ``bootswitch`` bench with the group's switch and driver as load, ``tran`` at slow.
   * - 29
     - g = Cp + 2 leaves no room for the comparator's offset at the ends.
     - serious
     - g = 18 includes 3 units for the 3 sigma offset.
     - Golden model with plus and minus 6 mV, ``model_range`` over the offset samples, ``tran`` with plus and minus 1.0 V.
   * - 30
     - With the group the steps move inward, so inputs placed at plus and minus 0.5 V no longer sit at the hand-over from N to the P pairs.
     - minor
     - ``tran`` places its inputs half an LSB either side of each step by the gain of a step test on a copy of the tops in the same run.
     - Project row ``transition_placement`` (within 2 LSB on the line fitted to the same run's codes).
   * - 31
     - The group was to go to ground on the rising edge of cycle 3, the edge on which the
       tops open. Its driver turns on within two gate delays, faster than the
       bootstrapped gate falls, so the group's bottom would leave its input while the top
       still tracks, and the sample would take a signal-dependent share of that move. The
       next edge after the rising edge of cycle 3 is the falling edge that fires D1.
     - serious
     - The tops open on the falling edge of cycle 2 (smp is the high half of cycle 2), so
       the group goes to ground half a cycle after the sample and half a cycle before D1.
       Tracking lasts 208 ns, about 80 time constants of the switch and the array. The
       group's levels are off from the falling edge of cycle 1, half a cycle before its
       input switch closes.
     - Logic bench (smp edges and the group selects in cycles 1 to 3, with the mutations
       ``smp_long`` and ``group_late`` in its self-test), cosim smoke run, ``bootswitch``
       bench on the same timing.
   * - 32
     - The comparator stays clocked for the whole half cycle after each decision. Its
       input pair's gates tunnel into the discharged channel, 12 nA at 0.95 V at fast
       and 85 C, and after D1 the lifted top stands half a volt above the other, so it
       loses about 1 mV more. At fast the model with that current gives 55.2 dB SNDR and
       a missing code at mid-scale.
     - serious
     - A decision latch in sar_core stops the comparator's clock once one output rises and
       holds the decision until cclk falls. The model takes the swept gate current off
       each top for the measured clocked time.
     - ``model_blocks`` (gate current against voltage, clocked time of comparator and
       latch), ``agree`` and ``model`` at every corner, ``tran`` at every corner.
   * - 33
     - vddd had no stated voltage. Below vdd, its highs leave PMOS gates on vdd
       partly on: power-down current at fast exceeds 1 uA.
     - serious
     - Pin tables: tie vddd to vdd.
     - No bench: ``wake`` ties them (benches/macro.inc).
