Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and
got only the requirements and the plan. They worked concrete cases by hand and reported
only faults they could show. Each finding is listed with its failing case, its severity,
the fix in the plan or the circuit, and the test or run that now covers it. Every finding is
now covered by a row, a planted fault or a recorded run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Quad in one well at VDD: the body effect gives each port its own slope factor, so
       g10 comes to about 10.28 at CM 0.8 V by the reviewers' hand calculation, and at
       ss_cold, CM 1.6 V the tail loses the 0.6 V it needs.
     - high
     - Each pair sits in n-wells tied to its own tail node (``S1``, ``S2`` in
       ``theda_gm``).
     - ``gain`` row at CM 0.8, 1.2 and 1.6 V at every corner, on the extracted Gm stage;
       ``gm_ratio`` row of ``signoff/theda_gm.toml``. LVS of the drawn Gm stage checks
       each well's net, and the layout fault ``quad_well_on_wrong_tail`` (one pair's
       well tap on the other tail) must fail it. The fault ``pair_wells_to_vdd`` (the
       schematic's pair wells at VDD) ran against the ``gain`` row in
       ``signoff/theda.toml`` until the Gm stage was drawn; there the simulated stage is
       now the extraction, which a schematic edit does not reach, so the fault runs in
       ``signoff/theda_gm.toml`` and must fail LVS. ``signoff/theda.toml`` keeps
       ``divider_tap_off_by_one`` against the ``gain`` row.
   * - 2
     - Output-branch current sources out of saturation at ff_hot on the output peaks,
       so the GP/GN resistance collapses and the gain-50 error grows.
     - high
     - Own low-voltage cascode gates VBPO and VBNO from ``theda_bias``, and an output
       pair sized for a large abs(Vgs) (L = 2 um).
     - ``headroom`` bench at every corner, gain 50, input -10 and +10 mV (OUT at 1.0
       and 2.0 V): ``branch_saturation`` row on Vds - Vdsat of the four branch devices.
       ``function`` row at every corner.
   * - 3
     - The load and divider return to REF through 100 Ohm, so v(OUT)/vin reads about
       0.2% high with nothing wrong.
     - medium
     - Gain, function and scenario take v(OUT) minus v(REF pin) over the differential
       source.
     - ``gain`` prints both ratios (``g10`` and ``g10_out_only``); they differ by 0.23%
       at tt (9.999 and 10.022 in the CI run of commit d19d6db, 2026-12-24).
   * - 4
     - Phase-margin budget counted only the output pole: at a GBW of 1 MHz the mirror
       poles, divider lag and Miller zero leave 44 to 51 degrees.
     - medium
     - Crossover at gain 10 near 44 kHz with two 3.4 pF Miller capacitors and nulling
       resistors, and divider units of 7.5 kOhm, which give a T10 lag of about 3 degrees
       at 50 kHz with the FB gate load.
     - ``phase_margin`` row at every corner; ``divider_lag`` row (T10 phase at 50 kHz
       with the FB gate load).
   * - 5
     - Altering one divider unit by 1% moves the ratio far less than 1%, and a signed
       figure could pass at -6 dB.
     - medium
     - The ``rdiv`` deck wires the blocks and shunts the lower section with 99 times
       its own value, read from a bench copy of the divider at the same corner. It prints
       the absolute CMRR change and the gain change.
     - ``cmrr_divider_mismatch`` row, 5 samples at every corner. The printed
       ``dgain_pct`` reads 0.94 to 0.95% (CI run of commit d19d6db, 2026-12-24), as
       expected for a 1% low section.
   * - 6
     - A drawn Gm stage in a configuration of kind models gets no DRC or LVS.
     - high
     - ``signoff/theda_gm.toml`` of kind analog, with the layout built by ``make layout``
       from ``layout/theda_gm.tcl``.
     - DRC, LVS and extraction in ``signoff run signoff/theda_gm.toml``; the faults
       ``quad_well_on_wrong_tail`` (layout) and ``pair_wells_to_vdd`` (schematic).
   * - 7
     - The controller never takes part in the whole-circuit runs, and the core supply is
       1.08 V at ss_cold.
     - high
     - Pin sources at the {vddd} level; the controller RTL run by d_cosim in the
       ``scenario`` and ``function`` decks.
     - Level shifters at {vddd} in every whole-circuit deck; ``theda_ctrl`` drives EN and
       G50 through bridges at {vddd} in ``scenario`` and ``function`` (rows
       ``function_typical`` and ``function``), which measure the pin edges.
   * - 8
     - Power-down draws the reference current through the bias pull-up, and a latch
       without static current cannot promise Y low with VDDD absent.
     - medium
     - A series PMOS switch in IBIAS opens with EN low. The level shifter is tilted to
       power up with Y low on a VDD ramp with VDDD at 0 V, and the datasheet asks for
       EN low before VDDD goes (``doc/datasheet.rst``, "Power sequencing").
     - ``powerdown_current`` (at most 0.1 uA with the sink on) and
       ``powerdown_enable_held`` rows at every corner; ``level_shift_powerup_y`` and
       ``level_shift_powerup_yb`` rows (10 us and 10 ms ramps).
   * - 9
     - Flow figures named differently from the locked rows, and no fast, hot,
       low-supply crossing.
     - high
     - Figure names as locked; crossing ff at 70 C and 3.0 V added to the plan.
     - Rows ``flow_setup``, ``flow_hold`` and ``flow_route`` with the locked figure names.
       The crossing ff, 70 C, 3.0 V (``ff_hot_low``)
       is run by ``make crossings`` and recorded in ``crossings/results.md``.
   * - 10
     - A seeded random ripple stepping every 10 us in a 2 s scenario makes about 250,000
       breakpoints.
     - medium
     - Ripple only as AC sources in AC benches; the transients carry plain sines.
     - ``scenario`` runs 2.2 s with a 50 Hz common-mode sine and no random source.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The corners move VDD and VDDD together, so the level shifter never meets slow
       devices at 0 C with VDD 3.6 V and VDDD 1.08 V, where the pull-down is weakest
       against the latch.
     - high
     - Pull-downs 10/0.45 um against latch PMOS of 0.6/6 and 0.3/6 um, sized at that
       crossing. It still flips with VDDD at 0.75 V there.
     - ``level_shift_weak_crossing`` row (ss_cold with VDD 3.6 V and VDDD 1.08 V).
   * - 2
     - The crossings never set passives against slow or fast transistors, so a Cc 10%
       low at ss, 0 C raises the crossover and can cost about 6 degrees unseen.
     - medium
     - Crossings of ss at 0 C and 3.0 V with bcs passives and ff at 70 C and 3.6 V with
       wcs passives, running loop, gain, noise and the shortest bench of each block.
     - ``make crossings`` (``ss_cold_passives_bcs`` and ``ff_hot_passives_wcs`` in
       ``crossings/theda_crossings.toml``), recorded in ``crossings/results.md`` from the
       run of 2026-12-24 with the Gm stage extracted from its layout: phase margin 70.6
       and 75.1 degrees there (69.8 at ``ff_cold_high``, the lowest of the seven
       crossings), every row met. It runs outside CI.

Third review
------------

This round covered the plan for closing the gain spread, the Gm-stage layout, the controller,
the real-number model and the views. Figures below named "the CI run" are from the CI run of commit dc12608, 2026-12-25 (``.ci/run`` on a fresh clone with an empty HOME, both configurations).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A 32.768 kHz controller clock with real edges in the analog domain adds about 60
       time points a cycle, so a 2.2 s scenario would take hours.
     - high
     - Clock, reset and requests stay in the event domain of the d_cosim wrapper, and
       only EN and G50 cross into the analog domain through bridges with 10 ns edges.
     - ``benches/fixture_controller.spice`` and ``benches/theda_ctrl_cosim.sv``: the
       controller's clock, reset and requests run inside Icarus, and only EN and G50 cross
       through ``dac_bridge`` devices at {vddd} with 10 ns edges. ``scenario`` (2.2 s) and
       ``function`` rows in every CI run, and each deck measures the EN and G50 edges, so a
       controller that never ran fails there. Time of ``scenario`` in the CI run: 3 min 24 s of wall time at tt (from the deck's start to its last line of log), on a machine of 8 cores shared with the other benches; the whole ``.ci/run`` took 18 min 26 s.
   * - 12
     - Settling measured with no input reads only the offset step, so the settle count
       comes out near zero while the loop needs tens of microseconds.
     - medium
     - The ``settle`` bench feeds a known differential DC input through the 10 kOhm
       sources (5 mV at gain 10 for the wake-up, 2 mV for the change to gain 50) and
       takes the last time OUT - REF leaves 1% of its step.
     - ``wake_up`` and ``gain_settle`` rows at every corner and at common mode 0.8 and
       1.6 V. The ``logic`` bench (row ``logic_bench``) checks OUT of the model within the gain
       window each time ready rises, with 50 mV at gain 10 and 20 mV at gain 50.
   * - 13
     - A sigma of 0.25% with 0.2% of systematic error leaves no room for the scatter of
       a 20-sample estimate, and the 0.17% assumed outside the tails was not measured.
     - medium
     - The split was measured first (0.34% from the tails, 0.04% from everything else
       at tt; runs named in ``doc/design_notes.rst``, "Gain spread set by the tails"), then each tail became three 60/10 um segments in series, nine times the
       unit's area at its W/L.
     - ``gain_spread`` row (mean and 3 sigma of 20 fixed-seed samples at every corner and
       at common mode 0.8, 1.2 and 1.6 V), on the extracted Gm stage.
   * - 14
     - A settle count fixed in cycles lasts microseconds on a faster clock and needs a
       wider counter there.
     - medium
     - 32.768 kHz only, with SETTLE computed from CLK_HZ and the settle time and a
       ``$clog2`` width.
     - ``rtl/theda_ctrl.sv`` computes SETTLE from CLK_HZ and SETTLE_US (480 us: 16 cycles)
       in 64 bits with a ``$clog2`` width, and stops elaboration on any other clock. Rows ``logic_bench`` and ``logic_reset`` on the RTL as built,
       and ``flow_setup``, ``flow_hold`` and ``flow_route`` on the routed controller at the
       30517.578 ns period (``flow/constraint.sdc``), slow and fast Liberty with a 5% derate.
   * - 15
     - A flat PSRR in the model understates 10 kHz ripple at the output by about 28 dB.
     - medium
     - PSRR and CMRR in the model each a gain with one zero, fitted at two frequencies.
     - The ``model`` bench prints ``psrr10k_model_db`` beside ``psrr10k_transistor_db`` at
       each corner; in the CI run: model 42.13 dB against transistors 42.13 dB at tt, 41.97 against 41.97 at ss_cold, 41.98 against 41.97 at ff_hot (3.6 V) and 41.96 against 41.96 at ff_hot at 3.0 V. Row ``model_bandwidth`` holds the model's
       closed-loop bandwidth within 10% of the transistors' at every corner.

Review of the plan for distortion, the other layouts and the chopped mode
-------------------------------------------------------------------------

This round covered the plan's sections on distortion, the layout of the other blocks and the
macro, and the chopped input mode, worked by hand with the built design's figures. The chopped
mode and the macro are not built yet, so findings 16, 17, 18 and 20 have no test yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A demodulator placed after the turn-round mirror would swap the GP source with the
       GN sink, and the nearest legal swap leaves the turn-round mirror unchopped, which
       alone holds the chopped noise above its 2 uVrms budget.
     - high
     - Swap only like currents of equal ratio, and chop the turn-round mirror or enlarge it
       until its unchopped share fits.
     - Not built yet (chopped mode).
   * - 17
     - A chopping clock below the closed-loop bandwidth at gain 50 passes the chopped offset
       to OUT as a square of 2 G Vos, 50 to 100 mVpp against 20 mVpp.
     - high
     - A ripple-reduction loop is part of the mode from the start.
     - Not built yet (chopped mode).
   * - 18
     - A noise transient of 50 ms cannot see the band below 20 Hz, and chopped rows as
       long as the unchopped ones overrun CI.
     - medium
     - Suppression from fixed-seed offsets with the clock held and running, applied to the
       chopped devices' .noise flicker; chopped CMRR and PSRR in CI at one point a corner.
     - Not built yet (chopped mode).
   * - 19
     - A static output-stage curve cannot give the 50 Hz distortion. The Miller capacitors
       supply the gate swing there, so H3 is divided by the loop gain at 150 Hz, not at DC,
       and the model's two equal tanh ports cancelled to -92 dB against the transistors'
       -67 dB.
     - medium
     - The model's output stage is its swept output current against the gates' mean
       voltage under the load, behind the Miller capacitors read from the netlist, and the
       ports are their swept curves (odd parts, see ``doc/design_notes.rst``).
     - Rows ``model_thd_50hz`` and ``model_thd_10hz`` (model within 3 dB of the ``thd``
       deck run by the model bench at the corner) and ``thd`` (the model at 3.0 V) at every
       corner; the transistor rows ``thd_transistor`` at 3.0 and 3.6 V. At tt (``signoff sim
       signoff/theda.toml model --corner tt`` on commit d922924, before the output stage was
       changed): model -66.82 dB against transistors -67.13 dB at 50 Hz, -77.70 against
       -79.27 dB at 10 Hz, so H3 of the transistors falls 14 dB from 50 Hz to 10 Hz as the
       finding says. In the CI run of commit 5ac1d2f (2026-12-25), with the output stage for
       distortion drawn and extracted, the gaps were 0.49 to 0.67 dB at 50 Hz and 0.69 to
       1.71 dB at 10 Hz over the three corners, and the transistors' worst THD was -73.9 dB
       (ff_hot, 3.0 V).
   * - 20
     - Closed-loop peaking at most 1 dB admits a phase margin of 52.9 deg, since the closed
       loop at crossover is 1/(2 sin(PM/2)) of its low-frequency value.
     - medium
     - The whole macro's peaking at gain 10 is held at most 0.69 dB, which implies 55 deg.
     - Not built yet (macro).

Review of the drawn Gm stage, the model and the controller
----------------------------------------------------------

This review reran benches on the landing with the Gm stage drawn and read its cells, decks,
scripts and curves. Figures named "the review" are the reviewers' runs; the others name the run
that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ``loop`` bench broke only the FB path, while the load current through the REF
       pin's 100 Ohm fed port 2 at M2B's gate. Below 10 kHz its curve showed 33 dB at
       -180 deg, which reads as a broken loop, and the printed margin was 1.4 deg low.
     - medium
     - The voltage return ratio is taken from the port-2 difference, v(fbt) - v(ref) over
       v(fbg) - v(ref), and the loop gain at 10 Hz is printed. The sweep starts at 0.1 Hz
       so the dominant pole shows on the datasheet curve.
     - Row ``loop_gain_10hz`` (at least 60 dB at every corner) beside ``phase_margin``.
       On commit bf75292 at tt: 72.2 dB at 10 Hz, crossover 39.9 kHz, margin 74.3 deg.
       At ff_hot that run gave 60.3 dB with a DC phase of -180 deg. Its cause, avalanche
       current of the floating NMOS into GP at 3.6 V, is in ``doc/design_notes.rst``.
   * - R2
     - ``noise`` printed ``vn_10hz_nv`` from the 21st point of a 20-per-decade sweep from
       0.5 Hz, which is 5 Hz (924 nV/sqrt(Hz) against 640 nV at 10 Hz).
     - low
     - A one-point .noise run at exactly 10 Hz, which also prints its frequency.
     - ``noise`` prints ``vn_10hz_nv`` and ``vn_density_hz = 10``; 639 nV/sqrt(Hz) at tt
       on commit bf75292.
   * - R3
     - ``settle`` reused one set of measure names across two runs, and a failed measure
       keeps a value set earlier in its plot.
     - medium
     - Four runs with their own measure names, each preset, checked and reported, and a
       run that fails prints no figure and stops the deck.
     - Rows ``wake_up``, ``wake_up_g50``, ``gain_settle`` and ``gain_settle_down``.
   * - R4
     - The controller raised ready SETTLE + 1 cycles after a pin change while its header,
       the README and the datasheet said SETTLE, and the bench accepted both, so ready one
       clock early passed.
     - medium
     - The count is loaded with SETTLE - 1, so ready rises exactly SETTLE cycles after the
       change, and the bench fails ready one cycle early or late.
     - ``logic_bench``; planted fault ``ready_one_clock_early`` must fail it.
   * - R5
     - The settling rows allowed 2 ms while ready rose after 244 to 275 us, SETTLE_US was
       typed in from a run outside CI, and the wake-up at gain 50 and the change from 50
       to 10 were not measured. The wake-up at gain 50 takes 157 to 160 us (``signoff sim
       signoff/theda.toml settle`` at tt, ss_cold and ff_hot on commit 7507deb), above half of
       the old wait; 157.8 to 161.2 us in the CI run of commit 5ac1d2f.
     - high
     - SETTLE_US is 480 us (16 cycles, 488.3 us), and each settling row's limit is half of
       that wait, 244.1 us, at every corner and both common-mode ends.
     - The four settling rows, and ``tests/test_settle_binding.py``, which reads CLK_HZ
       and SETTLE_US from the RTL and fails unless every settling row's limit is at most
       half the wait.
   * - R6
     - Ready was never seen on the transistors. Brought out of d_cosim, its changes made
       Icarus report a time reversal after rejected analog steps.
     - medium
     - ``benches/ready.sp``: the controller by d_cosim with an output delay of 10 us, longer
       than the 2 us largest analog step, and READY through a bridge. OUT - REF is read at
       each rise of ready after enable and after both gain changes.
     - Rows ``ready_wake``, ``ready_gain_down`` and ``ready_gain_up`` (within 1% of the step)
       at every corner.
   * - R7
     - CLK_HZ times SETTLE_US overflowed 32 bits above about 10 MHz, and 12 MHz gave a
       SETTLE of -1725.
     - low
     - The product is taken in 64 bits, and elaboration stops unless CLK_HZ is 32768.
     - ``tests/test_ctrl_clock.py``, in Icarus and in Yosys with read_slang.
   * - R8
     - After a request moves, ready stays high for two or three clock edges for the old
       setting.
     - medium
     - Host rule in the datasheet: ready is valid for a new request from the fourth clock
       period after the write. ready stays a plain register output, since the host samples
       it in another clock domain.
     - ``logic_bench`` checks from the third edge after each write that a high ready
       belongs to the requested setting.
   * - R9
     - The flow timed both Liberty corners with one SPEF at nominal RC.
     - medium
     - The routed controller is extracted twice with the kit's OpenRCX rules, the maximum
       set for the slow corner and the minimum set for the fast one, and each SPEF is read
       for its own corner.
     - Rows ``flow_setup``, ``flow_hold`` and ``flow_route``.
   * - R10
     - In the Gm-stage layout the turn-round diode sat 46.6 um from the GP sources and the
       X diode 23 um from its output, so every 0.1% of gradient gave about 77 uV of input
       offset that no mismatch run sees.
     - high
     - Each mirror's diode is interleaved with its outputs in one row (X: A B B A; Y: the
       diode between the two output halves; turn-round diode between GP A and GP B), with
       dummies at the row ends. The script prints every group's centroids.
     - ``tests/test_layout_centroids.py`` holds every matched group's centroids within
       1 um.
   * - R11
     - No substrate tie surrounded the quad, and the VDD well edge was about 50 um from one.
     - medium
     - A VSS p-tap ring around the quad, joined to the NMOS ring.
     - ``tests/test_layout_placement.py`` (one tie, all quad wells inside it), DRC, and
       LU.b held at 0 by ``tests/test_layout_rules.py``.
   * - R12
     - The X and Y tracks sat beside INP and REF on every quad row, against the script's own
       comment (INP to X 30.9 fF, REF to X 18.5 fF, INN to Y 22.6 fF, FB to Y 19.3 fF).
     - medium
     - Gate tracks at the top of each row, the tail-node track between X and Y, and the
       fingers drawn without the kit's full-length Metal2, each contact reaching its track
       through one via. Read from the extraction of commit 3c40ad2: INP to X 13.0 fF, REF to
       X 11.8 fF, INN to Y 15.1 fF, FB to Y 11.8 fF.
     - No automatic check of the couplings. The ``gain``, ``cmrr`` and ``noise`` rows run on
       the new extraction in every CI run.
   * - R13
     - GP left the Gm stage on its west edge and GN on its south edge, so the macro would run
       one high-impedance net about 130 um.
     - medium
     - Both leave on the east edge, which faces theda_out, 1.2 um apart.
     - ``tests/test_layout_placement.py``.
   * - R14
     - The README's ``thd`` row said "met on the schematic (stretch)" beside a figure of the
       model.
     - low
     - The README says under its table that the ``thd`` row is the model's, with the
       transistors' figure beside it.
     - README results, from the CI run that they name.

Review of the output stage, the model's fit and the controller
--------------------------------------------------------------

This review reran benches on the landing with the output stage drawn, ran mutants of its own
against the benches, and read the stage's layout script, the model's fit and the controller with
its bench. Every row was met; the findings are figures that a review does not accept as they
stand. Numbers follow the review's own table. Figures named "the review" are the reviewers' runs;
the others name the run that made them. Every row and test named below was met and every planted
fault caught in the CI run of commit 8256e73 (README, "Results").

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The output stage's quiescent current had no mismatch check. 20 seeds of ``out_iq`` gave
       a sigma of 0.170 uA (4.8%) at ss_cold and 3.0 V around 3.51 uA, so three sigma reached
       the 3.0 uA floor (the review). The translinear loops' devices were 1 to 4 um wide at
       L = 2 um, and the stack diodes sat to one side of their partners (1.663 um apart).
     - high
     - Every loop device at L = 4 um and twice its width, four times the gate area, with the
       ratios that set Iq unchanged. Each diode is two fingers at its partner's centroid.
       20 seeds then give 3.488 uA and 0.109 uA at ss_cold and 3.0 V, and 3.622 uA and
       0.106 uA at ff_hot and 3.6 V (``signoff run signoff/theda_out.toml`` on commit
       4d45714).
     - Row ``out_iq`` in ``signoff/theda_out.toml``: 20 fixed seeds, statistic 3sigma, every
       corner at 3.0 and 3.6 V, on the extracted stage. Phase margin, loop gain, THD and PSRR
       rerun after the change (``doc/design_notes.rst``, "Output-stage Iq under mismatch").
   * - 44
     - Seed 14 of the start-up bench at ss_cold stopped with 'timestep too small' at node irefd
       on the fast ramp at the bench's 5 us maximum step (the review). The bench failed, not the
       circuit.
     - medium
     - A pulse source that drives nothing puts a breakpoint every 1/50 of the ramp for five
       ramps. All 20 seeds at ss_cold then give a figure, 2.1e-5% to 1.1e-4% (``signoff sim
       signoff/theda.toml startup --corner ss_cold --samples 20`` on commit 4d45714).
     - Row ``startup_iq_mismatch``: 20 fixed seeds at tt, ss_cold and ff_hot, the slow ramp's
       Iq within 5% of the fast ramp's for each seed.
   * - 22
     - ``miller_caps_ten_times`` moved the model's gain-50 bandwidth to 0.935 to 0.961 kHz
       against a 1 kHz floor, so eight times the capacitors passed and a doubled one was not
       seen (the review).
     - high
     - The fault is ``miller_caps_doubled``, both capacitors at twice their length in the
       schematic and the layout script. Two two-sided rows set so that half and double the
       capacitors both fall outside: the model's gain-50 bandwidth from 6.5 to 12.5 kHz
       (8.80 to 9.14 kHz as drawn, 4.42 to 4.58 kHz with the fault, in the CI run of commit
       8256e73), and the transistor loop's crossover at gain 10 from 30 to 55 kHz (40.06 to
       41.67 kHz as drawn, 21.04 to 21.79 kHz doubled and 72.41 to 76.16 kHz halved, from
       ``signoff sim signoff/theda.toml loop`` on the tree of commit 8979f9e and on copies of
       it).
     - Rows ``model_bandwidth_g50_window`` and ``loop_crossover`` at every corner. The fault
       fails the first at all three corners in the ``faults`` check of every CI run.
   * - 23
     - The centroid test read the layout script's planned finger lists with constant counts,
       and the output stage's groups were not checked.
     - medium
     - ``scripts/layout_centroids.py`` reads each device's gate from Magic's extraction of the
       built GDS and the finger counts from the cell's subcircuit, and covers the output
       stage's four diode-and-partner groups; each group left out is named with its reason.
     - ``tests/test_layout_centroids.py`` holds every group within 1 um on the drawing, and
       applies the planted ``tests/faults/quad_fingers_swapped.patch`` to a copy, which must put
       the quad's halves more than 5 um apart. They land 10.64 um apart, and LVS of that copy
       still matches (``scripts/layout_centroids.py`` and ``signoff run
       signoff/theda_gm.toml --only lvs`` on a patched copy of commit 4e552c8).
   * - 24
     - Each nulling resistor's rppd body extracts as a net of its own, about 10 fF tied by
       1e15 Ohm (10.23 and 10.28 fF to VSS in the CI run of commit 8256e73).
     - low
     - None needed beside the 3.4 pF Miller capacitor in series.
     - ``doc/design_notes.rst``, "Nulling resistors in extraction".
   * - 25
     - GATE_CAP was fitted so that the model's gain-10 crossover matched the transistors', so a
       Miller capacitor read 20 to 40% low still passed the gain-50 row (the review).
     - high
     - ``model/char/gates.sp`` reads the gates' own capacitance from the netlist with the
       Miller capacitors carrying no current (1.989 pF at tt in the model bench on commit
       1c70309), and the
       model gives each port's current the lag of the Gm stage's mirrors from an AC sweep.
     - Row ``model_bandwidth_g10``, the model's gain-10 closed-loop bandwidth within 10% of
       the transistors' at every corner; at most 5.14% in the CI run of commit
       8256e73.
   * - 26
     - The model's rejection zero was fitted to the 10 kHz magnitude of the same run it was then
       compared with, and no row held it.
     - high
     - Each rejection is GAIN + S1 s + S2 s^2 from 50 Hz and 10 kHz, and is compared at 1 kHz
       with the ``psrr`` and ``cmrr`` decks run on the corner's netlist. The model carries the
       nominal circuit's systematic common-mode part only, and says so.
     - Rows ``model_psrr_1k`` (worse rail) and ``model_cmrr_1k``, each within 2 dB at every
       corner; at most 0.0097 and 0.56 dB in the CI run of commit 8256e73.
   * - 27
     - The model's THD rows ran at the corner's supply only, and the long records left out
       ff_hot at 3.0 V, the worst THD corner.
     - medium
     - ``at = {vdd = [3.0, 3.6]}`` on both rows; ``model/long_records.py`` adds ff_hot at 3.0 V.
     - Rows ``model_thd_50hz`` and ``model_thd_10hz``; ``make long-records``, whose run is in
       the README.
   * - 28
     - OUT clamped at 3.282 V whatever VDD, and the supply warning fired outside 2.9 to 3.7 V
       while its text said 3.0 to 3.6 V.
     - low
     - The high clamp keeps its headroom below VDD, the low one follows VSS, and the warning
       fires outside 3.0 to 3.6 V.
     - ``tests/test_model_clamp.py`` runs the model in Icarus at 3.0 and 3.6 V.
   * - 29
     - Noise was zeroed in every model run and no row held it; CM_GAIN came from one nominal
       run.
     - medium
     - One seeded 16 s model record at gain 50 with its noise on gives the noise from 0.5 to
       150 Hz; the model states that its common-mode term is the systematic part only.
     - Row ``model_noise``, within 1.5 dB of the ``noise`` deck at every corner; at most
       0.16 dB in the CI run of commit 8256e73. Seeds 1 to 5 at tt lie 0.48 dB under to 0.64 dB over it
       (``doc/design_notes.rst``, "Noise record").
   * - 30
     - The logic bench failed OUT only when its error lay outside the window, so an OUT of NaN
       gave ``bench_fail = 0``.
     - high
     - The bench tests that the error lies inside the window and counts a checked cycle only
       when it passed.
     - Planted fault ``model_out_nan``, which fails ``logic_bench`` (``bench_fail = 83`` from
       ``bash scripts/run_logic.sh`` on a patched copy of commit 4c1aa8c).
   * - 31
     - An unknown on ``en_req`` or ``g50_req`` reached an ``if`` as false, so ``ready`` came back
       to 1 without the count; an unknown on ``rst_n`` kept it at 1.
     - high
     - The count is loaded by a conditional expression, ``rst_n`` is ANDed into the core
       reset, and an unknown core reset counts as a change.
     - ``tests/logic/theda_ctrl_unknown_tb.sv`` with row ``logic_unknown_inputs``: 153 failures
       on the RTL of commit f8fab2f (``bash scripts/run_logic.sh`` on a copy), 0 in the CI run of
       commit 8256e73. The planted fault ``ready_count_by_if`` fails that row (138 failures in
       the same CI run).
   * - 43
     - Driving x on ``en_req`` inside the reset test would make ``en`` unknown two edges later
       whatever the design does, so ``logic_reset`` would break its locked maximum of 0.
     - high
     - The x and z phase is its own Icarus check with its own row, which fails only when
       ``ready`` reads 1; the reset test is unchanged.
     - Rows ``logic_reset`` and ``logic_unknown_inputs``.
   * - 32
     - "Wait four clock periods" trusts a stale ``ready`` when clk has stopped.
     - low
     - The datasheet states the host rule in rising clk edges and says that ``ready`` means
       nothing while clk is stopped.
     - Datasheet, controller section.
   * - 33
     - ``ready_wake_us``, ``ready_down_us`` and ``ready_up_us`` were printed with no row, and the
       1% settling rows could not see an early ``ready``.
     - medium
     - Rows on the transistors, 16 clock periods (488.28 us) within 3 us.
     - Rows ``ready_wake_time``, ``ready_gain_down_time`` and ``ready_gain_up_time``
       (485.28 to 491.28 us) at every corner.
   * - 49
     - "Every configuration PASS" could not hold beside the rule that a limit missed after three
       recorded attempts stays pending, which ends a configuration OPEN.
     - medium
     - A configuration is done when it ends PASS, or OPEN only on rows of ``signoff/pending``
       with a 'tool:' reason or with three recorded attempts and the best figure.
     - ``signoff/pending``, which ``.ci/run`` prints. Its only rows that judge a configuration
       are the two 'tool:' rows of theda_gm; the others, under keys with no colon, list the
       plan's parts not built yet.
