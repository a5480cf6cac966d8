Design notes
============

Failures met while designing THEDA, each with its cause and fix. Figures name the bench and
corner that showed them; all are runs of ``signoff sim`` on 2026-12-24, on the tree of the
commit that each section names under its heading, on the schematic unless said.

Turn-round cascode shorted by a node name
-----------------------------------------

Runs: tree of commit 516b635.

The first cut of ``theda_gm`` named the turn-round diode's gate ``TR`` and the source of its
cascode ``tr``. ngspice folds case, so both were one node and the cascode was shorted. The
operating point still looked plausible. We renamed the inner node ``trs`` and now keep inner
names distinct in more than case.

Input noise near the limit from the X and Y mirrors
---------------------------------------------------

Runs: tree of commit 516b635.

With X and Y mirrors of 10/10 um, the ``noise`` bench gave 9.28 uVrms at tt against the 10 uVrms
limit. A listing of the contributions at 10 Hz put about 80% of the output noise power on the
hv NMOS mirror devices, all of it flicker. Referred to the input, a mirror's flicker falls as
1/L^2 in strong inversion and does not depend on W, and 10 um is the longest the model takes.
Each X and Y mirror device is now three 20/10 um segments in series (L = 30 um), and the
turn-round PMOS and the GP source are two 10 um segments. The same bench gave 6.65 uVrms with
the NMOS change alone.

Cascode-gate noise after lengthening the mirrors
------------------------------------------------

Runs: tree of commit 516b635.

After that change the largest contributor at 10 Hz was the VBNC diode in ``theda_bias`` (30%),
followed by the PMOS feeding it and the VBNO diode. The longer mirror devices need more Vds to
saturate, so with the old cascode gates the bottom segments sat in triode, and noise on VBNC
against VBNO changed the Y mirror's ratio. VBNC and VBNO are now made by two-segment diodes
(about 0.1 V higher) and VBPO by a two-segment PMOS diode. The ``headroom`` bench prints Vds
minus Vdsat of every such device, and the noise fell to 4.96 uVrms at tt (4.71 at ss_cold,
5.42 at ff_hot).

Loop gain plateau at low frequency
----------------------------------

Runs: tree of commit 516b635.

The ``loop`` bench's return ratio at the FB gate flattens at about 33 dB below 1 kHz, where a
single-pole loop would keep rising. This is not a fault of the loop. The load and the divider
return to the REF pin through its 100 Ohm, and REF is also the gate of M2B, so the output feeds
back positively through the REF pin with a ratio of about 1/440. Breaking the loop at FB leaves
that path closed, and it divides the low-frequency return ratio by about 80. At the 40 kHz
crossover the path is about 2% of the main loop, so the phase margin stands. The closed-loop
gain, which includes both paths, is the figure that shows their sum (``gain`` rows).

That reading of the plateau was wrong about the bench. Port 2 sees FB against REF, so a loop
broken only at FB must take its voltage return ratio from the port-2 difference, v(fbt) - v(ref)
over v(fbg) - v(ref). The bench does so since commit bf75292: at tt the loop gain is 72.2 dB at
10 Hz with one dominant pole near 1 Hz, the crossover 39.9 kHz and the margin 74.3 deg, 1.4 deg
above the figure printed before (``signoff sim signoff/theda.toml loop --corner tt`` on that
commit). The row ``loop_gain_10hz`` now holds the loop gain at 10 Hz at 60 dB or more.

Operating point of mismatch samples at ss_cold
----------------------------------------------

Runs: tree of commit 516b635.

Two of the 20 ``cmrr`` samples at ss_cold stopped with "Transient op failed, timestep too
small". The nodes of the bench's reference mirror went to NaN, while the other samples
converged. ``rshunt=1e12`` in the configuration's ngspice options fixed both. It places
1 TOhm from every node to ground, a thousand times the impedance of the highest node in the
amplifier, and it adds a few pA a node to the supply figures (the level-shifter idle current
at tt reads 0.09 nA with it and 0.003 nA without).

Bench faults found on the way
-----------------------------

Runs: tree of commit 516b635.

- ``rdiv`` first connected the VDD port of its reference copy of the divider to VSS. The PMOS
  switch bodies then conducted and the lower section read 20 kOhm instead of 37.5 kOhm, so
  the printed gain change was 1.77% for a section meant to be 1% low. With the port on VDD
  it reads 0.94%, which is the expected 0.9% plus the switch's share.
- Vectors made by ``let`` belong to the plot of the analysis that made them and are gone after
  ``reset``. The AC decks now keep values across runs in ``set`` variables.
- ``signoff sim --at vdd=3.6,vddd=1.08`` is read as a list of values for ``vdd``; two ``--at``
  options are needed.

Level shifter at power-up without VDDD
--------------------------------------

Runs: tree of commit 516b635.

A latch of two PMOS and two pull-downs powered up with both latch nodes high on a VDD ramp with
VDDD at 0 V, because no device pulled either node down. Y and YB then sat between 0 and 0.5 V.
Two small cross-coupled NMOS hold devices now make it a full latch, and it always settles to
one state. The state is tilted to Y low by a 38 fF cap_cmim on each latch node (fast ramps)
and 2:1 widths in the latch devices (slow ramps). With latch PMOS of L = 3 um the shifter
flipped at ss, 0 C, VDD 3.6 V down to VDDD 0.8 V; L = 6 um brings that to 0.75 V.

Gain spread set by the tails
----------------------------

Runs: trees of commits 1a1ca5f and ece076b, as said below.

A 40-sample run of g10 gave a sigma of 0.36% at tt, so mean plus or minus 3 sigma left the 1%
window. Before sizing anything we measured where it came from, by switching mismatch off
(``mm_ok=0``) on every device but one group at a time (``gain`` bench, 40 samples at tt, g10
pooled over the three common modes). These runs were ``signoff sim signoff/theda.toml gain
--samples 40`` on the schematic of the working tree of 2026-12-24 from which commit 1a1ca5f
was made, with the ``mm_ok`` edits there only; they are not repeated by CI:

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - sigma(g10)
   * - every device
     - 0.355%
   * - tails and tail cascodes only
     - 0.342%
   * - every device but the tails
     - 0.044%
   * - divider units only
     - 0.038%
   * - quad only
     - 0.010%

A hand estimate had put about 0.17% outside the tails, but the quad hardly counts in weak
inversion and the divider's 3 um units match well, so the tails are the whole story. Since
L stops at 10 um in the model, a tail with more area at the unit's W/L must be a stack of
segments. Two 40/10 um segments gave 0.207% and three 60/10 um segments 0.145% at tt (0.149%
at ss_cold, 0.137% at ff_hot). That is less than the area ratio promises, because the
segments of a stack are not weighted equally: the one at the source carries the most channel
charge. We kept the three-segment stack. These sigmas come from 40-sample ``signoff sim``
runs at each corner on the schematic of the tree committed as 1a1ca5f. With the Gm stage
extracted from its layout, ``signoff sim signoff/theda.toml spread --corner tt --samples 40``
on commit ece076b (2026-12-24) gave a sigma of 0.148% at each common mode, g10 from 9.970 to
10.032 over the 40 samples, and 3-sigma bounds of 9.955 to 10.045.

The stack needs more voltage than one device at the same current density, and the tail's
saturation margin fell from 0.059 V to 0.032 V at ss_cold and 3.0 V (``headroom``). The
VBPC diode in ``theda_bias`` went from 0.6 to 0.4 um wide, which moves every VBPC cascode gate
down and gives the tails 0.096 V of margin there. The cascodes still keep at least 0.27 V.

Output swings to VSS at wake-up
-------------------------------

Runs: trees of commits 1a1ca5f and 35bb109.

At EN rise OUT - REF goes to -1.445 V for about 20 us at tt before the loop takes over
(``settle`` bench, waveforms of the bias lines and both output gates). The bias lines come up
in order: VBP first, then VBN and VBNC from it, and VBPC last, because its generator hangs off
VBN. The sink that pulls VFP down in ``theda_out`` runs on VBN and VBNC, so the floating
PMOS of the class-AB pair turns on while the Gm stage, whose tails wait for VBPC, still
sources nothing into GP and sinks nothing from GN. GN then follows the floating GP up towards
VDD, and MN pulls OUT to VSS until the Y mirror starts sinking from GN. Curing it would mean
sequencing the bias start-up (a late start for the VFP sink, or a hold on GN until the tails
conduct), which touches the bias and output blocks and every row with them. We left the
circuit as it is. The excursion lies inside the wake-up time (45 us at tt, 49 us at ss_cold),
and the controller keeps ready low for twice the worst wake-up time.

Slow-ramp start-up stopped at ss_cold
-------------------------------------

Runs: tree of commit 35bb109.

After the tail and VBPC changes the ``startup`` bench stopped at ss_cold with "timestep too
small" 5.7 ms into its 10 ms VDD ramp, at VDD near 1.75 V. Either change alone was enough.
The waveforms show the output loop coming into operation there, with a short ring on OUT and
the output-stage current, which 20 us steps could not follow. The slow ramp now runs with a
5 us step limit, and Iq after it equals Iq after the fast ramp (0.000% at ss_cold).

Gm-stage layout
---------------

Runs: ``make layout`` and ``signoff run signoff/theda_gm.toml`` on the tree of commit fda7bbc; the CMRR figure as said below.

``layout/theda_gm.tcl`` draws every device from single 10 um fingers placed as instances of
one cell a finger type, and LVS merges the parallel fingers. These went wrong on the way:

- The kit's Magic device procedures always draw at the origin, because they reset the box.
  Each finger type is now drawn once as its own cell, placed by instance and flattened, so
  the implants and the thick-oxide marker merge.
- Creating a finger cell in the middle of placement switched Magic's edit cell, and later
  instances landed inside it. Every finger cell is now made before placement starts.
- The kit's DRC found two TGO.f errors at the ends of the top tap strip. A 0.3 um tap
  diffusion left the thick-oxide marker 0.84 um wide where no finger widened it (0.86 um is
  the minimum). Tap diffusion is now 0.4 um, with Metal1 kept at 0.3 um.
- Magic moved port labels that sat on a via onto Via2. Labels now sit 0.12 um off the via.
- The first extraction had 211 fF from X to Y. An end dummy shifted the drain and source
  order, which put X drain strips beside Y drain strips, and the X and Y tracks were
  neighbours. The order is fixed, X and Y run at opposite ends of each row, and the track
  pitch grew to 1.2 um. X to Y is now 18 fF.
- The internal nodes of the GP and GN mirror stacks came out of the extraction under
  generated names, so the ``headroom`` replicas could not reach them. Every net that a bench
  probes is now labelled in the top cell.

The extraction carries far more capacitance on the inner nodes than the estimates that the
schematic had, mostly gate and diffusion of the 10 um fingers:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Former estimate
   * - X
     - 328 fF
     - 40 fF
   * - Y
     - 410 fF
     - 40 fF
   * - S1, S2
     - 348 fF each
     - 30 fF each
   * - TR
     - 240 fF
     - 20 fF

Note that Magic's capacitance-only extraction leaves out the junction of the four half wells
to the substrate, which also loads S1 and S2. A hand estimate (not simulated) for
two half wells of about 1,800 um2 puts roughly 0.3 pF more on each tail node, about 10 GOhm at
50 Hz. A hand estimate (not simulated) of the common-mode current that it lets into a tail,
times a 1% imbalance of the pairs, puts its part of the CMRR near 140 dB. The ``cmrr`` row runs on
the extracted Gm stage without that junction, and its worst sample gave 126.8 dB at ff_hot
(``signoff run signoff/theda.toml``, 2026-12-24, before the change below).

Function bench stopped at EN rise at ss_cold
--------------------------------------------

Runs: tree of commit 1177c9b, Gm stage extracted.

With the extracted Gm stage in, the ``function`` bench stopped at ss_cold with "timestep too
small" 7 us after EN rise, at the SoC mirror node of the fixture. With a 100 us step limit the
step had grown to 2.4 us while IBIAS slewed down, and the bias start-up that follows needs
far shorter steps. The tt and ff_hot runs got through. The deck now limits the step to 20 us,
which got through at ss_cold (a 50 us limit did too) and gave the same gain error as the
50 us limit to six digits (0.01580% at ss_cold). The run takes about 45 s instead of about 20 s.

Controller bench window and the model's offset
----------------------------------------------

Runs: ``make logic`` on a working tree before the fix, whose commit was lost; the fix is in commit 32c0127.

The first cut of the controller bench checked OUT within the gain window with a few millivolts
of differential input. At gain 50 the model's input offset (-37 uV fitted at tt, about 2 mV at
OUT) and its seeded noise are a large part of such a step, so the check sat near its edge for
reasons that have nothing to do with the controller. The bench now drives 50 mV at gain 10 and
20 mV at gain 50 (0.5 V and 1 V at OUT), which keeps offset and noise well inside the 1% window.
It prints ``bench_fail = 0`` on the RTL and 57 with the planted fault
``ready_ignores_gain_change``.

Icarus and $isunknown of a concatenation
----------------------------------------

Runs: ``make logic`` on a working tree before the fix, whose commit was lost; the fix is in commit 32c0127.

The reset test first checked ``$isunknown({en, g50, ready})``. Icarus returned 1 for the
concatenation although every bit was known, so the test failed on a correct controller. It now
checks each output on its own (see the comment in ``tests/logic/theda_ctrl_reset_tb.sv``).

Clock period in the flow's constraints
--------------------------------------

Runs: ``make flow`` on a working tree before the fix, whose commit was lost; the fix is in commit 32c0127.

The stock flow finds the clock period for ABC with a sed over the SDC: the first ``set
clk_period VALUE`` or ``-period VALUE``. With the period in a variable of another name, the
match was the text of the variable and not a number. ``flow/constraint.sdc`` now sets
``clk_period`` first. OpenSTA's ``report_worst_slack`` has no ``-corner`` option, so
``flow/slack.tcl`` reads the slack of each corner from ``report_checks -corner ... -format
slack_only``.

d_cosim: lower-case strings and a step back in time
---------------------------------------------------

Runs: ``signoff sim signoff/theda.toml scenario --corner tt`` and ``function``, 2026-12-25, on
a working tree before the fix, whose commit was lost; the fix is in commit 32c0127.

ngspice passes the strings of a ``.model`` card in lower case, so a path to the compiled
controller under ``$ROOT/build/cosim`` lost its capitals, and so do the plusarg names. The decks
change to the build folder for the run and name the file alone, and the wrapper's plusargs are
lower case.

The first scenario run with the controller stopped with "time reversal (0.001266479 ->
0.001230495) in Icarus Shim VPI" twice, each time 274.7 us after EN or G50 changed. That is
when READY rises: each change of a d_cosim output is a time point, and when ngspice rejected
the analog step to it and went back 36 us, Icarus could not follow. READY drives nothing in the
analog decks, so ``benches/theda_ctrl_cosim.sv`` now keeps it inside, and only EN and G50 cross,
both at moments when the amplifier is idle or settled. The controller's READY timing is checked
by the ``logic`` bench. The next run at tt went through in 2 min 56 s.

Scenario stopped after EN at ff_hot
-----------------------------------

Runs: ``signoff sim signoff/theda.toml scenario --corner ff_hot`` on two working trees
whose commits were lost (before and after the change of step limit; the deck as changed is in
commit 32c0127), and the AC sweep and the ``divider`` and ``gain`` benches on the second of them,
2026-12-25. The ``divider`` and ``gain`` figures at ff_hot and the ``function`` figure below
were read again from the logs of the CI run of commit dc12608, which gave the same values; the
AC sweep and the scenario runs at ff_hot were not run again.

With EN from the controller at 0.9918 ms instead of the fixture's edge at 1 ms, the
``scenario`` deck stopped at ff_hot 25 ns after EN with "timestep too small" at the SoC mirror
node ``irefd``, as the ``function`` deck once did at ss_cold: with a 100 us step limit the step
grows during the idle first millisecond. A 20 us limit got through at tt and ff_hot in 10 min a
run, and a 50 us limit in 4 min 20 s (tt) and 4 min 47 s (ff_hot), with gain errors within
0.003 percentage points of the 20 us runs (0.0125% against 0.0133% at tt, 0.431% against 0.428% at ff_hot, both
at gain 50). The deck now takes 50 us. The ``function_typical`` row runs at tt only; at ff_hot its
gain-50 window reads 0.43%, against 0.013% at tt and 0.055% in the ``function`` deck (10 Hz,
10 mV) at ff_hot.

An AC sweep of the closed-loop gain at ff_hot (0.05 Hz to 1 kHz, common mode 1.2 V, a deck
kept outside the project) reads 50.23 at gain 50, flat below 100 Hz, and 10.009 at gain 10; at
tt 49.994, and at ss_cold 49.987. The ``divider`` bench at ff_hot gives ratios of 10.000 and
50.000 with 0.18 pA of switch leakage, and the ``gain`` bench at ff_hot gives g50 50.228 to
50.230. So the divider is not the cause. An error five times larger at gain 50 than at gain 10
is what a finite loop gain gives, since the feedback factor is five times smaller, and its sign
(high) fits the positive path through the REF pin described in "Loop gain plateau at low
frequency". That reading was not checked further. The small-signal gain-50 error at ff_hot
(0.46%) is within the 1% of the ``function`` rows, and no row of the specification limits the
gain-50 setting alone; the datasheet's gain-against-common-mode curve shows it.

Model bench after the fixture split
-----------------------------------

Runs: ``signoff sim signoff/theda.toml model --corner tt``, 2026-12-25, on a working tree
before the fix, whose commit was lost; the fix is in commit 32c0127.

The bench fixture was split into a common part and the control pins, and the common part is
included through ``$ROOT``, which signoff sets for its own decks. The model bench runs ngspice
itself, and its first run stopped at once with "Cannot read environmental variable ROOT".
``model/characterise.py`` now sets ROOT for its ngspice runs.

Ready one clock after the settle count
--------------------------------------

Runs: ``bash scripts/run_logic.sh`` on the tree of commit 229899b, clean and on patched copies.

The controller loaded its count with SETTLE and registered ``ready`` one edge after the count
reached zero, so ``ready`` rose SETTLE + 1 cycles after EN or G50 moved (9 cycles, 274.7 us,
where the documents said 8). The bench accepted both counts, so a controller that raised
``ready`` one clock early passed it. The count is now loaded with SETTLE - 1, and the bench fails
when ``ready`` is high before SETTLE quiet cycles or still low after them. The planted fault
``ready_one_clock_early`` gives ``bench_fail = 9`` and ``ready_ignores_gain_change`` 67, against 0
on the RTL.

Wake-up at gain 50 and the settle time
--------------------------------------

Runs: ``signoff sim signoff/theda.toml settle --corner tt``, ``ss_cold`` and ``ff_hot``, and
``signoff sim crossings/theda_crossings.toml settle --corner ss_hot_low``, on the tree of commit
7507deb.

The ``settle`` bench first measured only the wake-up at gain 10 and the change to gain 50. With
the wake-up at gain 50 and the change back to gain 10 added, the wake-up at gain 50 turned out to
be the slowest: 157.2 to 160.4 us over the three corners and both common modes (worst at ff_hot,
CM 1.6 V), and 199.1 us at the crossing ss, 70 C, 3.0 V. The feedback factor at gain 50 is a
fifth of that at gain 10, so once the bias is up the loop settles five times more slowly. That
was more than half of the old wait of 8 cycles (122.1 us), so SETTLE_US went from 214 to 480 us,
which gives 16 cycles or 488.3 us, and every settling row now allows half of that, 244.1 us. The
worst corner then uses 66% of the limit and that crossing 82%. We kept this margin because the
output stage is being changed for distortion, which can move the settling. The change to gain
10 settles in 11.4 to 11.8 us.

Failed measures in the settle bench
-----------------------------------

Runs: small decks kept outside the project, ngspice 45, on the tree of commit 3c809b1.

The old ``settle`` deck used the names ``before``, ``final`` and ``settled`` in both of its runs.
Within one plot, a ``meas`` that fails leaves a name as it was, so a value set earlier stays.
Across runs the second ``tran`` opens a new plot, and ngspice 45 then reports the first run's name
as not available, so that deck would have printed an empty figure rather than the first run's.
The deck now gives each of its four runs its own names, presets each measure to 1e9 before it is
taken, checks every one and the size of the step, prints no figure for a run that failed, and
ends with ``quit 1``.

SETTLE overflowed above 10 MHz
------------------------------

Runs: ``python3 -m pytest tests/test_ctrl_clock.py`` on the tree of commit 229899b.

CLK_HZ times SETTLE_US was formed in 32 bits, which passes 2^31 above about 10 MHz: at 12 MHz
SETTLE came out as -1725. The product is now formed in 64 bits, and elaboration stops unless
CLK_HZ is 32768, the clock that ``flow/constraint.sdc`` constrains. Icarus takes only a single
string in an elaboration task, so the message cannot print the value. Icarus and Yosys with
``read_slang`` both stop at 12 MHz with that message, and both read the RTL at 32768 Hz.

READY through d_cosim
---------------------

Runs: ``signoff sim signoff/theda.toml ready`` at tt, ss_cold and ff_hot on the tree of commit
7507deb; the d_cosim trials in decks kept outside the project on the tree of commit 3c809b1.

To see ``ready`` on the transistors, a second wrapper (``benches/theda_ctrl_ready_cosim.sv``)
brings READY out of d_cosim. A deck like ``scenario`` (ECG input, supply ripple, 50 us steps)
with READY brought out gave "time reversal (0.001266479487->0.001255641257) in Icarus Shim VPI"
at the first rise of READY at tt, as noted in "d_cosim: lower-case strings and a step back in
time". d_cosim's ``irreversible`` parameter did not help. At 0 Icarus never ran (no pin change in
the log), and 1 (the default) and 2 gave the same time reversal. What helped is d_cosim's
``delay``. When an output changes less than ``delay`` before the time that ngspice is trying,
d_cosim schedules it ``delay`` after the change, and otherwise it cuts the step back to the change.
The time reversal fits a cut step that ngspice then shortened again, to a time before the one
that Icarus had already reached. With ``delay=60u`` and 50 us steps the same deck ran through with no time reversal.
``benches/ready.sp`` takes 2 us steps and ``delay=10u``, so every output of the controller arrives
10 us late, EN, G50 and READY alike.

With 20 us steps (tt) and then 5 us steps (ss_cold), the ready bench stopped a few microseconds
after EN with "timestep too small" at the SoC mirror node ``irefd`` of the fixture, as the
``function`` and ``scenario`` decks once did. With 2 us steps it ran at all three corners in
12 to 15 s each. At every corner READY rose 488.28 us after EN or G50 moved, and OUT - REF there
was at most 1.04e-6 % of its step away from its settled value.

Parasitics for each flow corner
-------------------------------

Runs: ``make flow`` on the tree of commit 7507deb.

``flow/slack.tcl`` read one SPEF, extracted with the platform's only OpenRCX rules, for both
Liberty corners. The platform has no corner rules, but the kit has minimum, nominal and maximum
OpenRCX rules under ``$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx``. ``scripts/run_flow.sh``
now extracts the routed block twice, with the maximum rules for the slow corner and the minimum
rules for the fast one, and ``flow/slack.tcl`` reads each SPEF for its own corner. The kit's
rules give far more capacitance than the platform's. On this block the total net capacitance is
95 fF with the platform's rules, 159 fF with the kit's minimum rules and 204 fF with its maximum
rules, while the total resistance stays within 1.5% of the platform's 5.49 kOhm. So the hold slack at the fast corner is
slightly larger with the kit's minimum rules (0.1557 ns) than with the platform's SPEF (0.1466
ns), and both are met. The flow itself still repairs timing on the platform's own estimates.

Inputs coupled to X and Y in the Gm-stage layout
------------------------------------------------

Runs: ``signoff extract signoff/theda_gm.toml theda_gm`` on copies of the tree of commit 3c809b1
with the track order and the finger parameters changed, and on commit 3c40ad2, 2026-12-25.

The extraction of commit 3c809b1 coupled each input to the drain node of its own device by 18.5
to 30.9 fF (INP to X 30.9 fF, REF to X 18.5 fF, INN to Y 22.6 fF, FB to Y 19.3 fF). Reordering
the quad tracks alone, with X at the bottom and the inputs at the top, took these only to 18.4
to 20.8 fF. The kit's device procedure covers every source and drain contact column with a
Metal2 strip over the full 10 um of the finger, beside the gate's Metal2 strap, and that strip
held most of the rest. The fingers are now drawn without it (``viasrc`` and ``viadrn`` 0), and
each contact column reaches its track through one Via1 and a small Metal2 pad. With the gate
tracks at the top of the rows, INP to X is 13.0 fF, REF to X 11.8 fF, INN to Y 15.1 fF and FB
to Y 11.8 fF. About 8.4 fF of each is inside the fingers: one 10/5 um finger of the kit,
extracted alone by Magic, has 0.42 fF from its gate to each contact column, and each input has
20 fingers. The same change took X from 328 to 285 fF, Y from 410 to 364 fF and TR from 240 to
189 fF.

A first cut put every net with a source or drain in a row on the lower tracks. X is also the
drain of its own cascode, so in the X-mirror row its track went to the bottom, and the twelve
X gate straps crossed every track above it. TR to X rose from 1.2 to 14.3 fF. A net with any
gate in the row now takes an upper track, and the gates of dummies do not count.

Second harmonic from the ports' lone sweeps in the model
--------------------------------------------------------

Runs: ``model/characterise.py`` steps and ngspice decks at tt (3.3 V, 27 C) on the tree of commit
f191153, with the Gm stage extracted and the output stage of that commit, 2026-12-25.

With each port taken as its whole swept curve, the model gave -63.3 dB THD at 50 Hz and -65.6 dB
at 10 Hz, against -67.1 and -79.3 dB on the transistors. Harmonic by harmonic, H3, H5 and H7
agreed within 0.5 dB, but H2 stood at -66 dB at both frequencies where the transistors give
-84 dB. A static H2 of that size came from the port curves themselves. Each port is swept alone,
so the common current of the X and Y mirrors moves with it, and their even-order response shows
in the lone sweep (about 84 pA at 10 mV, taken with reltol 1e-6 since the default 1e-4 leaves
errors of 100 to 400 pA on 2 uA). In the closed loop the two ports' currents balance at X and Y,
so that response cancels: a sweep of both ports together moved the gates' current by 5 fA of
even order at 10 mV. The model now keeps only each port curve's odd part about zero. It then
gave -66.8 and -77.7 dB (H2 -82.9 dB at 50 Hz), within 0.3 and 1.6 dB of the transistors.

Distortion of the class-AB stage into 50 kOhm
---------------------------------------------

Runs: ``signoff sim signoff/theda.toml thd --corner CORNER`` at tt, ss_cold and ff_hot, each at
3.0 and 3.6 V (the row's ``at``), 2026-12-25, on the trees of commits cf27866 (first stage) and
f7a7b4c (present stage), Gm stage extracted. The trials named below ran in decks kept outside the
project, built on the model, corner and cell lines that signoff writes for the ``thd`` bench.

The ``thd`` bench drives 1 Vpp at OUT - REF at gain 50 and takes harmonics 2 to 9 over five
periods. The first stage (Iq 2 uA, MP 16/2 um, MN 4/2 um) met the -66 dB row only barely, and
missed it at ff_hot and 3.6 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - THD, cf27866
     - THD, f7a7b4c
   * - tt
     - 3.0 V
     - -66.9 dB
     - -75.2 dB
   * - tt
     - 3.6 V
     - -66.6 dB
     - -76.2 dB
   * - ss_cold
     - 3.0 V
     - -67.1 dB
     - -75.6 dB
   * - ss_cold
     - 3.6 V
     - -67.5 dB
     - -76.6 dB
   * - ff_hot
     - 3.0 V
     - -66.2 dB
     - -74.1 dB
   * - ff_hot
     - 3.6 V
     - -61.9 dB
     - -75.0 dB

H3 set the figure everywhere but at ff_hot and 3.6 V (next section). At 50 Hz the Gm stage
supplies little more than the Miller capacitors' current, so whatever gate voltage the output
devices need for their current comes back as an input error, divided only by the loop gain at the
harmonic. The load asks 10 uA at the peak and the divider about 1 uA more, against an Iq of 2 uA,
so each device ran from 1 to 12.5 uA and the gates swung about 0.3 V. With the load at 50 MOhm
H3 fell from -68.6 to -103 dBc (trial deck, tt, 3.0 V). Longer output devices made it worse
(-65.0 dB with L = 4 um and -62.2 dB with L = 8 um at tt and 3.0 V), since strong inversion needs
more gate swing for the same current. Wider devices and more Iq helped.

The present stage runs MP and MN at 56/2 um and 14/2 um, seven fingers each, at Iq 3.7 uA. Each
finger is the size of the stack diode that it mirrors (8 um PMOS, 2 um NMOS), so the ratio of 7
does not depend on width effects. H3 at 10 Hz is 13 to 14 dB under H3 at 50 Hz in every run of
the present stage, as the Miller current predicts. The ``supply`` bench at tt gives 11.84 uA
(f7a7b4c) against 10.13 uA (cf27866).

Avalanche in the floating NMOS at 3.6 V
---------------------------------------

Runs: ``signoff sim signoff/theda.toml thd`` and ``gain`` at ff_hot on the trees of commits
cf27866 and f7a7b4c, 2026-12-25; operating points and the loop gain at gain 50 in decks kept
outside the project, as in the section above.

At ff_hot and 3.6 V the first stage gave H2 -67.7 dBc and H3 -64.9 dBc at 50 Hz, and the same
H2 and H3 at 10 Hz, where 13 dB more loop gain should have acted. The loop gain at gain 50,
taken from the port-2 difference, read 46.7 dB at 1 Hz against 68.2 dB at ff_hot and 3.0 V. The
floating NMOS MFN had its drain on GP, 2.3 V above its source, and the model's avalanche current
from its drain to the substrate was 0.35 nA (5.4 pA at 3.0 V). That current grows steeply with
the drain voltage, so it acts as a conductance of a few nS on GP, a node of GOhm. It also follows
the signal, and at 50 Hz the Miller current it competes with is only about 1 nA.

An NMOS cascode with its gate on VBP now takes most of that voltage. With OUT at 1.0 V and at
2.0 V, MFN keeps 1.24 to 1.27 V at ff_hot and 3.6 V, and 0.33 to 0.36 V at ss_cold and 3.0 V,
which is 0.17 V above saturation where it carries the whole 2 uA. H2 at ff_hot and 3.6 V is now
-88.3 dBc. A widened trial stage without the cascode still gave -66.5 dB there.

The loss of loop gain was also the gain-50 error at ff_hot that "Scenario stopped after EN at
ff_hot" left unexplained: 46.7 dB of loop gain gives about 0.46%. The ``gain`` bench at ff_hot
now gives g50 from 49.988 to 49.990 (f7a7b4c).

PSRR at 10 kHz and the Miller capacitors
----------------------------------------

Runs: ``signoff sim signoff/theda.toml psrr loop --corner CORNER`` at tt, ss_cold and ff_hot,
2026-12-25, on the trees of commits cf27866, f18e8b6 and f7a7b4c; the ripple path and the 3 pF
crossover in decks kept outside the project.

The wider output devices raise the output stage's gain, and with it the crossover at gain 10,
from 39.2 to 40.7 kHz with the first stage (cf27866) to 49 kHz at tt with the same 3 pF.
3.75 pF held the crossover at 39.1 to 40.3 kHz, but ``psrr10k_db`` from VDD fell to 39.97 dB at
ss_cold and ff_hot (f18e8b6), against 41.97 dB at worst with the first stage. Ripple put on the
output stage's supply alone gives the same figure. For a gate to follow its rail, its Miller
capacitor must carry the ripple current, and the Gm stage has to supply it, so that PSRR falls
as Cc grows. We took 3.4 pF: crossover 43.1 to 44.5 kHz, phase margin 73.2 to 74.5 deg, and
``psrr10k_db`` at least 40.89 dB (f7a7b4c). A cascode Miller connection into the Gm stage would
remove this coupling, but it changes the ports of both blocks.

False third harmonic from the port sweeps' tolerance
----------------------------------------------------

Runs: ``signoff sim signoff/theda.toml model --corner ff_hot`` and the same decks by hand, on the
tree of commit c2d84de (output stage for distortion, schematic), 2026-12-25.

With the new output stage the model gave -63 dB THD at ff_hot at both 50 Hz and 10 Hz, against
-75 and -86 dB on the transistors, while tt and ss_cold agreed within 2.6 dB. The error was H3,
and it fell 11 dB for half the input, so it was a static cubic term. With the output stage's
curve made straight the model still gave it, and with the port curves straight it went away. The
port sweeps ran at the configuration's reltol of 1e-4, which leaves errors of about 100 pA on the
2 uA through each holding source; the odd part of port 2's curve then departed from a smooth
fit by 106 pA rms (31 pA for port 1), and the two ports no longer cancelled to better than 6e-4.
At reltol 1e-6 and abstol 1e-15 the residue fell to 0.12 pA. ``model/char/ports.sp`` now sets
those tolerances, and the gaps became 0.5 to 0.6 dB at 50 Hz and 0.7 to 1.8 dB at 10 Hz at the
three corners (the same command on commit 41783b0 at tt, ss_cold and ff_hot).

Nulling resistors lost without EXTBlock
---------------------------------------

Runs: ``signoff extract signoff/theda_out.toml theda_out`` on the working tree before commit
771f710, which holds the fix, and small Magic decks kept outside the project, 2026-12-25.

The first extraction of the drawn output stage found no rppd at all: "the resistor at
(36.02,61.57) has no EXTBlock (111/0), so it is no device", and GP and GN each lacked a resistor
end. Magic draws rppd with the kit's procedure, but its GDS output writes no EXTBlock for it, and
a resistor read back from the GDS without EXTBlock is plain poly. Magic does write a layer that
it cannot make itself from a mask hint, a cell property ``MASKHINTS_EXTBLOCK`` holding a box.
Two details took trials. The property must be set while Magic's units are internal, since set in
microns it came out empty. Of a hint with two boxes only the first reached the GDS. So
``layout/draw.tcl`` sets one box a cell (``mask_hint``), and the nulling resistor is drawn as a
cell of its own with EXTBlock 0.18 um around its poly (Rppd.d), placed twice after the
transistors are flattened. LVS then matched both resistors (w 1 um, l 60 um) and the kit's DRC
deck found nothing.

Rows with the output stage extracted
------------------------------------

Runs: ``signoff sim signoff/theda.toml BENCH --corner CORNER`` at tt, ss_cold and ff_hot (``thd``
with ``--at vdd=3.0,3.6``), on the tree of commit d5fef7c (output stage from its schematic with
the wire-load estimates) and on the tree of commit cb63147 (output stage extracted by Magic, as
each run's ``cells.spice`` says), 2026-12-25.

The drawn stage carries 51 fF of wiring on OUT (the schematic had 100 fF, which also stood for
the wire to the pin and the divider), 33 fF on VFP and 36 fF on VFN (10 fF each before) and
8 fF on fnd (5 fF). Every row stayed met, and the ones that moved moved little:

.. list-table::
   :header-rows: 1

   * - Row, corner
     - Schematic
     - Extracted
   * - ``thd_transistor``, ff_hot, 3.0 V
     - -74.08 dB
     - -73.94 dB
   * - ``thd_transistor``, tt, 3.0 V
     - -75.20 dB
     - -75.07 dB
   * - ``psrr_10k`` (stretch), worst, ff_hot
     - 40.85 dB
     - 40.76 dB
   * - ``phase_margin``, ff_hot
     - 74.76 deg
     - 74.83 deg
   * - ``loop_gain_10hz``, tt
     - 73.01 dB
     - 72.96 dB

Distortion and the 10 kHz rejection each lost about 0.1 dB at every corner, which we did not
trace to a single net. No change was made.

Miller fault stops the model bench
----------------------------------

Runs: ``signoff sim signoff/theda.toml model --corner tt`` on copies of the trees of commits
cb63147 and d5fef7c with ``tests/faults/miller_caps_ten_times.patch`` applied and ``make layout``
run, 2026-12-25.

With both Miller capacitors at ten times their area the model bench exits with 1 before it
prints a figure, so ``model_closed_loop_bandwidth`` reads no value rather than failing. The bench
reruns the ``thd`` deck on the corner's netlist, and that deck refuses its own record: OUT drifts
74.7 uV over the 50 Hz record and 68.0 uV over the 10 Hz one, against its bound of 10 uV (about
1 uV on the clean tree). The closed-loop bandwidth had been found by then. Read
from the run's own files with the bench's functions, it is 0.961 kHz for the model and 0.960 kHz
for the transistors (9.07 and 9.50 kHz on the clean tree), so the row would fail. The
schematic-only patch on commit d5fef7c stops in the same way (0.963 kHz), so this predates the
layout. The fault reaches the extracted circuit (both capacitors come out as cap_cmim with
w 50 um and l 450 um), but it is not yet a catch. The model bench would have to print the
bandwidth whether or not the transistor THD record is usable.

The ``thd`` deck now lets 5 ms pass before its record instead of 1 ms, so that a loop as slow as
the 1 kHz closed-loop bandwidth that the loop budget allows at gain 50 settles for about 30 time
constants. With the fault applied the model bench then ran through and printed 0.961 kHz, so the
row fails as it should, and the model's THD stayed within 0.12 dB of the transistors' there too
(``signoff sim signoff/theda.toml model --corner tt`` on a patched copy of commit 407b58f with the
deck changed). On the clean tree the drift between the first and last analysed periods at ff_hot
is 5.5 uV at 50 Hz and 1.4 uV at 10 Hz, under the deck's 10 uV bound (``signoff sim
signoff/theda.toml thd --corner ff_hot``, same tree).

Controller checks passed a NaN output and unknown inputs
--------------------------------------------------------

Runs: ``bash scripts/run_logic.sh`` on copies of the trees of commits f8fab2f and 76c2b3a, and
``bash scripts/run_flow.sh build/flow`` on commit 76c2b3a, 2026-12-25.

The logic bench failed OUT only when its error lay outside the 1% window. Every comparison with
NaN is false, so with the model's output replaced by NaN the bench on commit f8fab2f still printed
``bench_fail = 0``. The bench now tests that the error lies inside the window and counts a cycle
as checked only when it passed. The same mutant then gives ``bench_fail = 83``, and it is kept as
the planted fault ``model_out_nan``.

An unknown on ``en_req`` or ``g50_req`` made ``change`` unknown, and the ``if`` that loaded the
settle count read it as false. ``ready`` went unknown for a few cycles and came back to 1 one
clock after the request settled, without the count. An unknown on ``rst_n`` left ``ready`` at 1,
because the reset flops take the ``else`` branch on an unknown reset. The new check
``tests/logic/theda_ctrl_unknown_tb.sv`` gave ``unknown_fail = 153`` on the RTL of commit f8fab2f.
The count is now loaded by a conditional expression, ``rst_n`` is ANDed into the core reset, and
an unknown core reset counts as a change. The check then reads 0, and ``ready`` stays unknown
after an unknown input until the next known request or reset. The old ``if`` is kept as the
planted fault ``ready_count_by_if``.

The reset term puts ``rst_n`` into the data path of the count and ``ready``. The 5 ns bound on
the asynchronous inputs now covers that path, and it is the worst setup path at 3.80 ns of slack
at the slow corner, against 4.65 ns in the CI run of commit 5ac1d2f. Hold slack is 0.148 ns and
the route has no violation.

Output-stage Iq under mismatch
------------------------------

Runs: ``signoff sim signoff/theda_out.toml iq --corner CORNER --samples 20 --at vdd=V`` on a
copy of the tree of commit 56222d9 with the output stage of commit f8fab2f (before), and
``signoff run signoff/theda_out.toml`` on the tree of commit 4d45714 (after), 2026-12-25.

The quiescent current is set by the two translinear loops, and their smallest devices were
1/2 um to 2/2 um. With the kit's mismatch of 7 mV um (hv NMOS) and 4.5 mV um (hv PMOS), the
NMOS loop's Vgs error came to about 7.1 mV and the PMOS loop's to 2.3 mV. The stack diodes
also sat to one side of their partners (the MP row read dp mp mp mp mdp1 mp mp mp mp dp), so
their centroids were 1.663 um apart.

Every loop device is now at L = 4 um with twice its width, four times the gate area at the
same W/L, so the operating points and the ratios that set Iq (MP = 7 x MDP1, MFP = 2 x MDP2,
0.5 uA stacks) stay as they were. Each diode is two fingers, placed so that its row reads the
same from either end, and ``layout/theda_out.tcl`` prints the same centroid for every diode and
its partner.

.. list-table::
   :header-rows: 1

   * - Corner, VDD
     - Stage
     - Mean
     - Sigma
     - Least
     - Greatest
   * - ss_cold, 3.0 V
     - before
     - 3.519 uA
     - 0.170 uA (4.8%)
     - 3.279 uA
     - 3.882 uA
   * - ss_cold, 3.0 V
     - after
     - 3.488 uA
     - 0.109 uA (3.1%)
     - 3.309 uA
     - 3.709 uA
   * - ff_hot, 3.6 V
     - before
     - 3.744 uA
     - 0.168 uA (4.5%)
     - 3.498 uA
     - 4.116 uA
   * - ff_hot, 3.6 V
     - after
     - 3.622 uA
     - 0.106 uA (2.9%)
     - 3.447 uA
     - 3.841 uA

Mean minus three sigma is now 3.16 uA at ss_cold and 3.0 V against the 3.0 uA floor, and mean
plus three sigma 3.94 uA at ff_hot and 3.6 V against 4.4 uA. The ``out_iq`` row holds both at
every corner and both supplies. Its 120 runs took 229 s with two cores, about 3.8 s a run.

The sigma fell by a third, not by half, because about half of the variance now comes from
outside the stage. We reran the 20 ss_cold decks of the after case with the kit's mismatch
switched off (``mm_ok=0``) on all devices except one group at a time. The output stage alone
gave 0.081 uA (NMOS loop 0.054 uA, PMOS loop 0.031 uA, stack current sources 0.032 uA), and
everything else 0.082 uA. Of that, theda_gm alone gave 0.062 uA, theda_bias 0.053 uA and the
fixture's reference mirror, which stands for the SoC's IBIAS sink, 0.049 uA. With 20 samples
each sigma is only good to about 16%.

The larger devices moved the other rows little. Each figure below is the worst of tt, ss_cold
and ff_hot from ``signoff sim signoff/theda.toml BENCH`` on the tree of commit 8979f9e, against
the README's run of commit 5ac1d2f.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
   * - ``phase_margin``
     - 74.83 deg
     - 75.09 deg
   * - ``loop_gain_10hz``
     - 72.63 dB
     - 72.15 dB
   * - ``thd_transistor`` (ff_hot, 3.0 V)
     - -73.40 dB
     - -72.09 dB
   * - ``psrr``
     - 68.15 dB
     - 68.14 dB
   * - ``psrr_10k`` (stretch)
     - 40.76 dB
     - 40.72 dB
   * - ``supply_current`` (tt)
     - 11.84 uA
     - 11.79 uA
   * - ``branch_saturation``
     - 0.0548 V
     - 0.0548 V
   * - ``core_saturation``
     - 0.0358 V
     - 0.0358 V

Thick-oxide marker slivers on the longer rows
---------------------------------------------

Runs: ``signoff run signoff/theda_out.toml`` on the tree of commit 4d45714, 2026-12-25.

With the longer rows the kit's DRC failed TGO.e and TGO.f four times each. Magic grows the
ThickGateOx marker from every hv diffusion, and beside each ring side it left a strip 0.13 um
wide with a 0.1 um gap to the ring's own marker. The script now sets one THKOX mask hint over
both rings, 0.27 um beyond their diffusion like the generated marker, which gives one
rectangle of marker.

Start-up bench over seeds
-------------------------

Runs: ``signoff sim signoff/theda.toml startup --corner ss_cold --samples N``, N = 14 on a copy
of the tree of commit 56222d9 with the output stage of commit f8fab2f, N = 20 on the tree of
commit 032679f and on the tree of commit 4d45714; single decks of those runs rerun with ngspice
as said below, 2026-12-25.

With the bench's 5 us maximum step across its 10 us ramp, seed 14 at ss_cold stopped with
'timestep too small' at node irefd at 16.8 us on the old stage. On the new stage all 20 seeds
ran, but a first try of the fix below, whose pulse turned out to give no breakpoints, stopped
seed 10 in the same way at 17.0 us, so whether a seed stops depends on little more than the
step sequence. Both stop about 7 us after the ramp, where VBN swings up to about 1.8 V and back
to 0.8 V within a few microseconds (seed 10's deck rerun with a 0.1 us maximum step). That step
over the whole fast run lets seed 10 through, but the run then takes 114 s instead of about 20 s.

The bench now has a pulse source that drives nothing and puts a breakpoint every 1/50 of the
ramp (0.2 us on the fast ramp) until five ramps have passed. ngspice sets no breakpoints for a
PULSE of zero width, so the pulse has equal rise, width and fall. Both decks that had stopped
converge with it (about 25 s each), and all 20 seeds at ss_cold give a figure, from 2.1e-5% to
1.1e-4% against the 5% limit of ``startup_iq_mismatch``. The 21 runs took 4 min 54 s with two
cores, about 27 s a run. On the slow ramp the breakpoints fall every 0.2 ms, far apart beside
its 5 us maximum step.

Loop crossover window and the Miller fault
------------------------------------------

Runs: ``signoff sim signoff/theda.toml loop --corner tt,ss_cold,ff_hot`` on the tree of commit
8979f9e and on two copies of it, one with both Miller capacitors halved (l = 22.5 um) and one
with ``tests/faults/miller_caps_doubled.patch`` applied, each after ``make layout``, 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Miller capacitors
     - Crossover at gain 10
     - Phase margin
   * - halved
     - 72.41 to 76.16 kHz
     - 62.7 to 63.9 deg
   * - as drawn
     - 40.06 to 41.67 kHz
     - 75.1 to 76.1 deg
   * - doubled
     - 21.04 to 21.79 kHz
     - 82.1 to 82.8 deg

The ``loop_crossover`` row holds the crossover between 30 and 55 kHz. Each edge sits near the
geometric mean of the figures on either side of it, so both slips fall outside by more than
a quarter and the design sits inside by more than a fifth. The planted fault
``miller_caps_doubled`` is aimed at the model's gain-50 bandwidth window
(``model_bandwidth_g50_window``); its run is under "Miller fault window" below.

Nulling resistors in extraction
-------------------------------

Each rppd body of the two nulling resistors extracts as a net of its own, about 10 fF tied to
the rest by 1e15 Ohm, which does not matter beside the 3.4 pF Miller capacitor in series with it.
In the CI run of commit 8256e73 the sign-off's netlist of theda_out gives the two nets 10.23 and
10.28 fF to VSS and at most 0.31 fF to GP, GN or OUT.

Model checked where no fit looked
---------------------------------

Runs: ``signoff sim signoff/theda.toml model --corner tt,ss_cold,ff_hot -j 3``, each corner at
its own supply and at 3.0 and 3.6 V, on the tree of commit 45e441a, with the output stage of
commit f8fab2f, and on the tree of commit 1c70309, with the output stage redrawn, 2026-12-25,
unless a paragraph names another. The first run, on commit f8fab2f, is the baseline.

Several of the model's figures used to agree with the transistors only because they had been
fitted to them. The model bench now reads the gates' capacitance from the netlist and compares the
model at settings and frequencies that no fit uses. Every model row is met at every corner (the
THD rows at 3.0 and 3.6 V, the others at the corner's supply). The table is the run on commit
1c70309:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Worst
     - Where
     - Limit
   * - ``model_bandwidth``
     - gain-50 bandwidth error
     - 0.82%
     - ff_hot
     - 10%
   * - ``model_bandwidth_g10``
     - gain-10 bandwidth error
     - 5.14%
     - tt
     - 10%
   * - ``model_bandwidth_g50_window``
     - gain-50 bandwidth
     - 8.80 to 9.14 kHz
     - ff_hot, tt
     - 6.5 to 12.5 kHz
   * - ``model_psrr_1k``
     - PSRR gap at 1 kHz, worse rail
     - 0.0097 dB
     - ff_hot
     - 2 dB
   * - ``model_cmrr_1k``
     - CMRR gap at 1 kHz
     - 0.56 dB
     - ff_hot
     - 2 dB
   * - ``model_noise``
     - in-band noise gap
     - 0.16 dB
     - ff_hot
     - 1.5 dB
   * - ``model_thd_50hz``
     - THD gap at 50 Hz
     - 0.11 dB
     - ff_hot, 3.0 V
     - 3 dB
   * - ``model_thd_10hz``
     - THD gap at 10 Hz
     - 1.66 dB
     - ff_hot, 3.6 V
     - 3 dB

Gate capacitance
~~~~~~~~~~~~~~~~

``model/char/gates.sp`` holds the Gm stage and the output stage at the closed loop's operating
point and moves GP, GN and OUT by the same AC volt at 10 kHz. The Miller capacitors then carry no
current, and the gates' own admittance gives 0.624 pF at tt (0.620 pF at ss_cold, 0.627 pF at
ff_hot), against the 1.276 pF that the baseline had fitted to the open loop's crossover. With
OUT held instead, the same deck reads 7.416 pF at tt, of which the Miller capacitors are
6.765 pF, so the output devices' gate-drain capacitance (about 27 fF) is the only part that the
model leaves out.

Those figures are the tree of commit 45e441a. With the output stage redrawn, its output devices'
gates have four times the area, and the same deck reads 1.989 pF at tt (1.969 pF at ss_cold,
2.004 pF at ff_hot) on commit 1c70309. The model's defaults follow that tt fit.

Gain-10 bandwidth 25% low
~~~~~~~~~~~~~~~~~~~~~~~~~

Runs: the model bench at tt on the working tree before commit bcb7922, which had the measured
gate capacitance but no port lag.

With the measured capacitance the model's gain-10 closed-loop bandwidth was 47.5 kHz against
the transistors' 63.6 kHz (25.3%). The model had no lag between a port's input and its current,
so its loop kept nearly 90 deg of margin, while the transistors' loop has about 75 deg, and the
closed-loop corner of a loop with less margin lies further above its crossover. The lag comes
from the Gm stage's mirrors. Swept with the gates held, each port's current lags by 8.6 deg at
31.6 kHz and 17.4 deg at 63.1 kHz at tt, close to one pole near 205 kHz. The ports deck now
sweeps both ports in AC, and the model gives each port's current one pole, placed so that its
phase matches at the open loop's gain-10 crossover (201 kHz and 206 kHz at tt). The gain-10 error
is now 5.2 to 5.6% at the three corners, and the gain-50 error fell from 4.5% to 0.5%.

Common-mode rejection off by 4 dB at 1 kHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each rejection was a gain with one zero, fitted to the 50 Hz and 10 kHz magnitudes. At tt the
baseline's common-mode fit (-5.293e-8 with its zero at 170.1 Hz) gives 130.0 dB at 1 kHz, while
the ``cmrr`` deck at 1 kHz gives 134.4 dB. An AC sweep of the closed loop on the netlist of the
baseline's run at tt shows why. The
input-referred common-mode response rises by 24 dB a decade from 1 to 10 kHz and by 39 dB a
decade from 10 to 100 kHz, which one zero cannot follow. Each rejection is now
GAIN + S1 s + S2 s^2, fitted to the same two closed-loop points. The real parts at 50 Hz and
10 kHz give GAIN and S2, and the imaginary parts give S1. The supply paths take the same form,
although one zero had already matched them within 0.1 dB.

The model's common-mode term is the nominal circuit's systematic part, and it is compared with the
``cmrr`` deck on the nominal netlist at gain 50 and CM 1.2 V, where it is fitted. We chose that
over a worst seed because the model is one instance for the SoC's simulations: a seed's common-mode
gain has its own sign and phase, the model bench runs no mismatch, and the ``cmrr`` row already
holds the worst of 20 seeds on the transistors. Note that the model gives the same input-referred
CMRR at gain 10, while the transistors give about 9 dB less there (124.9 dB at 1 kHz at tt, from
the ``cmrr`` deck run at 1 kHz on the netlist of the baseline's run at tt). Both lie far above the
70 dB that mismatch has to meet.

Noise record
~~~~~~~~~~~~

The row ``model_noise`` runs one 16 s record of the model at gain 50 with its noise on and seed 1,
at a 50 us model step and a 100 us noise step, and takes the input-referred noise from 0.5 to
150 Hz from its Welch spectrum (4 s segments). The record takes about 25 s of Icarus time at tt.
Two faults were met on the way:

- At a 50 us step the first record (Icarus on the tt fit, working tree before commit 45e441a)
  rang between -0.18 and 0.48 V at OUT - REF. Port 2 read OUT one step late, which is harmless
  at 500 ns but not when the step nears the loop's own time constants. Port 2's current is now
  linearised about the present OUT inside the backward-Euler step, and records at 20 and 50 us
  then gave 5.037 and 5.036 uVrms at tt.
- The white noise was scaled by NOISE_STEP_NS, while each sample is held for NOISE_STEP_NS
  rounded to whole model steps. The scale and the flicker terms' decay now follow the hold.

The row runs seed 1 only. The tt record of the run on commit 1c70309, compiled again with
NOISE_SEED 2 to 5 added to its fit and run with the same arguments, gave 5.088, 5.333, 5.010 and
4.687 uVrms (seed 1 again gave 5.036 uVrms), against 4.953 uVrms from the ``noise`` deck. A 16 s
record thus lands anywhere from 0.48 dB under to 0.64 dB over the deck, mostly through its few
flicker segments, which leaves about 0.9 dB of the row's 1.5 dB for a fault in the noise
parameters.

Output clamp and supply warning
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OUT clamped at a fixed OUT_HIGH (3.282 V at tt) whatever VDD, and the supply warning fired outside
2.9 to 3.7 V while its text said 3.0 to 3.6 V. The high end of the swing now keeps its headroom
below VDD (VDD - VDD_NOM + OUT_HIGH), the low end follows VSS, and the warning fires outside 3.0
to 3.6 V. ``tests/test_model_clamp.py`` runs the model in Icarus at 3.0 and 3.6 V and fails on
either fault.

Miller fault window
~~~~~~~~~~~~~~~~~~~

The Miller capacitors enter the model only through the MILLER_CAP that the bench reads from the
netlist, so ``model_bandwidth_g50_window`` holds the model's gain-50 bandwidth between 6.5 and
12.5 kHz. On commit 1c70309 the three corners give 8.80 to 9.14 kHz. Half the capacitors would
give about twice that and double about half, and each edge sits near the geometric mean of the
design's figure and the slip's. The planted fault ``miller_caps_doubled`` (both capacitors at
l = 90 um in the schematic and the layout script) was run on a copy of that tree after
``make layout``, with the same command. It gives 4.42 to 4.58 kHz, outside the window at every
corner by 1.9 kHz, and the transistors follow within 0.7% (4.39 to 4.55 kHz). The other model
rows still pass on that copy, since both sides of each comparison move together.

Time
~~~~

The bench now also runs the gain-10 bandwidth, the 1 kHz rejections and the 16 s noise record,
and the THD rows add runs at 3.0 and 3.6 V. One command runs the bench nine times (each corner at
its own supply, at 3.0 V and at 3.6 V, so ss_cold at 3.0 V and ff_hot at 3.6 V run twice). On
commit 1c70309 that took 13 min 34 s with three runs side by side and 39 min 47 s of processor
time, about 4.4 min a run. The fault's run took 15 min 51 s in the same way.

Settle and ready benches stopped at ss_cold after the redraw
------------------------------------------------------------

Runs: ``.ci/run`` on a fresh clone of commit 115e04c with an empty HOME, 2026-12-25, which failed;
``signoff sim signoff/theda.toml settle --corner ss_cold`` on a clone of the same tree, and
``signoff sim signoff/theda.toml settle ready --corner CORNER`` at ss_cold, tt and ff_hot on a
clone with the fix below.

With the output stage redrawn, two transient decks that had run in every CI run stopped at ss_cold
with 'timestep too small' at the SoC mirror node irefd: the wake-up at gain 10 at CM 0.8 V in
``settle`` (11 us after EN) and the enable in ``ready`` (12 us after EN). The output-stage runs
of the redraw had covered loop, THD, PSRR, supply, saturation and start-up, not these two decks.
The node itself holds still at 0.772 V. The fixed run's deck at ss_cold and CM 0.8 V, cut to
its first transient and run again in ngspice with the bias nodes saved, shows what happens there: VBP comes down from VDD at about 70 mV/us while the SoC's
0.5 uA discharges it, then VBN rises from 0 to 2.10 V within 6 us (at 1.0159 ms) against its final
0.775 V, GN sits at VDD from 1.0174 to 1.0263 ms, and OUT - REF stays below -1 V from 1.0169 to
1.0335 ms. OUT is within 1% of its final value 52.6 us after EN. The simulator's steps fell to
10 ps there. The rest of the start-up is as before, and ``ready`` stays low throughout.

As in the start-up bench, a pulse source that drives nothing now puts a breakpoint every 0.2 us
for 50 us from the pin's move (1 ms in ``settle``, 381 us in ``ready``, where EN reaches its pin at
391.47 us). All runs then converge at the three corners. The wake-up at gain 10 and ss_cold, CM
0.8 V reads 52.59 us, and the gain-10 to gain-50 figure moved from 11.91 to 12.51 us at ss_cold,
CM 1.6 V, because the finer steps at the pin's move place the last crossing of the 1% band more
closely.

Model bench cut for the rows that need less
-------------------------------------------

Runs: the same failing CI run, and ``signoff sim signoff/theda.toml model_bw model_thd --corner
tt`` on a clone of commit 4038bb7.

In that CI run the nine full model runs took 252 to 303 s each, and the planted fault
``miller_caps_doubled`` took 1010 s, since the sign-off reruns a fault's row one corner at a time.
Its row needs only the gain-50 bandwidth, and the THD rows at 3.0 and 3.6 V only the THD. The
bench now takes ``--part bandwidth`` and ``--part distortion``, which make the same fit and then
run only that comparison, and ``signoff/theda.toml`` lists them as the benches ``model_bw`` and
``model_thd``. The full bench runs at each corner's own supply. At tt the cut benches gave the
same figures as the full one to every printed digit (9.1398 kHz; 0.07265 and 0.9617 dB at 3.0 V;
0.03591 and 1.376 dB at 3.6 V), and ``model_bw`` took 75 s against 252 to 303 s for the full
bench under CI's load.

That split still ran the THD twice at 3.0 V. The CI run of commit 8256e73 showed why: the
specification's stretch row ``thd`` reads the full bench at 3.0 V, so the full bench ran there
as well as ``model_thd``, six full runs and six THD runs in all. The parts are now cut the other
way. The bench ``model`` compares the gain-50 bandwidth and the THD and runs at every supply its
rows name, ``model_check`` (``--part checks``) runs the gain-10 bandwidth, the rejections and the
noise record at each corner's own supply, and ``model_bw`` stays for the Miller fault. In
``signoff sim signoff/theda.toml model model_check model_bw --corner tt -j 5`` on a clone of
commit 6788f31 every figure matched the earlier runs to the printed digit, and the runs took 145
to 160 s for ``model``, 147 s for ``model_check`` and 81 s for ``model_bw``, with five side by
side.
