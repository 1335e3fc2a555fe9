Design review
=============

The Minrect plan was reviewed before any design work began. The table below
lists the findings of that design review. For each finding it gives the case
that failed, the severity the review assigned, the fix taken into the plan, and
the test or run that covers it. No limit of the specification was eased by any
fix. Findings R20 to R25 come from two later reviews of the plan, held after
the block had first been run at schematic level.

At the time of writing the primitive library holds the generators for the
multi-finger MOS, the interdigitated cross-coupled pair in its guard ring, the
via stacks, the guard rings, the isolated NMOS, the cap_cmim unit arrays and
the series transistor chains. Their 34 cells, the bridge stage among them, are in the ``primitives``
sign-off configuration, with the planted faults ``pair_metal_spacing``,
``ring_segment_removed``, ``nbulay_removed``, ``latchup_tie_far`` and
``wide_metal_gap``. The own checks cover closed rings, the latch-up tie
distance (LU.b) and the wide-metal spacing. The hand models and the bridge
stage with its bench are built, and the three bridge rows are met at every
corner. The rectifier, its gate drivers and its bias chain exist at schematic
level under ``signoff/rectifier.toml``, with the warm operating bench, the
quiescent bench and the three rectifier faults planted in the schematics, and
``make states`` records the state of each corner. The layout of the rectifier
and the start, startup, switch, sweep, sensitivity and leakage benches do not
exist yet.
Where a cover is not built yet, the last column says so, and you will find
there the row of ``signoff/pending`` that holds it open. Step numbers refer to the order of work
in the architecture.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ff_hot, RF off, vdc held at 1.00 V. The four stages alone conduct 386
       to 398 nA before any chain current, against the 100 nA row.
     - high
     - The ``bias_current`` row measures the ``bias_chain`` cell alone, as the
       power it draws with its ports held at 1.00, 0.75, 0.50 and 0.25 V,
       divided by 1.00 V. The RF-off current of the whole block is printed as
       ``block_current`` under the stretch row ``standby_current``.
     - The quiescent bench (``benches/quiescent.sp``) in
       ``signoff/rectifier.toml``. The schematic meets the row at every corner
       (51.8 nA at ff_hot), and ``rectifier:spec:bias_current`` holds the
       layout item open.
   * - R2
     - tt, VRF 0.40 V, 5 pF, 4 uA, with C1 and C2 on rf_p and rf_n. The
       switch closed at 2.42 us and vdc settled at 0.787 V, with VBN4 214 mV
       below VL4.
     - high
     - C1 and C2 couple to the X and Y nodes of their own stage. With the same
       chain the switch closed at 1.82 us and vdc reached 1.22 V by 6 us.
     - The zero-state startup bench with the real chain, printing every tap.
       Not built yet, held open by ``minrect:cell:gate_drivers`` and
       ``minrect:cell:driven_gate_rectifier``.
   * - R3
     - One stage at VDC 0.90 V and VRF 0.40 V. At ss_cold Vos = 135 mV gives
       1.7 to 3.0 uA against the 4 uA needed. At ff_hot Vos = 150 mV lets each
       stage conduct about 390 nA with RF off.
     - high
     - A threshold-tracking bias, with each tap set by a diode-connected
       replica, designed at ss_cold and ff_hot together.
     - ``scripts/bias_chain_corners.py`` on the chain's schematic, which
       puts every Vos inside the study's window at tt and ss_cold over vdc
       0.9 to 1.25 V, and at ff_hot up to vdc 1.15 V, above which vos_n2
       leaves it (``doc/rectifier.rst``). The block meets ``vdc_400`` at
       ss_cold on the schematic (1.1464 V), but most mismatch samples there
       do not settle, held open by ``minrect:cell:bias_chain`` and
       ``minrect:cell:driven_gate_rectifier``.
   * - R4
     - ss_cold, VRF 0.40 V, 5 pF, from the zero state. The block delivers 15
       to 22 nA, so reaching 0.90 V takes 200 us or more.
     - high
     - The zero-state start at ss_cold is the first sizing case. The startup
       bench in CI is bounded by the 10 us of its stretch row. The other
       benches begin from the DC operating point with only the four stage
       outputs set from a committed state file. ``make states`` writes these
       files from long zero-state runs outside CI and records the start time
       for the datasheet.
     - ``make states`` at every corner and the startup bench. The zero-state
       start now takes 0.81, 7.01 and 0.20 us to reach 0.90 V at tt, ss_cold
       and ff_hot on the schematic, so R4's estimate no longer holds (R20),
       and the startup bench runs it in CI. ``make states`` still fails at
       ss_cold, held open with the block under
       ``minrect:cell:driven_gate_rectifier``.
   * - R5
     - 33 zero-state operating runs of about 8 us each, at 38 s of one core per
       simulated microsecond, need 76 minutes on two cores. The whole
       rectifier run needs about 13 hours.
     - high
     - The warm start of R4 and a sensitivity search of three bracketing
       points with interpolation instead of bisection. The target is 20 s per
       simulated microsecond, measured on an extracted netlist before layout,
       and about 250 us of simulated time in all. The corner list, the 30
       samples and the faults are never cut.
     - The cost measurement in step 4, and the CI times recorded in the README
       at each landing. The README records the sign-off time of the primitives
       only, and the cost measurement does not exist yet. No row of ``signoff/pending`` names the measurement, which is held open
       with the block under ``minrect:cell:driven_gate_rectifier``.
   * - R6
     - A fault whose target row is not met fails sign-off and asks for a
       ``rectifier:faults:NAME`` pending row that the locked list did not
       allow.
     - high
     - The locked pending list holds ``rectifier:faults:driver_c1_cut``,
       ``rectifier:faults:vbn_short_vdc`` and
       ``rectifier:faults:bias_chain_open``, and ``rectifier:drc:*`` and
       ``rectifier:lvs:*`` for the first layout. Each row is dropped once
       nothing fails under it.
     - ``signoff lock`` in every CI run. The three ``rectifier:faults:*`` rows
       hold the planted faults of ``signoff/rectifier.toml`` open. The
       ``rectifier:drc:*`` and ``rectifier:lvs:*`` rows were dropped, because
       with no layout ``signoff`` judges nothing under them and refuses a
       row under which nothing fails, so the first layout must come in
       clean.
   * - R7
     - A block delivering 3.8 uA at 0.90 V falls only 0.87 mV in the 20 cycles
       after the switch closes, so it reads as settled while it heads below
       0.90 V. The remaining error can reach about 50 mV.
     - medium
     - A bench takes its figures only after the one-cycle means of vdc and
       every tap move less than 1 mV across 200 cycles. It then prints the
       20-cycle drift of the specification.
     - ``tests/test_waveform.py`` and ``tests/test_rectifier_benches.py``
       test the settle detector on synthetic exponentials that move by 0.9 and
       1.1 mV across 200 cycles, and on a dip whose flat bottom is not taken
       as settled. A slow tap tail still passes it
       (``minrect:miss:slow_tap_tail``).
   * - R8
     - Vin = 0.6 V and Vthp = 0.30 V. The chi of 0.75 fitted at Vout = 0.40 V
       and reused at Vout = 0.45 V makes the model current 20 % high, the
       whole tolerance.
     - medium
     - Vthp comes from a DC threshold extraction at the corner and R from a
       fourth load. chi = Vthp/Vout is computed at each compared load.
     - ``tests/test_models.py`` (``test_fit_returns_the_resistance``,
       ``test_threshold_of_square_law``) returns a known R and Vthp from
       synthetic data made with the model, and refuses data with no
       conduction. The ``bridge`` bench (``benches/bridge.sp`` with
       ``python3 -m minrect.post.bridge``) takes Vthp from a DC sweep of the
       stage's PMOS at each corner and R from a fourth load, and computes chi
       at each compared load. ``tests/test_bridge_bench.py``
       (``test_post_on_model_data_gives_no_error``) runs the whole post script
       on data made with the model and finds the known R and Vthp again.
   * - R9
     - tt, 4 uA. With VBN1 shorted to ground, vdc at 4 us was 1.086 V against
       1.165 V without the fault, so ``vdc_400`` still passes.
     - medium
     - The effect of every planted fault is simulated at every corner at
       schematic level before layout. If this one stays uncaught it is a
       listed miss, and the design is not weakened to catch it.
     - The schematic fault runs in ``doc/rectifier.rst``. With the boosted
       drivers the short drops vdc to 0.537 V at tt and 0.953 V at ff_hot.
       Held open by ``rectifier:faults:vbn_short_vdc`` until ``vdc_400`` is
       met.
   * - R10
     - cap_bcs, C1 = 135 fF against a PMOS gate load of 34 to 44 fF gives a
       swing ratio of 0.75 to 0.80. At ss_cold a 0.28 V swing instead of
       0.32 V cut the stage current from 3.0 to 1.7 uA.
     - medium
     - C1 = C2 = 220 fF for the PMOS driver. The driver model takes the
       cap_bcs value of C1 and the Miller-doubled gate load.
     - The driver hand model, ``minrect.models.driver``, takes C1 at cap_bcs
       with ``cmim`` and the Miller-doubled load with ``gate_load``.
       ``tests/test_models.py`` (``test_review_r10_ratios``) gives 0.80 and
       0.75 for 150 fF against 34 and 44 fF and 0.82 for 220 fF against
       44 fF, and ``test_miller_load_lowers_the_swing`` checks the sense of
       the Miller doubling. The leakage and operating benches are not built
       yet, held open by ``minrect:bench:leakage`` and
       ``rectifier:spec:vdc_400*``.
   * - R11
     - A chain strong enough to charge the taps needs W/L near 200, about
       3,500 um2, which brings the estimate near 18,400 um2 against the
       20,000 um2 row.
     - medium
     - The bias network is budgeted at 3,000 um2. The floorplan, with
       transistors under the MIM capacitors where the rules allow, is settled
       before the cells are drawn.
     - The area row in sign-off, and a floorplan sketch in step 5. Not built
       yet, held open by ``rectifier:spec:area*``. The MIM density and
       enclosure part of the estimate is covered by ``make mim-density``
       after ``signoff run signoff/primitives.toml``. It measures the
       extracted ``mim_medium`` (2 by 2 units of 12.9 um, the Metal5 plate
       0.60 um beyond them) at 1010 fF in 761.76 um2, or 754 um2 per pF,
       against the 800 um2 per pF that the estimate allows for Cr. The
       extracted ``mim_small`` (1 by 2 units of 7.0 um) measures 862 um2 per
       pF, against about 845 um2 per pF allowed for C1 and C2, so small
       capacitors use about 2 % more area than the estimate.
   * - R12
     - The schematic starts at ss_cold, but after layout the parasitics cut
       the start current below what the chain and leakage take at 0.6 V, and
       the warm-started benches still pass from an old state file.
     - high
     - The locked row ``start_margin`` holds the least current into the
       output held at 0.30, 0.60 and 0.90 V, sink off, at 10 nA or more at
       every corner on the extracted block. ``make states`` runs on the
       extracted netlist and fails unless the block starts from zero.
     - The ``start`` bench runs the zero-state start at every corner on the
       schematic (least margin 1,081 nA, ss_cold), and ``make states`` runs
       on the schematic. The extracted block is not built, so the layout
       items stay open under ``rectifier:spec:start_margin`` and
       ``minrect:miss:zero_start_unjudged``.
   * - R13
     - At tt the output reaches 0.90 V in about 2 us, but lifting four NMOS
       taps by 0.2 V takes about 288 fC, or 2.9 us at 100 nA, so the switch
       can latch before the taps are up.
     - high
     - The taps are sized to be within 20 % of their operating values when
       the switch closes, and ``startup_hold`` holds the output 2 us after
       the switch at tt and ff_hot.
     - The ramp deck of ``scripts/bias_chain_corners.py`` prints each tap's
       share when vdc reaches 0.90 V, and the startup bench prints
       ``tap_lag`` at the switch of a zero-state start: 200 mV at tt, 172 mV
       at ss_cold and 116 mV at ff_hot, so the taps are not within 20 %. The
       block holds after the switch all the same (``startup_hold`` met on the
       schematic), and the case stays listed as
       ``minrect:miss:latch_before_taps``.
   * - R14
     - The mismatch rows named no corner, so their 30 samples ran at tt
       alone and an offset that fails at ss_cold went unseen.
     - high
     - The locked rows ``*_mismatch_extremes`` run 30 samples at ss_cold and
       at ff_hot, 93 operating runs in all.
     - ``signoff/rectifier.toml`` runs them on the schematic. Held open by
       ``rectifier:spec:vdc_400*``, ``rectifier:spec:pce_400*`` and
       ``rectifier:spec:settled*`` until they are met, and by
       ``minrect:miss:mismatch_extreme_corners``.
   * - R15
     - The DC point is taken with the RF off, so every driver output starts
       at its tap and C1 is uncharged. At ss_cold a short-channel driver pair
       conducts only 8 nA, and the block collapses before it charges.
     - high
     - First fix: the driver pair is sized at ss_cold to charge C1 within
       0.1 us after the RF appears. The stage-1 PMOS driver cannot meet that
       time (R20), so the warm benches now preset every driver output from
       its own tap instead, and the start is judged from the zero state.
     - The driver sizing run in ``doc/rectifier.rst`` keeps the charge times
       as data: the boosted drivers charge in 0.045 to 0.092 us at ss_cold,
       the stage-4 NMOS driver takes 1.68 us and the stage-1 PMOS driver does
       not charge. The preset is covered under R20.
   * - R16
     - 360 us of simulated time at 38 s per microsecond did not fit CI, and
       at the default reltol a tap settled to answers that depended on the
       time step.
     - high
     - Every bench runs at reltol 1e-4, a warm-started run must settle within
       a short cycle budget, and the extracted block must cost 20 s per
       microsecond or less, with merged fingers as the first lever.
     - ``[spice] options = "reltol=1e-4"`` in the primitives configuration
       and ``"reltol=1e-4 vntol=1e-4"`` in the rectifier's. The merged
       extraction exists (``make extracted``, ``minrect.merge``) and serves
       the bridge bench. The block costs 16 to 19 s of one core per simulated
       microsecond at schematic level with the 54 ps step in CI
       (``doc/rectifier.rst``), and the CI times are in the README. The
       extracted block's cost is not measured yet.
   * - R17
     - ``startup_hold`` leaves out ss_cold and ``start_margin`` runs with the
       sink off, so nothing sees the output after the switch at ss_cold.
     - high
     - The locked row ``switch_hold`` holds the output 2 us after the switch
       at ss_cold, from the recorded state at 0.90 V. The ss_cold Vos target
       is about 175 mV or more.
     - The switch bench from the ``[switch]`` table that ``make states``
       writes, at every corner. Met on the schematic (1.0184 V at ss_cold),
       with the layout item open under ``rectifier:spec:switch_hold``.
   * - R18
     - The startup bench stopped 300 cycles after the switch and printed t90
       only near the operating value, which a sound block could not reach
       in time.
     - medium
     - The bench runs until 90 % of the operating value and 2 us past the
       switch, or 12 us at most, and prints t90 when 90 % is first reached.
     - The startup bench, with 20 us at most as the lock's header now says,
       and ``tests/test_startup.py`` (t90 against an RC charge, no t90 when
       the output falls back). ``t90`` is 1.05, 9.55 and 0.27 us at tt,
       ss_cold and ff_hot on the schematic.
   * - R19
     - With the tap held by an ideal source, the tap current was 22.8 nA in
       the first half microsecond and 0.02 pA at true DC, so the leakage
       bench read charging as leakage.
     - medium
     - The leakage bench settles on the tap current itself, its one-cycle
       mean moving less than 0.1 nA across 200 cycles.
     - The leakage bench and a hand check of its settle rule. Not built yet,
       held open by ``minrect:bench:leakage``.

   * - R20
     - ss_cold, 4 uA, the block started from the DC point with only the
       stage outputs and the x and y nodes set. The stage-1 PMOS driver did
       not charge within 40 us and the output collapsed to 0.425 V within
       2.5 us, while the same block with every driver output preset held
       1.156 V.
     - high
     - The warm benches start in two steps, two decks that include the same
       header and netlist: the DC point for the taps, then the transient
       with every tap at that DC value and every driver output at its tap
       plus its recorded offset. The start is judged from the zero state at
       every corner.
     - ``python3 -m minrect.warm``, the operating bench of
       ``signoff/rectifier.toml``. ``tests/test_warm.py`` holds the taps and
       driver outputs of the transient's first point to the DC step within
       1 uV, in a mismatch sample at ss_cold and at tt without mismatch, and
       the same seed to the same taps. ``tests/test_chain_open.py`` shows
       that the open chain still moves the taps of the DC step at every
       corner. The startup and switch benches judge the start from the zero
       state at every corner (R21).
   * - R21
     - ss_cold, zero-state start with the sink switched on at 0.90 V. The
       output reached 0.90 V at 10.7 us with stage 4 holding 0.069 V and an
       NMOS Vos of 23 mV there, and collapsed after the switch.
     - high
     - ``startup_hold`` and ``switch_hold`` hold every corner from a true
       zero-state start. The chain is redesigned so that no tap's Vos is
       capped by its own stage's share, and the reservoirs are sized on the
       zero-state start at ss_cold.
     - The startup and switch benches (``python3 -m minrect.startup``) in
       ``signoff/rectifier.toml`` at every corner, with their tests in
       ``tests/test_startup.py``. The chain's reservoirs were re-split on the
       zero-state start at ss_cold, and the block now holds 1.0370 V there 2 us
       after the switch (``doc/rectifier.rst``, with the attempts). The
       stage-4 NMOS tap is still capped by its stage's share (79 mV at the
       switch), so that part of the fix is not met, and
       ``minrect:cell:bias_chain`` stays open.
   * - R22
     - ss_cold, the start bench started warm with the sink off. It reported
       6.5 to 13.7 uA at 0.30 to 0.90 V, while the zero-state start
       delivered about 0.6 uA.
     - high
     - The ``start`` bench runs the zero-state start until the output first
       reaches 0.90 V and takes the current from the slope of the one-cycle
       means at each crossing. The lock's row says the same.
     - The start bench (``python3 -m minrect.startup start``) at every
       corner. ``tests/test_startup.py`` checks its slope against the
       current through a 0 V source in series with the load (within 2 %)
       and against the first cycle of a held output. Held for 100 cycles,
       the output draws 53 to 59 % more than the slope gives, which is listed
       as ``minrect:miss:start_current_held_output``.
   * - R23
     - ss_cold, the warm run from estimates still moved 5.8 mV over the 200
       cycles before cycle 1,000, with a time constant near 760 cycles, and
       the budget cannot give the 31 ss_cold runs 2,420 cycles.
     - high
     - The chain's time constants are part of its design, every run must
       settle within 1,000 cycles from its corner's state file, and the
       operating bench prints the cycle at which it settled.
     - The operating bench runs 1,000 cycles and prints ``settled_cycle``.
       The slow mode is not fixed. A mismatch sample walks from the nominal
       state to its own operating point, and the reservoirs drag the taps
       with the output faster than the followers (about 1 nA at ss_cold)
       restore them, which can run a sample away (sample 20 of the first
       chain fell to 0.522 V in 5,000 cycles). Three attempts are recorded
       in ``doc/rectifier.rst`` (Mismatch samples at ss_cold). The chain's
       replicas and mirrors are now eight times the least width, which cut
       the spread of the taps over the samples from 13 to 39 mV to 2 to
       13 mV: every tt and ff_hot sample settles, the tt mismatch rows are
       met on the schematic, and 5 of 30 ss_cold samples settle. ``make
       states`` still fails at ss_cold, and the ``_mismatch_extremes`` rows
       stay open in ``signoff/pending``.
   * - R24
     - ngspice ignores an ``.ic`` on a missing node with a warning and exits
       0, so a state file written for another netlist is partly dropped
       without an error.
     - medium
     - Each state file records the hash of the netlist it was written from.
       CI fails when the hash differs from the netlist just built or when
       the file names a node that the netlist lacks, and a bench whose log
       holds the warning gives no figure. The switch state holds only
       labelled nets.
     - ``make check-states`` (``python3 -m minrect.states``) in ``make
       checks``, with ``tests/test_states.py``. ``minrect.warm`` voids a run
       whose log holds the warning, tested in ``tests/test_warm.py``.
   * - R25
     - The ``driver_c1_cut`` patch cut C1 in ``gate_driver_nb``, which serves
       the NMOS drivers of stages 1 to 3, so it cut three drivers.
     - medium
     - The patch gives Xdn2 a driver subcircuit of its own in the patched
       schematic and cuts only its C1. The fault stays a listed miss while
       it moves ``vdc`` this little, and the design is never weakened to
       catch it.
     - ``tests/faults/driver_c1_cut.patch`` (``gate_driver_nb_c1cut``). Its
       effect at every corner with the warm start is in the fault table of
       ``doc/rectifier.rst``, and ``minrect:miss:driver_c1_cut_uncaught``
       lists it.
   * - R33
     - ss_cold start: the stage-1 PMOS pair latched; vntol 1e-4 start figures were solver artefacts; at 1e-6 the outcome changes with the step.
     - high
     - No cross-coupled driver; benches at vntol 1e-6.
     - ``make longrun``; start rows open.

Second review of the plan
-------------------------

A second review read the plan and the specification and simulated nothing.
Its three cases are recorded below. None of the parts they concern is built
yet, so each case stands in ``signoff/pending`` as a listed miss whose reason
carries the rule that the part must meet when it is built.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Rule for the part
     - Status
   * - 1
     - A block that stalls below 0.90 V from the zero state at ss_cold after
       extraction still passes every binding row, because the operating and
       sensitivity benches start from a state file written from the
       schematic, and the startup bench stops at 10 us with a stretch row.
     - ``make states`` fails unless the extracted block starts from zero at
       every corner and settles at 0.90 V or more with the 4 uA sink on.
       Every bench refuses a state file written from another netlist.
     - Holds for the plan. Not built yet, listed as
       ``minrect:miss:zero_start_unjudged``.
   * - 2
     - At tt the unbiased block reaches 0.90 V in about 2 us while delivering
       about 2.25 uA on average, so the switch can latch the 4 uA sink before
       the taps are up (lifting four NMOS taps by 0.2 V takes about 288 fC).
       t90 is then taken before the switch closes, even if vdc collapses.
     - The taps are up before vdc reaches 0.90 V. The startup bench runs past
       switch closure and prints t90 only if loaded vdc then settles at the
       operating bench's value.
     - Holds for the plan. Not built yet, listed as
       ``minrect:miss:latch_before_taps``.
   * - 3
     - The plan budgets 33 operating runs, which is 30 mismatch samples at one
       corner. The locked file makes every binding row hold at each corner.
     - The rectifier configuration adds mismatch rows at ss_cold and ff_hot,
       and the CI budget holds 93 operating runs, which needs about 11 s of
       one core per simulated microsecond of the extracted block for
       40 minutes on two cores. The cost is shown before layout.
     - Holds in part. ``signoff help spec`` says that a row with
       ``samples = 30`` runs at the typical corner or at the row's own
       corners, and the locked rows name none, so the 33 runs match what
       sign-off simulates. Mismatch at the extreme corners then goes
       unjudged. Not built yet, listed as
       ``minrect:miss:mismatch_extreme_corners``.
