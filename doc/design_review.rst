Design review findings and what covers them
===========================================

The plan's design review raised findings R1 to R9, a second reading of the plan
raised three more cases (C1 to C3), the first review of built work raised S1 and S2, and
a review of the corner-match change raised T1 to T5. This table keeps, for
each finding, the failing case, its severity, the fix or the reason for none, and the
test or run that covers it. Where the covering part is not built yet, the part of the
plan that will carry it is named and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tri-stated HFD slice's driver node follows out through C_u by about 0.45 V. Parked
       at a rail it overstresses the off PMOS (116 % of 1.95 V in SKY130), and a stress figure
       that reads only V_DS, V_GS and V_BS misses V_GD of the pull-down.
     - high
     - Park disabled nodes near VDDL/2 with a weak keeper, count its droop share, and take
       stress over every terminal pair.
     - ``tests/test_stress.py`` holds the stress measurement to every terminal pair with a
       case where V_GD is the worst. Each HFD unit has a keeper of one long device a side,
       sized by WEAL for the parked level and held to a droop share of 1 % (``weal explain``
       prints the park level and the share per corner). The tran_low bench (mod 1, p1 1,
       twenty units and six slices disabled) holds rows ``low_droop``, ``low_stress_thin`` and
       ``low_stress_thick`` at every corner after extraction.
   * - R2
     - One P1 LSB slice at a quarter of its value moves droop by about 1 % at 2.5 Gb/s, so the
       lsb_quarter fault cannot break the 10 % droop row.
     - high
     - Keep the entry as planned, simulate it on the schematic first, list it as a miss with
       its numbers if it does not catch, and add hfd_unit_quarter on the row a run shows it
       breaking.
     - The fault entries ``lsb_quarter`` (on the locked ``droop``), ``lsb_quarter_low`` (on
       ``low_droop``, where that unit is P1's only one on) and ``hfd_unit_quarter`` (on
       ``predict_cutoff``), each run on the extracted ``ldd_sky130`` at every corner
       (``bash .ci/run`` on 71be176). hfd_unit_quarter catches (predict_cutoff 45 to 65 %). With
       lsb_quarter droop reads 7.0 to 12.8 % and misses at four of nine corners, and with
       lsb_quarter_low low_droop reads 37.7 to 47.8 %, but both rows already miss at ss_hot
       without the fault, so signoff counts no catch and both entries stand in
       ``signoff/pending`` with their numbers.
   * - R3
     - With Cm shorted, G is driven between 0 and VDDL and the eye stays open, while ibias reads
       about 13 mA and the gate swing about 1.8 V.
     - high
     - Keep the spec:eye entry, list it if a run confirms the open eye, and add entries on
       spec:ibias and spec:predict_gate.
     - The fault ``shorted_cm`` with entries on the locked ``eye``, ``ibias`` and
       ``predict_gate``, on the extracted ``ldd_sky130`` at every corner. shorted_cm_ibias
       catches (ibias 4.75 to 34.6 mA, ``signoff run`` on d677bcb). The eye reads 47.3 to
       91.4 % (six corners under 60) and predict_gate 101 to 132 % at all nine corners, so both
       entries catch (``signoff run --only faults`` on 9a6a2fc). On d677bcb they missed, because
       at ss_cold the rise into the first ones never passed 20 % of the faulted imod (18.8 mA)
       and the post script voided that run. Such an edge now reads its whole run and fails its
       own row (``tests/test_tran.py``).
   * - R4
     - Thin-oxide stress fails at VDDL maximum in both kits (1.98 V against 1.95 V in SKY130).
     - medium
     - Separate stress_thin from stress_thick, list stress_thin at the three high-VDDL corners
       from the start, and name the worst device, pair and time so the attempts aim right.
     - ``tests/test_stress.py`` (worst device, pair and time, thick and thin kept apart). On the
       extracted ``ldd_sky130`` (``signoff sim`` on 7f5b7d6) the locked ``stress_thin`` reads
       107.9 to 109.1 % at the three corners with VDDL 1.98 V, V_GS of a P1 unit's output
       pull-down NMOS whose gate ng overshoots VDDL on d's rising edge, and 88.9 to 99.5 %
       elsewhere. ``low_stress_thin_vddl_max`` reads 107.7 to 108.9 %. Three attempts
       aimed at the device and pair that the measurement names are recorded under doc/attempts
       and held by ``stress_thin_vddl_max`` as out of reach. The rows stand in
       ``signoff/pending`` with this analysis.
   * - R5
     - G floats while a slice is off, so the 0-to-1 kick returns it to V_G,on whatever dV_G was,
       and the real error terms are the Miller charge through C_gd and drift over 32 off digits.
     - medium
     - Size C_m from the gate off level (Miller charge, drift, clamp above VDDH) in place of a
       kick-error budget.
     - ``weal/equations.py`` (``dv_g_needed``, ``g_peak_over_vddh``) and the slice bench after
       extraction at all seven corners: rows ``slice_first_bit`` (first bit against settled over
       each 32-digit run, ones after zeros included), ``slice_gate`` and ``slice_ioff``; the bench
       also prints ``gate_drift_mv`` over the zeros and ``gate_over_vddh_mv``.
   * - R6
     - At VDDL 1.08 V in SG13G2 the tail falls into triode and I_r drops by 16 to 27 %.
     - high
     - Put the stack headroom into WEAL's equations in both kits, use a replica steering device
       in the reference leg, and in SG13G2 switch the tail at the ground end or drive the pair
       from VDDH.
     - ``tests/test_equations.py::test_steering_stack_by_hand`` and the slice row ``slice_tail``
       (tail current at VDDL minimum against nominal) at all seven SKY130 corners. The SG13G2
       topology is not built yet (``plan:sg13g2``).
   * - R7
     - D_CMOS delays the data by about half a UI, so a bit centre taken from the stimulus clock
       falls on the crossing and reads about 50 % droop on a perfect driver.
     - medium
     - Take every bit centre at the sampling phase found on the eye.
     - ``tests/test_measure.py`` and ``tests/test_front.py`` with a response delayed by half a UI,
       and the slice bench and the driver's tran and tran_low benches, whose bit centres all
       come from the phase that opens the PRBS7 eye widest (1.26 UI at tt, 2 UI at ss_hot on the
       extracted driver, where d follows din by 0.78 and 1.05 UI).
   * - R8
     - The SKY130 sign-off run needs about 120 core-minutes with an extracted transient of
       3 minutes, twice its CI share on 2 cores.
     - high
     - Keep the budget as run count times (load plus run time) plus layout checks, measured on
       the slice first and on the driver when it lands.
     - The whole CI time on 2 cores with the whole driver and its faults is measured and written
       in the README (Run time): 80.7 minutes (``bash .ci/run`` on a clean clone of 71be176,
       ``taskset -c 0,1``), of which the spec check took 23.8 and the eight fault entries 43.8.
       A mismatch sample of the dc bench now runs only the two points that ibias and imod read.
       Merged fingers in the extracted netlist
       (``weal/merge.py``) and C-only extraction hold one extracted transient of the whole driver
       at 1 to 4 minutes on one core. Every row and fault is kept, so the budget is missed and
       stands in ``signoff/pending`` (``plan:budget_driver``) with its figure and analysis.
   * - R9
     - The energy stretch row is out of reach in SKY130 at every corner: headroom loss and
       reference currents alone exceed 4 pJ/bit.
     - medium
     - Put the reference currents into the energy equation, print the floor per corner, and
       keep the refinement off stretch rows.
     - ``tests/test_equations.py::test_energy_floor_by_hand`` and
       ``test_energy_floor_is_over_the_stretch_row_at_every_corner``; ``weal explain`` prints the
       floor per corner.
   * - C1
     - The droop bench puts its 32 ones before the 32 zeros, so the first ones after a long off
       run, where G has drifted, are never measured.
     - medium
     - The slice bench runs 32 ones after the 32 zeros and ``slice_first_bit`` includes that
       run, and the driver's tran bench does the same.
     - The slice bench after extraction at all nine corners: the worst first bit after the
       zeros is 4.35 % at ff_hot_lowsupply (3.9 % at fs_cold among the locked corners), with the
       gate drifting 4 to 11 mV over the zeros, not the 60 mV of the case (LFD modulation
       slice, Results). The driver's tran bench runs 32 ones after its 32 zeros too, and its
       droop at ss_hot is set there (10.94 %, the first one after the zeros).
   * - C2
     - Only bias code 4 and mod codes 7 and 1 are run, so swapped or dead control bits pass.
     - medium
     - A dc sweep of all eight bias and mod codes with a limit on each step, and transients that
       exercise each P2 and S bit and each delay tap.
     - The HFD's part: the codes bench switches the codes between isolated pulses and rows
       ``code_p2_b0`` to ``code_s_b2`` hold each bit's step against its group's mean step per unit,
       ``code_tap1`` to ``code_tap3`` and ``code_tap_step`` each tap's delay, so a dead or swapped
       bit or tap fails (``tests/test_front.py`` plants each). On the extracted ``ldd_sky130``
       every bit row is met and ``code_tap2`` misses by 14 ps (460.8 ps at ss_cold), standing in
       ``signoff/pending``. The LFD's part: the dc bench on the extracted ``ldd_sky130`` holds every bias and mod code with the
       data low and high, and rows ``bias_step_min``, ``bias_step_max``, ``mod_step_min`` and
       ``mod_step_max`` hold the step between every pair of neighbouring codes at the seven
       locked corners, so a dead bit (step 0 or 2) or two swapped bits (step -1) fail
       (``tests/test_dc.py`` plants both on ideal sources in ngspice).
   * - C3
     - The SG13G2 rows stay pending until its layout exists, and that layout is planned for the
       next release, so the first release can't be cut.
     - medium
     - The plan now moves the SG13G2 layout and its extracted sign-off into the first release.
     - The SG13G2 layout is not built yet (``plan:sg13g2`` in pending).
   * - S1
     - The HFD and LFD steps do not match over corners with one capacitor: an ideal VDDL step
       through a capacitor tuned flat at tt, scaled by the MIM corner, gave droop of 20.3 % at
       ff_cold and 18.2 % at ss_hot, and the charge balance asked for 1.7 pF where 2.7 pF was flat.
     - high
     - WEAL predicts the step error per corner and centres C_u between the extremes; the levers
       are tried as recorded attempts on the droop row.
     - The locked ``droop`` on the extracted ``ldd_sky130`` at nine corners (the front bench's
       ``front_droop`` before the top cell), the attempts and the comparison of WEAL's per-corner
       prediction with the bench (HFD (SKY130), Matching over corners). tran prints WEAL's droop
       at each corner next to the measured one (10.2 against 10.94 % at ss_hot).
   * - S2
     - The slice's post script exited at any corner the lock does not name, and two crossings
       missed ``slice_first_bit``.
     - medium
     - WEAL and every post script work at any corner; the crossings are mended and kept as cases
       of the configuration.
     - ``tests/test_predict.py`` runs a corner outside the lock; corners ``ff_hot_lowsupply`` and
       ``ss_hot_highcap`` with the row ``slice_first_bit_crossing`` (LFD modulation slice (SKY130),
       The two crossings).
   * - T1
     - Centring one capacitor cannot bring droop under 10 % (about 19 % left at both extremes).
     - high
     - The ordered levers: remove the extra charge, cut the LFD drain capacitance, and only with
       those an HFD level that does not follow VDDL.
     - The attempts on ``front_droop`` (HFD (SKY130), Matching over corners). The bias path's
       share of C_out is measured on the extracted ``ldd_lfd`` by the dc bench (stretch rows
       ``lfd_cout_on`` and ``lfd_cout_off``): the whole array puts 2.73 pF on out at 630 MHz,
       against the 2.04 pF of seven slices that the HFD is sized for, because the bias mirror
       takes three units' worth of slices at the slices' headroom (LFD array (SKY130), Sizing).
       The HFD is resized for it in the top cell (SKY130 driver, Sizing), and the
       locked ``droop`` on the extracted driver is 5.9 to 9.4 % but 10.94 % at ss_hot, where
       WEAL itself predicts 10.2 %.
   * - T2
     - The charge balance gives 1.7 pF where the stand-in needed 2.7 pF, outside the refinement's
       30 % window.
     - high
     - The equations carry the missing charge with its physics.
     - ``weal explain`` prints each term of C_u; HFD (SKY130) compares WEAL's per-corner prediction
       with the bench. The extra charge of the stand-in was its timing: an ideal step 50 ps
       ahead of the kicks.
   * - T3
     - An HFD level independent of VDDL needs 170 to 200 pF of decoupling and raises C_c and tau.
     - medium
     - Only together with the other levers, with its decoupling planned first.
     - Not adopted: an exploratory run with an ideal 1.45 V level was worse at ss_cold
       (HFD (SKY130), Matching over corners).
   * - T4
     - SG13G2 at 5 Gb/s could not be matched at ss_hot with SKY130's extra charge.
     - high
     - Stand-in study on one SG13G2 slice before its layout, and a limit of about 1.4 on the
       needed jump over the swing.
     - Not built yet (``plan:sg13g2``).
   * - T5
     - The SG13G2 run holds at least 35 transients, over its CI share, and a fault entry that
       misses blocks the release.
     - high
     - SG13G2's transient held under about 40 s after extraction, fault entries on the cheapest
       bench that the fault breaks, and shorted_cm settled on the built driver.
     - Not built yet (``plan:sg13g2``, ``plan:faults``).
