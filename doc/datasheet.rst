THEDA datasheet
===============

Differential-difference instrumentation amplifier for ECG, IHP SG13G2, 3.0 to 3.6 V

The electrical characteristics, the mismatch table and the curves come from one sign-off run: the
CI run of commit ed12b61, 2026-12-25 (``.ci/run`` on a fresh clone with an empty HOME, all three
configurations), and other figures name their own runs. The characteristics and the mismatch
table are printed from that run's ``spec/values.csv`` and sample
logs by ``scripts/results_table.py`` and ``scripts/datasheet_plots.py``, and the curves are drawn
by the latter from the same run's folders. Each figure names its source: the transistors with the
Gm and output stages extracted from their layouts (``theda_gm, theda_out extracted, other cells
schematic``), the schematic alone, the real-number model, the controller RTL, the routed
controller or the drawn layout.

Description
-----------

THEDA amplifies the electrode difference of an ECG channel by 10 or 50, chosen by a pin, and
rejects the common mode in its input devices rather than in matched resistors. Two weak-inversion
PMOS pairs, one on the electrodes (port 1) and one on a tap of the feedback divider against REF
(port 2), sum their currents at one node; a class-AB output stage closes the loop. The loop holds
v(FB) - v(REF) at (gm1/gm2)(v(INP) - v(INN)), so the gain is the divider's ratio times the ratio of
the two ports' transconductances, and each pair sits in n-wells tied to its own tail so that ratio
does not move with the common mode. It draws about 12 uA (row ``supply_current`` under
"Electrical characteristics", CI run of commit ed12b61), and a power-down pin parks OUT at REF
and cuts the bias, including the SoC's reference current.

A controller, ``theda_ctrl`` (32.768 kHz), synchronises the SoC's enable and gain requests onto
EN and G50 and raises ``ready`` once the amplifier has settled.

Block diagram
-------------

::

                   VDDD (1.2 V)                    VDD (3.0 to 3.6 V), VSS
                        |
   en_req  --[theda_ctrl]-- EN  --[theda_ls]-- EN_H, EN_HB ----> bias, output stage
   g50_req --[  32 kHz  ]-- G50 --[theda_ls]-- G50_H, G50_HB --> feedback switches
                    \-- ready

   IBIAS (SoC sinks 0.5 uA) --[theda_bias]-- cascode gates --> Gm stage, output stage

   INP, INN (port 1) --+
                       +--[theda_gm]-- GP, GN --[theda_out]--+-- OUT
   FB,  REF (port 2) --+                                     |
     ^                                                       |
     +-- switch (G50_H) -- T10 / T50 --[theda_fb: OUT to REF, 50 rppd units]

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V analog supply
   * - VDDD
     - supply
     - 1.08 to 1.32 V core supply of the control pins
   * - IBIAS
     - analog input
     - reference current: the SoC sinks 0.5 uA; opened inside while EN is low
   * - INP, INN
     - analog input
     - AC-coupled electrode inputs, common mode 0.8 to 1.6 V
   * - REF
     - analog input
     - 1.5 V reference; the load and the divider return here
   * - OUT
     - analog output
     - OUT - REF = gain (INP - INN); 1.0 to 2.0 V into 10 pF parallel 50 kOhm to REF
   * - EN
     - digital input (VDDD)
     - high enables; low powers down, parks OUT at REF
   * - G50
     - digital input (VDDD)
     - high selects gain 50, low gain 10

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD - VSS
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - IBIAS, sunk by the SoC
     -
     - 0.5
     -
     - uA
   * - Input common mode
     - 0.8
     - 1.2
     - 1.6
     - V
   * - REF
     -
     - 1.5
     -
     - V
   * - Load to REF
     -
     - 10 pF parallel 50 kOhm
     -
     -
   * - Controller clock
     -
     - 32.768
     -
     - kHz

The sign-off corners are tt (3.3 V, 27 C, VDDD 1.2 V), ss_cold (ss, 3.0 V, 0 C, VDDD 1.08 V,
worst-case passives) and ff_hot (ff, 3.6 V, 70 C, VDDD 1.32 V, best-case passives); some rows
also run at 3.0 V at tt, at three common modes or under mismatch. Crossings of process,
temperature, supply and passives outside these three run by ``make crossings`` and are recorded
in ``crossings/results.md``.

Electrical characteristics
--------------------------

Min and max are the least and greatest value over every corner, common mode, setting and
mismatch sample that the row's bench runs; typ is the value or range at tt. The limit is the
specification's, or the project's own for rows that the specification does not set. Rows of the
Gm-stage and output-stage configurations (gm ratio, quiescent current, area, layout rules) follow
the main table.

.. include:: datasheet_characteristics.rst

Gm stage as drawn:

.. include:: datasheet_characteristics_gm.rst

Output stage as drawn:

.. include:: datasheet_characteristics_out.rst

The sign-off gives ``latch_up_ties`` and ``wide_metal_spacing`` no value: it refuses the figures of
a bench that does not read its netlist, and the rule script (``layout/own_rules.py``) measures the
drawn GDS. Both rows of the Gm stage stay open on ``signoff/pending`` for that reason, and the
output stage's configuration has no such rows. In the same CI run, ``tests/test_layout_rules.py``
drew both stages, ran that script on them and held all four counts at 0.

Mismatch
--------

Mean and sigma of the gain-10 closed-loop gain at 50 Hz and of the input offset (OUT - REF at
zero input, over 10) in the ``spread`` bench's 20 fixed-seed mismatch samples at each corner and
common mode, with the Gm and output stages extracted:

.. include:: datasheet_mismatch.rst

Wake-up, gain change and the controller
---------------------------------------

``theda_ctrl`` runs from the SoC's always-on 32.768 kHz clock. It synchronises the host's
requests onto EN and G50 and tells the host when OUT has settled.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - in
     - 32.768 kHz clock; reset asserted asynchronously and released through a synchroniser
   * - en_req, g50_req
     - in
     - enable and gain-50 requests, asynchronous to clk
   * - en, g50
     - out
     - registered, to EN and G50
   * - ready
     - out
     - registered, high when OUT has settled for the present en and g50

A request reaches its pin on the third rising clk edge after it is written (two synchroniser
flops and the pin register). ``ready`` falls on that edge and rises exactly SETTLE = 16 cycles
(488.3 us) later if EN is high, and it is low in reset and while EN is low. SETTLE is computed
from the clock and a settle time of 480 us, and the RTL does not elaborate for any clock other
than 32.768 kHz.

``ready`` is a plain register output, because the host samples it from another clock domain,
where a combinational term could glitch. Until the third rising clk edge after a write it can
still show the settled state of the previous setting. A write that lands on an edge may be missed
by that edge and then reaches its pin one edge later, so after writing ``en_req`` or ``g50_req``
the host waits for the fourth rising clk edge before it trusts ``ready``. The rule is counted in
clock edges and not in time. While clk is stopped no request reaches its pin and ``ready`` keeps
the last value it had, so it means nothing then.

In simulation, an unknown (x or z) on ``en_req`` or ``g50_req`` makes ``ready`` unknown from the
third edge, and an unknown on ``rst_n`` makes it unknown at once. It stays unknown until the next
known change of a request or the next reset, so it never reads 1 before a full settle count has
passed. The ``logic_unknown_inputs`` row holds this with x and z on each of the three inputs in
turn (``tests/logic/theda_ctrl_unknown_tb.sv``). The clock is left out of that check, because an
unknown clk is a clock that may or may not have ticked, which is the stopped-clock case above.

The wait is twice the worst settling. The ``settle`` bench feeds a known differential DC input
(5 mV at gain 10, 2 mV wherever gain 50 is involved) and takes the last time OUT - REF leaves 1%
of its step. Each of its rows allows half the wait, 244.1 us, at every corner and at CM 0.8 and
1.6 V. These figures are from the CI run of the tables above:

.. list-table::
   :header-rows: 1

   * - Row
     - Transition
     - Worst
     - Where
     - Limit
   * - ``wake_up``
     - EN rise at gain 10
     - 53.1 us
     - ss_cold, CM 1.6 V
     - 244.1 us
   * - ``wake_up_g50``
     - EN rise at gain 50
     - 170.0 us
     - ff_hot, CM 1.6 V
     - 244.1 us
   * - ``gain_settle``
     - gain 10 to 50
     - 84.2 us
     - ff_hot, CM 0.8 V
     - 244.1 us
   * - ``gain_settle_down``
     - gain 50 to 10
     - 12.6 us
     - ff_hot, CM 1.6 V
     - 244.1 us

Outside the sign-off corners, the wake-up at gain 50 takes 207.0 us at ss, 70 C and 3.0 V, CM
1.6 V (``signoff sim crossings/theda_crossings.toml settle --corner ss_hot_low`` on the tree of
commit 8256e73, whose circuits and benches that CI run shares).

The ``ready`` bench runs the controller by d_cosim on the transistors with READY brought out. It
enables the amplifier at gain 50 with 5 mV in, changes to gain 10 and back to gain 50, and takes
OUT - REF at each rise of READY. OUT - REF is then within 1% of its step from its settled value
(rows ``ready_wake``, ``ready_gain_down`` and ``ready_gain_up``). Because the settling is half the
wait, those rows would also pass a ready one clock early, so the time from each pin change to
READY is held on its own to the settle count, 488.28 us, within 3 us either way. The figures
below are from the CI run of the tables above, with the Gm and output stages extracted by Magic
as each run's ``cells.spice`` says:

.. list-table::
   :header-rows: 1

   * - Row
     - Transition
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - ``ready_wake_time``
     - EN rise to READY rise, gain 50
     - 488.281 us
     - 488.281 us
     - 488.281 us
     - 485.28 to 491.28 us
   * - ``ready_gain_down_time``
     - G50 fall to READY rise
     - 488.281 us
     - 488.281 us
     - 488.281 us
     - 485.28 to 491.28 us
   * - ``ready_gain_up_time``
     - G50 rise to READY rise
     - 488.282 us
     - 488.282 us
     - 488.282 us
     - 485.28 to 491.28 us

In the same run OUT - REF was at most 7.3e-7 % of its step away from its settled value at a rise
of READY (tt, change to gain 10). With the count loaded one short
(``tests/faults/ready_one_clock_early.patch`` on a copy of the tree of commit 86caa41), READY
rose after 457.764 us at tt, so the three time rows missed while the three settling rows still
passed.

Power sequencing
----------------

- At power-up, a VDD ramp with VDDD still at 0 V starts the level shifters' outputs low (rows
  ``level_shift_powerup_y`` and ``level_shift_powerup_yb``), so the amplifier stays powered down
  until EN is driven high.
- Drive EN low before VDDD is removed. The level shifters have no static current and hold their
  state without VDDD, so an amplifier left enabled stays enabled.
- While EN is low the bias is cut, the SoC's IBIAS sink is opened inside, and OUT is parked at
  REF (rows ``powerdown_current`` and ``powerdown_park``).

Application circuit
-------------------

::

   electrode + --||--+-- INP                 OUT --> ADC input
                     |                        |
                    bias to common mode      10 pF || 50 kOhm
                     |                        |
   electrode - --||--+-- INN                 REF <-- 1.5 V reference (low impedance)

- AC-couple each electrode and bias each input to the common mode (0.8 to 1.6 V) through a large
  resistor, so that electrode offsets of hundreds of millivolts do not reach the inputs. The
  benches drive each input through 10 kOhm.
- Drive REF from a low-impedance 1.5 V reference: the load and the feedback divider return there,
  and the benches take OUT - REF at the REF pin, behind a 100 Ohm source resistance.
- The SoC sinks 0.5 uA from IBIAS with an hv NMOS mirror.

Typical curves
--------------

All curves are from the same run, at the corners its benches ran.

.. figure:: datasheet_loop.png

   Loop gain and phase at gain 10, broken at the FB gate and taken from the port-2 difference
   (FB against REF on both sides of the injection): one dominant pole near 1 Hz, crossover near
   43 kHz.

.. figure:: datasheet_noise.png

   Input-referred noise density at gain 50.

.. figure:: datasheet_rejection.png

   CMRR (the 20 fixed-seed mismatch samples at each of tt, ss_cold and ff_hot) and PSRR from VDD and VSS, at gain 10 and common mode 1.2 V.

.. figure:: datasheet_gain_cm.png

   Gain error against input common mode at 50 Hz, gain 10 and 50.

.. figure:: datasheet_scenario.png

   ECG scenario at tt: EN and G50 from ``theda_ctrl`` run by d_cosim, gain 10 from enable, gain 50
   from 1.1 s, with 0.6 Vpp of 50 Hz common mode and 60 mVpp of ripple on each rail (217 Hz on
   VDD, 1 kHz on VSS).

.. figure:: theda_gm_layout.png

   Gm stage layout (``layout/theda_gm.tcl``, drawn by Magic; picture by ``scripts/layout_png.py``).

.. figure:: theda_out_layout.png

   Output stage layout (``layout/theda_out.tcl``, drawn by Magic; picture by
   ``scripts/layout_png.py``): GP and GN enter on the west edge, OUT leaves on the east edge
   beside the two Miller capacitors.

Real-number model
-----------------

``model/theda.sv`` models THEDA for the SoC's simulations. Each input port is its swept DC curve,
the two port currents drive the output gates as one node tied to OUT by the Miller capacitors,
and the output stage is its swept output current against the gates' mean voltage under the load,
so its distortion comes from the same mechanism as the transistors'. Each port's current lags by
one pole, read from the Gm stage's own AC response. The divider's ratio, CMRR and PSRR (each a
gain plus first and second derivative terms, referred to the input at gain 50), seeded white and
flicker input noise and the output swing complete it. The swing's high end follows VDD. The
model's CMRR is the nominal circuit's systematic part only, while mismatch sets the part's real
CMRR (row ``cmrr``). The curves are read from the file named by the parameter ``CURVES``
(default ``model/theda_curves_tt.txt``), and the scalar defaults are the ``model`` bench's fits
at tt (3.3 V, 27 C), rounded. The bench fits it again at each corner (``model/characterise.py``)
and compares it with the transistors: the closed-loop bandwidth at gain 50 and 10 (rows
``model_bandwidth`` and ``model_bandwidth_g10``), THD at 50 Hz and 10 Hz at 3.0 and 3.6 V (rows
``model_thd_50hz`` and ``model_thd_10hz``), PSRR and CMRR at 1 kHz, which no fit uses (rows
``model_psrr_1k`` and ``model_cmrr_1k``), and the in-band noise of a seeded record (row
``model_noise``). The model does not model the bias start-up after EN: its output follows EN at
once.
