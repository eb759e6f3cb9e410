Design review
=============

Before design work the plan was read against the specification and its locked
limits. Each finding below was shown with a worked case. A second reading of the plan
added findings 11 to 14. The table gives the case, its severity, the fix (or why there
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
