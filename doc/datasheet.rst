llano-watch datasheet
=====================

llano-watch is a brown-out and power-on-reset hard macro for the 1.8 V core
rail of a SKY130 chip. It holds the CDR and the laser driver in reset
(por_n low) before a sagging rail can corrupt them, and it flags a brown-out
(bod high) whenever the rail is under its trip point, the reference is
missing, the macro is in power-down or it is still waking up. The falling
trip point is 1.620 V untrimmed, with about 30 mV of hysteresis on a 1 mV/us
sweep, so the macro never trips inside the 1.71 to 1.98 V operating range.

Design
------

::

               vref ──┬───────────────┐
                      │ ref ladder    │ ref_ok (inverter pair)
     vdd ──header──┐  │ 2 x 162 units ├──────────────────────┐
                   │  │ tap vrefd     │                      │
         rail ladder  └─────┬─────────┘                      │
         162 units          │ vrefd (inm)                     │
         taps 60 / 59 ─mux──┼── vdiv (inp)                    │
                   ▲        ▼                                 ▼
                   │   ┌──────────┐ rail_ok ┌──────────────────────┐  bod
               hys │   │ llano_cmp├────────►│ llano_dgl            ├──────►
                   │   └────▲─────┘         │ deglitch, hys gate,  │  por_n
                   │        │ pbias         │ output gating        ├──────►
                   │   ┌────┴─────┐         └──▲──────▲─────▲──────┘
                   │   │llano_bias│ bias_ok    │mask  │     │por_ok
                   │   └────▲─────┘            │      │  ┌──┴──────┐
                   │        │ en      ┌────────┴──┐   │  │llano_por│
                   └────────┴─────────┤ llano_seq ├◄──┘  └─────────┘
                            clk, pd ─►│ (vccd)    │ rst_n = por_ok
                                      └───────────┘

A res_high_po ladder divides the rail, and a second ladder of the same unit
resistor divides the 1.2 V reference to 0.6 V, so process and temperature
cancel in the ratio and the trip needs no trim. A two-stage comparator with a
common-centroid pfet_01v8_lvt input pair, biased by a beta multiplier,
compares the two taps. While the output reports a good rail and the mask is
low, the rail ladder uses its falling tap (60 of 162), and otherwise its
rising tap (59 of 162), which gives the hysteresis. The deglitch block
filters rail_ok and ref_ok for about 120 ns and forms the outputs. A
reference-free POR (an RC ramp into a Schmitt trigger) holds the sequencer in
reset until the rail can carry logic. The lock block (llano_lock) holds
replicas of one half of the comparator, each a tail of pfet units on pbias
and an lvt pair device at vrefd, whose current it compares with matched
reference units: its bias_ok, which the sequencer reads, needs both bias
current and a rail above the comparator's headroom level, the comparator's
output reaches the deglitch only while bias_ok is high, and its lockout
empties the POR capacitor when the rail falls under the lockout level in
RUN. The sequencer enables the bias, waits
for bias_ok and ref_ok, counts 20 cycles of the 10 MHz clock and then drops
the mask. A clock gate at its clock pin passes the clock only while one of
its flops would change, so the clock stands still in RUN and in power-down.

.. list-table::
   :header-rows: 1

   * - Output
     - Equation
   * - bod
     - mask or not (deglitched rail_ok and ref_ok)
   * - por_n
     - por_ok and not bod

The reset is held first by the POR, then by the sequencer's mask, then by
the comparator. The front end's rail_ok defaults to brown-out whenever the
bias or the headroom is missing, and in power-down the rail ladder is cut at its
top, so its taps rest at vss while the reference tap rests at vref.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - Core rail, monitored; supplies the analog blocks
   * - vccd
     - supply
     - Sequencer cells; the same rail on the chip, a separate pin so its
       current can be measured apart
   * - vss
     - ground
     -
   * - vref
     - input
     - 1.200 V reference; only gates, poly and nfet diffusion touch it. The
       reference ladder loads it with about 1.2 MOhm while the macro is
       enabled.
   * - clk
     - input
     - 10 MHz always-on clock
   * - pd
     - input
     - Power-down request, active high
   * - por_n
     - output
     - Reset of the CDR and laser driver, active low
   * - bod
     - output
     - Brown-out flag, active high; asserted in power-down and while masked

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Rail vdd and vccd
     - 1.71 to 1.98 V in operation; monitored from 0 V
   * - Temperature
     - 0 to 85 C
   * - Reference
     - 1.200 V, source impedance 1 kOhm in every bench
   * - Clock
     - 10 MHz, always on, 1 ns edges through 1 kOhm into a kit clkbuf_2 in
       every bench; pd arrives through 1 kOhm and a kit buf_2
   * - Rail ramp at power-up
     - 10 us to 2 ms were run (see Limits for slower ramps)
   * - Output load
     - A kit buffer (buf_4) input and 100 fF on each output

The corners are tt (1.80 V, 27 C), ss_cold (slow devices and high passives,
1.71 V, 0 C) and ff_hot (fast devices and low passives, 1.98 V, 85 C).

Characteristics
---------------

Every figure below comes from the clean-clone CI run of commit b39bcae of
2026-12-27 (``make test``, ``signoff run`` on both configurations, which
ended in SIGNOFF PASS). Benches that hold the core simulate the drawn bias and
comparator core from its extraction (capacitance only), with the ladder,
POR, lock block and deglitch from their schematics. The macro and power
benches add the sequencer's routed kit cells on transistors; the ramp,
late-reference, outage, sag, held-rail and range-droop benches add the
sequencer's routed gate-level netlist in Icarus, with the kit cell on each
of its pins on transistors; the model column is the real-number model
fitted at each corner. The row names are the sign-off rows; rows marked
"own" are the project's, and the other limits are the specification's.
Trip points and hysteresis come from the trip bench's 1 mV/us sweep. The
sequencer's currents come from the kit cells' netlists without layout
parasitics (see Sequencer power-down current).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Model, tt / ss_cold / ff_hot
   * - function_tt, function: failed checks of the whole-macro scenario
     - 0
     - 0
     - 0
     - 0
     -
   * - trip_fall: falling trip, nominal
     - 1.590 to 1.650 V
     - 1.6200 V
     - 1.6202 V
     - 1.6202 V
     - 1.6208 / 1.6211 / 1.6209 V
   * - trip_fall: mean - 3 sigma to mean + 3 sigma, 30 samples
     - within 1.590 to 1.650 V
     - 1.6096 to 1.6307 V
     - 1.6097 to 1.6309 V
     - 1.6100 to 1.6306 V
     -
   * - trip_fall: mean and sigma of the same samples
     -
     - 1.6202 V, 3.51 mV
     - 1.6203 V, 3.54 mV
     - 1.6203 V, 3.43 mV
     -
   * - trip_held (own): samples with bod high or por_n low on a 1.98 V and a 1.71 V rail before the sweep
     - 0
     - 0 of 30
     - 0 of 30
     - 0 of 30
     -
   * - hysteresis, nominal, on a 1 mV/us sweep
     - 20 to 40 mV
     - 29.4 mV
     - 29.6 mV
     - 29.0 mV
     - 27.5 / 27.5 / 27.4 mV
   * - bod_delay: 1.70 to 1.55 V step
     - at most 1 us
     - 0.60 us
     - 0.69 us
     - 0.54 us
     -
   * - por_ramp: first por_n rise less rising trip, 10 us ramp
     - at least 0 mV
     - 149 mV
     - 58 mV
     - 329 mV
     -
   * - por_ramp_model: the same on a 1 ms ramp
     - at least 0 mV
     -
     -
     -
     - 0.28 / 0.31 / 0.26 mV
   * - model_trip: model's falling trip against the transistors'
     - at most 5 mV
     -
     -
     -
     - 0.76 / 0.87 / 0.69 mV
   * - wake: pd falling to a valid bod
     - at most 5 us
     - 3.35 us
     - 3.74 us
     - 3.05 us
     -
   * - supply_current: analog, enabled
     - at most 20 uA (tt)
     - 8.17 uA
     - 6.77 uA
     - 10.69 uA
     -
   * - reference current, enabled
     - reported
     - 0.99 uA
     - 0.90 uA
     - 1.11 uA
     -
   * - pd_current: analog, power-down, 16 to 24 us after the ramp
     - at most 200 nA (ff_hot)
     - 16.9 nA
     - 18.8 nA
     - 15.9 nA
     -
   * - pd_sequencer: sequencer in power-down, clock running
     - reported
     - 68.5 nA
     - 59.9 nA
     - 100.7 nA
     -
   * - pd_sequencer_stopped (own): the same, clock stopped
     - reported
     - 0.92 nA
     - 0.75 nA
     - 8.92 nA
     -
   * - offset: comparator, referred to the rail, sigma of 30 samples (stretch)
     - at most 3 mV
     - 2.46 mV
     -
     -
     -
   * - bias_startup: settling after a ramp and after enable
     - at most 2 us
     - 0.235 us
     - 0.260 us
     - 0.217 us
     -
   * - seq_bench: failed checks of the sequencer testbench and the macro testbench around the model
     - 0
     - 0 of 351
     -
     -
     -
   * - flow: violations; worst slack, slow and fast corners, 5% derate
     - 0; at least 0 ns
     - 0; 0.426 ns, 0.176 ns
     -
     -
     -
   * - pd_settled (own): analog power-down current 140 to 190 us after the ramp
     - at most 200 nA
     - 1.41 nA
     - 1.44 nA
     - 2.46 nA
     -
   * - failsafe (own): rail_ok with the bias forced off, on a slow ramp from 0.8 V, and with en rising on held rails
     - 0
     - 0
     - 0
     - 0
     -
   * - por_reset (own): release, lockout and dips of the armed front end
     - 0
     - 0
     - 0
     - 0
     -
   * - sag_deep, sag_shallow (own): sags to 0.8 V and 1.2 V and a slow return
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     -
   * - outage (own): outages from RUN, 100 ns and 5 ns falls, wake from OFF
     - 0
     - 0
     - 0
     - 0
     -
   * - late_reference (own): at vdd, 1.50 V and 1.635 V
     - 0
     - 0 at each
     - 0 at each
     - 0 at each
     -
   * - held_rail (own): rails held at 0.9, 1.0, 1.1, 1.2, 1.35 and 1.5 V
     - 0
     - 0 at each
     - 0 at each
     - 0 at each
     -
   * - range_held (own): front end in RUN on 1.71 to 1.98 V at 0, 27 and 85 C
     - 0
     - 0 at each
     - 0 at each
     - 0 at each
     -
   * - range_droop (own): front end in RUN and power-down, twelve droops from 1.98 V to 1.71 V
     - 0
     - 0
     - 0
     - 0
     -
   * - range_droop_run (own): whole macro in RUN, droops with 2, 5 and 20 ns edges
     - 0
     - 0 at each
     - 0 at each
     - 0 at each
     -
   * - range_droop_pd (own): worst wake after a droop in power-down
     - at most 5 us
     - 3.31 us
     - 3.51 us
     - 3.11 us
     -
   * - op_saturation (own): worst vds - vdsat of the devices that must saturate
     - at least 0 mV
     - 344.7 mV
     - 454.6 mV
     - 180.5 mV
     -

The rising trip, nominal, is 1.6494, 1.6497 and 1.6492 V at tt, ss_cold and
ff_hot in the same run.

Curves
------

The plots are made by ``make plots`` (``tools/datasheet_plots.py``) from
one run of that target on commit 461f54a (2026-12-26; trip bench with 30
samples at each corner, whole macro at tt, front end at each corner). They
predate the lock block, the split re-arm and the sequencer's clock gate at
its clock pin, and were not made again since; the table above gives the
present figures.

.. image:: plot_trip.png

The falling and rising trip of the front end at each corner: the 30
fixed-seed mismatch samples of the trip bench and the nominal run, with the
specification's window of the falling trip.

.. image:: plot_sag.png

The whole macro at tt through a sag of the rail to 1.2 V and a slow return.
bod asserts within 0.5 us of the rail falling through the trip, and por_n
returns only after the rail is back above the rising trip.

.. image:: plot_wake.png

The whole macro at tt leaving power-down, before the lock block: bod fell
2.45 us after pd in that run, and por_n rose with it. The present macro
wakes later (wake row above).

.. image:: plot_current.png

The front end's analog supply current against the rail on a 1 mV/ms ramp,
enabled and in power-down, at the three corners. Enabled, the current drops
by 3 to 5 uA where the rail passes the rising trip and the comparator's
output goes high. In power-down the spikes under 1.1 V are the POR's
release.

Layout
------

The bias and comparator core (llano_core, 113 by 141 um) is drawn by a
Magic script. The input pair is eight units in two rows, A B B A over
B A A B, with a dummy at each row end. The ladder, the POR and the deglitch
are not drawn yet, and are simulated from their schematics with estimated
wire loads.

.. image:: llano_core_layout.png

Reference
---------

The reference ladder loads vref with 1.21 MOhm at tt (1.34 MOhm at ss_cold,
1.08 MOhm at ff_hot) while the macro is enabled, so
a source impedance lowers the reference at the pin and the trip with it. The
falling trip moves by -1.34 mV for each kOhm of source impedance at tt
(-1.21 mV at ss_cold, -1.50 mV at ff_hot). These are the model's trip over
the ladder's load, both from the model bench of the run of the results, and
the bench prints them as model.ref_mv_per_kohm. Keep the reference's source impedance low,
or allow for it in the trip budget. In power-down the ladder draws no
current from vref.

ref_ok goes high once vref exceeds 0.605 V at tt (0.602 V at ss_cold,
0.608 V at ff_hot; ladder run of the model bench).
It catches a missing or collapsed reference, and bod stays high while
ref_ok is low. It does not catch a reference a few percent low: the trip
then moves by the same percentage (a reference of 1.14 V, 5% low, gives a
falling trip of 1.540 V in the macro testbench around the model).

Power-on reset
--------------

The POR releases por_ok when its RC ramp reaches the Schmitt trigger's
threshold. Two circuits re-arm it (empty the ramp and reset the sequencer):

* a collapse detector in the POR, with no bias, armed in every state, which
  fires when the rail falls about 1 V below the peak held on a small
  capacitor faster than that capacitor can follow;
* the lockout in the lock block, armed once bias_ok has risen and the
  lockout tap reads a good rail in the current wake, and disarmed as en
  falls, which fires when the rail falls under the lockout level.

The headroom level sits above the lockout, so the sequencer holds SETTLE,
with the mask raised, on any rail between the POR's release and the headroom
level, and a rail that lingers there never releases por_n. The figures below
come from the por bench (front end armed as in RUN, 1 ms ramp, then a
10 mV/us fall) and from ``make por-rates`` (front end armed, and the POR
alone), one run at each corner on commit b56f3c3, schematic.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - Release, 1 ms ramp
     - 1.401 V
     - 1.514 V
     - 1.172 V
   * - Headroom level, 10 mV/us fall
     - 1.357 V
     - 1.448 V
     - 1.248 V
   * - Lockout, 10 mV/us fall
     - 1.251 V
     - 1.369 V
     - 1.048 V
   * - Lockout, 1 mV/us fall
     - 1.271 V
     - 1.392 V
     - 1.050 V
   * - Lockout, 100 mV/us fall
     - 1.159 V
     - 1.270 V
     - 0.993 V
   * - Re-arm, 1000 mV/us fall
     - 0.678 V (collapse detector)
     - 0.688 V (collapse detector)
     - 0.599 V (collapse detector)
   * - Outage to 0 V, 10 ns edges, 10 ns at 0 V
     - re-armed
     - re-armed
     - re-armed

The lockout misses its 1.0 V floor at 100 mV/us at ff_hot, and on a
1000 mV/us fall the collapse detector re-arms the POR before the lockout
fires at every corner; both stay on the pending list. A droop from 1.98 V
to 1.71 V with
edges of 2, 5 or 20 ns, held for 20 ns, 100 ns, 500 ns or 5 us, re-arms
neither circuit at any corner, in RUN or in power-down (range_droop rows).
An outage to 0 V from RUN, falling in 5 ns or 100 ns, re-arms the POR at
every corner, and the macro then runs its whole wake from OFF (outage row).
Once re-armed, por_n stays low for the POR's delay plus the wake.

Sequencer power-down current
----------------------------

The sequencer runs from vccd. Its clock gate at the clock pin stops every flop
in power-down and in RUN, so with the bench clock running only the gate's own
clock input toggles. The power bench gives the current both ways, beside the
Liberty leakage sum of the routed cells at the nearest Liberty corner
(clean-clone CI run of commit b39bcae, routed cells on transistors):

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - Power-down, clock running (power.iseq_pd_na)
     - 68.5 nA
     - 59.9 nA
     - 100.7 nA
   * - Power-down, clock stopped (power.iseq_pd_stopped_na)
     - 0.92 nA
     - 0.75 nA
     - 8.92 nA
   * - Liberty leakage sum of the 68 cells (power.liberty_leak_na)
     - 0.20 nA
     - 0.093 nA
     - 512 nA
   * - Liberty file
     - tt_025C_1v80
     - ss_n40C_1v76
     - ff_100C_1v95

The Liberty sum is a cross-check, not a target: its files lie at -40 C for
ss_cold and at 100 C for ff_hot, and the kit's Liberty and ngspice models
agree only roughly on leakage (design notes, "Hold buffers that leak in the
kit's model"). Hold is repaired with buf_2, because the kit's ss model of
dlygate4sd3_1 drew 158 nA at ss_cold in ngspice against picowatts in its
Liberty. You can also stop the clock in power-down; the macro's analog
power-down current does not depend on it.

These currents come from the kit cells' netlists, which carry no layout
parasitics. The clock-running figure is the clock gate's own switching on
the edge that the bench's clkbuf_2 gives the clock pin, so the routed
wiring and the cells' own layout parasitics, which these netlists leave
out, would add to it.

Crossings
---------

Each block's shortest bench also ran once at the crossings of the corner
ranges (``make crossings``, extracted core, the sequencer's routed cells on
transistors, nominal sample, outside CI), in one run with the clock-gated
sequencer. Every row that those benches hold was met. That run predates
the split re-arm and the lock block: its re-arm column is the old POR alone,
and it has not been run again.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Falling trip
     - Hysteresis
     - bod delay
     - POR release, re-arm
     - Wake
     - Current, enabled and power-down
   * - ss, 85 C, 1.71 V, passives high
     - 1.6195 V
     - 29.9 mV
     - 0.68 us
     - 1.249 V, 1.087 V
     - 2.44 us
     - 6.65 uA, 23.6 nA
   * - ff, 0 C, 1.98 V, passives low
     - 1.6198 V
     - 29.5 mV
     - 0.49 us
     - 1.465 V, 1.229 V
     - 2.45 us
     - 9.08 uA, 13.6 nA
   * - ff, 85 C, 1.71 V, passives low
     - 1.6200 V
     - 29.2 mV
     - 0.52 us
     - 1.170 V, 1.048 V
     - 2.44 us
     - 8.80 uA, 21.2 nA
   * - ss, 0 C, 1.71 V, passives low
     - 1.6199 V
     - 29.0 mV
     - 0.49 us
     - 1.496 V, 1.071 V
     - 2.44 us
     - 8.27 uA, 11.4 nA
   * - ff, 85 C, 1.98 V, passives high
     - 1.6199 V
     - 30.0 mV
     - 0.70 us
     - 1.204 V, 1.073 V
     - 2.45 us
     - 7.25 uA, 33.3 nA

Real-number model
-----------------

``model/llano_watch_model.sv`` models the macro from the rail to por_n and
bod and instantiates the sequencer itself. It runs in Icarus with the kit's
Verilog model of the clock-gate cell (``-DFUNCTIONAL -DUNIT_DELAY=`` and the
kit's ``primitives.v`` and ``sky130_fd_sc_hd.v`` as libraries). vdd and vref
are real inputs. Its parameters default to the tt fit; the model bench
(``make model``) prints the fit at each corner.

The model bench simulates the ladder, the comparator core (extracted),
the deglitch block, the POR and the armed front end at the corner, fits the
parameters below,
runs the model on a 1 ms ramp and on the trip bench's 1 mV/us sweep, and
compares its falling trip with a transistor run of the front end on the
same sweep (sign-off run of the results):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - tt
     - ss_cold
     - ff_hot
   * - RATIO_FALL
     - Rail ladder, falling tap
     - 0.370133
     - 0.370093
     - 0.370143
   * - RATIO_RISE
     - Rail ladder, rising tap
     - 0.364120
     - 0.364122
     - 0.364116
   * - RATIO_REF
     - Reference ladder tap
     - 0.500051
     - 0.500047
     - 0.500060
   * - OFFSET_V
     - Comparator offset at the inputs
     - 0.47 mV
     - 0.49 mV
     - 0.57 mV
   * - CMP_FALL_NS, CMP_RISE_NS
     - Comparator delay, 20 mV steps
     - 230, 210 ns
     - 270, 289 ns
     - 190, 130 ns
   * - BIAS_START_NS
     - enable to bias_ok
     - 42 ns
     - 51 ns
     - 36 ns
   * - DGL_ASSERT_NS, DGL_RELEASE_NS
     - Deglitch, rail_ok to bod
     - 122, 120 ns
     - 138, 136 ns
     - 121, 120 ns
   * - POR_RELEASE_V
     - POR release level of the ramp node
     - 1.395 V
     - 1.506 V
     - 1.167 V
   * - POR_COLLAPSE_V
     - Rail under which the POR empties in any state, 10 mV/us fall
     - 0.404 V
     - 0.476 V
     - 0 V (follows the rail)
   * - POR_LOCKOUT_V
     - Rail under which the POR empties while the lockout is armed
     - 1.251 V
     - 1.369 V
     - 1.048 V
   * - HEADROOM_V
     - Rail over which bias_ok reports headroom
     - 1.356 V
     - 1.448 V
     - 1.248 V
   * - POR_TAU_NS
     - POR ramp time constant
     - 3.27 us
     - 4.99 us
     - 2.38 us
   * - REF_OK_V
     - ref_ok threshold on vref
     - 0.605 V
     - 0.602 V
     - 0.608 V

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Falling trip, model / transistors
     - 1.6208 / 1.6200 V
     - 1.6211 / 1.6202 V
     - 1.6209 / 1.6202 V
   * - Rising trip, model / transistors
     - 1.6483 / 1.6494 V
     - 1.6485 / 1.6497 V
     - 1.6483 / 1.6492 V
   * - Hysteresis, model / transistors, 1 mV/us sweep
     - 27.5 / 29.4 mV
     - 27.5 / 29.6 mV
     - 27.4 / 29.0 mV
   * - model_trip: trip error (limit 5 mV)
     - 0.76 mV
     - 0.87 mV
     - 0.69 mV
   * - por_ramp_model: por_n first high on the 1 ms ramp less the rising trip
     - 0.28 mV
     - 0.31 mV
     - 0.26 mV

The model gives the hysteresis of a static rail. The ladder's tap ratios
alone give 26.8 mV, and the model's comparator delays, taken from 20 mV
steps, add little on the 1 mV/us sweep. The transistors' figures come from
that sweep, which crosses the comparator with almost no overdrive, where it
is slower, so they lie about 2 mV higher. Its POR is one time
constant fitted to the release on a 1 ms ramp and the delay after a step,
so it does not show the POR's dependence on the ramp and fall rates.


Limits
------

These cases are known and on the pending list (``signoff/pending``), with
their figures:

- The lockout level falls with the fall rate (``make por-rates``, commit
  b56f3c3). At ff_hot it misses its 1.0 V floor on a 100 mV/us fall
  (0.993 V), and on a 1000 mV/us fall the lockout does not fire at any
  corner before the collapse detector re-arms the POR (0.678, 0.688 and
  0.599 V at tt, ss_cold and ff_hot). A late re-arm is safe, because the
  sequencer already holds SETTLE with the mask raised under the headroom
  level.
- In power-down the lockout is disarmed, and on a slow fall the collapse
  detector fires only near the bottom (0.40 V at tt, 0.48 V at ss_cold on a
  10 mV/us fall); at ff_hot por_ok follows the rail to 0 V (model bench,
  POR alone). In a probe of the POR alone, the capacitor kept 0.36 V at
  the bottom of such a fall at ff_hot, and por_ok released again at a
  0.68 V rail on the return, 0.13 V over the flops' retention level. The
  whole macro has not been run on that case.
- ref_ok does not catch a reference a few percent low (see Reference).
- The ladder, the POR, the lock block and the deglitch block are not drawn
  yet; their
  figures come from schematics with estimated wire loads.

