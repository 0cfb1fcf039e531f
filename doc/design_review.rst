Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, and who worked concrete cases by hand. A second
reading of the plan added the cases R9 to R12, and a review of the plan for
the drawn core, the low-rail lockout, the model and the clock gating added
R13 to R16. The review of the fourth-stage plan added R17 to R27, which the
sequencer's clock gate, its co-simulated view and the level-held reset
answer. R33 came from a bench run.
This table keeps each finding,
how serious it is, what was changed, and the bench that now covers it. Rows of
the project's own configuration are named as ``bench.figure``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bench's clock buffer on the rail charges its clock net in
       power-down, so the measured power-down current would read about
       1.2 uA whatever the macro does.
     - Serious
     - Every bench cell (clock and pd buffers, output loads) runs from a
       bench supply that copies the rail; I(vdd) and I(vccd) carry only the
       macro's pins.
     - ``power`` bench (rows wake, supply_current, pd_current,
       pd_sequencer); ``benches/fixtures.spice`` holds the bench cells.
   * - R2
     - The bod delay exceeded 1 us at ss_cold with 310 kOhm taps and a slow
       deglitch.
     - Serious
     - Ladder unit about 3.7 kOhm (600 kOhm rail ladder), deglitch 100 to
       150 ns at every corner.
     - ``step`` bench at every corner, ss_cold included (row bod_delay).
   * - R3
     - With footers only, the rail taps rested at vdd in power-down, so a
       wake at 1.635 V could report a good rail.
     - Serious
     - The rail ladder is cut at its top, so its taps rest at vss while
       vrefd rests at vref; hys = rail_ok and not mask holds the rising tap
       until RUN.
     - ``macro`` bench: wakes with the rail held at 1.615 V and at 1.635 V,
       where bod must stay asserted (rows function_tt, function).
   * - R4
     - A missing or late reference reads as a healthy rail.
     - Serious
     - ref_ok, an inverter pair on vref powered by vdd, gates rail_ok ahead
       of the deglitch and holds the sequencer in SETTLE. It catches an
       absent reference, not one a few percent low.
     - ``lateref`` bench, reference 20 us after the rail (row
       late_reference).
   * - R5
     - Headroom at a 1.55 V rail was overstated, and a macro-wide worst
       device says nothing about the pair.
     - Moderate
     - The pair's well is on its common source, W/L at least 15, and the op
       bench works on a named list of devices that must saturate.
     - ``op`` bench at every corner (row op_saturation) and ``make op``,
       which adds 1.55 V at ss_cold with both inputs at 0.600 V.
   * - R6
     - The settle count did not cover bias start-up on ramps or after a dip.
     - Moderate
     - bias_ok from the bias's zero-current sense; the sequencer counts from
       a synchronised bias_ok and falls back to SETTLE when it drops.
     - ``failsafe`` bench (row failsafe), ``startup`` bench (row
       bias_startup), sequencer testbench ``tests/seq/llano_seq_tb.sv``.
   * - R7
     - A short outage may not re-arm the POR, and the flops then wake in
       any state.
     - Moderate
     - Unused states and counts decode to OFF, mask stays raised in the
       unused code, and the comparator's default holds por_n until the
       rising trip.
     - ``outage`` bench, 1 us and 8 us outages (row outage); sequencer
       testbench forces every unused state and count.
   * - R8
     - The CPU budget left out the drawn core's configuration.
     - Moderate
     - Budget redone. The whole-macro benches turned out slower than
       planned (about 3.5 s of CPU per simulated us with the sequencer on
       transistors), so their scenarios were shortened, and the
       whole-macro decks solve with KLU. CI stays over its aim (pending).
     - CI's own run time, recorded at each landing.
   * - R9
     - A reference that arrives after the rail at 1.50 V or 1.635 V releases
       por_n below the trip, because vrefd settles through 255 ns after
       ref_ok rises.
     - Serious
     - The sequencer's ready signal is bias_ok and ref_ok, both
       synchronised, so the mask outlasts vrefd settling by 20 cycles.
     - ``lateref`` bench at vdd, 1.50 V and 1.635 V (row late_reference).
   * - R10
     - An RC POR whose Schmitt threshold is a fraction of the rail gives no
       reset on a 1 ms ramp or after a dip to 0.4 V.
     - Serious
     - The POR charges through a diode-connected pfet, so its release is set
       by a device threshold, and a dip detector empties the capacitor when
       the rail falls below its held level.
     - ``por`` bench: release rail on a 1 ms ramp and a dip to 0.4 V for
       8 us (row por_reset).
   * - R11
     - The por_ramp figure passes when por_n is already high at 0.8 V,
       because it only looks for a rising edge.
     - Moderate
     - The ramp bench also reads the level of por_n when the rail crosses
       0.8 V; above 0.3 of the rail it returns 0.8 V less the rising trip.
     - ``ramp`` bench (row por_ramp).
   * - R12
     - The start-up figure passes when the bias never starts, because it
       settles to whatever final current it finds.
     - Moderate
     - The bench takes the started loop's current from an operating point,
       checks it against the 8 uA design value, and fails the figure unless
       both final currents lie within 10% of it.
     - ``startup`` bench (row bias_startup).
   * - R13
     - With the clock of every flop but the pd synchroniser gated in OFF,
       the reset synchroniser and the state register never see the edges
       that release reset, so en and por_n stay low for good.
     - Serious
     - In the third stage only the counter and the ready synchronisers
       were gated in OFF. Every flop now runs from one clock gate at the
       clock pin, whose request is formed from rst_n, the raw inputs and the
       flops' own outputs, so leaving reset and leaving OFF need no clock
       edge to start the clock (see R24).
     - ``seq`` bench: the sequencer testbench, its reset test and its
       checks of the gated clock, and the macro testbench around the
       real-number model; the ``macro``, ``ramp`` and ``power`` benches on
       the routed cells.
   * - R14
     - The sequencer's power-down current on vccd is mostly the clock power
       of its free-running flops, so one figure called leakage would be
       wrong.
     - Moderate
     - The power bench prints the sequencer's power-down current with the
       clock running and, after the bench clock stops, its leakage.
     - ``power`` bench: ``power.iseq_pd_na`` (row pd_sequencer) and
       ``power.iseq_pd_stopped_na`` (row pd_sequencer_stopped).
   * - R15
     - Once the core is drawn, the offset bench loses llano_cmp, the op bench
       loses its schematic, and deleting the wire loads for LVS would strip
       them from the schematic simulations.
     - Moderate
     - The wire loads inside llano_bias and llano_cmp carry
       ``lvs_ignore=open``, and make writes a simulation and an LVS netlist
       of each. The offset bench holds llano_core, and the op bench builds
       its schematic deck from the simulation netlists and its extracted
       deck from the sign-off netlist.
     - ``signoff run`` on both configurations, and ``make op``, which prints
       both columns.
   * - R16
     - A programmable threshold for the 3.3 V I/O rail cannot use the core
       ladder's tap mux, because every tap is a fraction of vdd and a 1.8 V
       header cannot take the I/O rail.
     - Moderate
     - A later release adds a ladder of its own on the I/O rail with
       g5v0d10v5 switches and a level-shifted enable, selected at the
       comparator's input.
     - Nothing yet: it is later work.
   * - R17
     - A lockout armed by the sequencer's state deadlocks every wake: in
       SETTLE the bias needs about 0.5 us to leave zero current, a detector
       at its "rail low" default meanwhile empties the POR, and the
       sequencer falls back to OFF.
     - Serious
     - The lockout is armed by a latch in llano_lock that bias_ok sets and
       en low clears. bias_ok is llano_bias's own current sense and the
       headroom flag together, so the lockout arms only after the headroom
       has been met in the current SETTLE. rearm includes en, so en falling
       ends it before the bias and the taps fall to their default. The
       collapse detector has no arming at all.
     - ``macro`` and ``power`` benches (power-up and wakes) at every corner,
       ``held_rail``, and the ``por`` bench, whose front end arms as in RUN
       (row por_reset). The planted fault ``lock_sink_count`` puts the
       lockout at the headroom level and is caught there.
   * - R18
     - The co-simulated sequencer cannot fail the low-rail decks: a constant
       bridge threshold reads a por_ok released near 0.9 V as low, Verilog
       flops keep their state at 0 V, and an ideal digital clock skips the
       bench's source and cell.
     - Serious
     - Each bridged input is compared with half of v(vccd). A supply monitor
       drives VPWR of every kit cell model from vccd against the flops'
       retention level (0.55 V, the highest of the three corners' transistor
       runs), so the flops go unknown in an outage and stay unknown until a
       reset. The clock comes from the bench source, its 1 kOhm and
       clkbuf_2, through the clock pin's own cell on transistors, and every
       other pin passes its routed cell on transistors.
     - ``make views``: an outage and a rail held at 1.0 V at tt on both
       views, side by side (design notes); the ``retention`` and
       ``cosim_restart`` benches; the unknown flag that every co-simulated
       deck fails on.
   * - R19
     - With a leakage detector disarmed in RUN, a fast outage does not re-arm
       the POR: a detector on 0.5 uA cannot empty 2 pF while a 100 ns fall
       passes 1.05 to 0.6 V.
     - Serious
     - A bias-free collapse detector in llano_por, powered from hold, is
       armed in every state. It fires on a fall of about 1 V below hold, so
       a droop to 1.71 V from 1.98 V stays well short of it.
     - ``outage`` bench: falls from RUN to 0 V in 5 ns and in 100 ns at every
       corner on the co-simulated view, each followed by a wake from OFF
       (row outage); ``make por-rates`` (outages of 10, 50 and 200 ns).
   * - R20
     - A droop to 1.71 V in power-down that re-arms the POR makes the next
       wake wait for the POR, about 5.8 us at ff_hot.
     - Moderate
     - No droop within 1.71 to 1.98 V re-arms the POR in any state: the
       collapse detector needs about a 1 V fall, and the lockout sits at
       1.4 V or under.
     - ``range_droop`` (front end in RUN and in power-down, twelve droops),
       ``range_droop_run`` (whole macro in RUN) and ``range_droop_pd`` (a
       wake with pd falling at the end of a droop), at every corner.
   * - R21
     - One level cannot set both the lockout and the headroom condition: where
       the POR releases at 1.18 V the lockout must sit at or under 1.08 V,
       and a lockout armed on a slow ramp that releases the POR near 0.95 V
       would cycle it.
     - Moderate
     - Two taps of one replica of the comparator's half (tail unit and pair
       device at vrefd) against nfet sinks of nine and eight tenths of a
       unit: the headroom level (1.145 to 1.439 V over the corners) and the
       lockout below it (1.031 to 1.384 V), and the lockout armed only after
       the headroom has been met. The front end's rail_ok is gated by the
       same bias_ok.
     - ``held_rail`` at every corner, the ``failsafe`` bench with en rising
       at held rails, the ``por`` bench's lockout and headroom levels, and
       ``make por-rates`` (por_rearm_rate on the pending list at ff_hot).
   * - R22
     - The CPU table left out the assembled macro and put the macro and
       power runs too low.
     - Moderate
     - The design notes' CPU table gives each bench's CPU per simulated
       microsecond before and after the clock gate and the co-simulated
       view, measured on one machine, and the macro's runs start first.
     - The clean-clone CI run and the design notes' CPU table.
   * - R23
     - The kit's dlygate4sd3_1 hold buffer draws 158 nA at ss in ngspice
       against picowatts in its Liberty, so a clock-stopped target would
       measure a model effect.
     - Moderate
     - Hold is repaired with buf_2, and every cell with a pfet longer than
       0.15 um is kept out of the flow. The power bench prints the Liberty
       leakage sum of the routed cells at the nearest Liberty corner beside
       its own figures.
     - ``power`` bench (``power.iseq_pd_stopped_na`` and
       ``power.liberty_leak_na``), ``flow/hold_leakage.sh`` and ``make ipd``.
   * - R24
     - With the clock stopped in RUN, a low of bias_ok or ref_ok that spans
       exactly one edge leaves its sample in the first stage, and the
       sequencer stays in RUN with ready high and the mask low.
     - Serious
     - The clock request holds while any synchroniser's input differs from
       its first stage or its two stages differ, and in general while any
       flop's next value differs from its own, so a stopped clock never
       leaves work pending.
     - ``seq`` bench: 130 ns lows of bias_ok and ref_ok in RUN after which
       the mask rises, a monitor that both stages agree at every stopped
       edge, and an enumeration of every flop state and input (row
       seq_bench). The planted fault ``seq_request_second_stage`` drops the
       stage term and is caught.
   * - R25
     - A pd pulse that spans one edge leaves a stale first stage, so a
       second such pulse much later turns into a power-down and a full wake.
     - Moderate
     - The same request terms as R24.
     - ``seq`` bench: two one-edge pd pulses 20 us apart in RUN, each
       raising the mask once with en held (row seq_bench).
   * - R26
     - The CI budget did not close in core-seconds: the whole-macro runs
       alone came to 6,400 to 20,100 core-seconds against the 14,400 that
       8 cores give in 30 minutes.
     - Moderate
     - The sequencer's clock stops in RUN and OFF, and every whole-macro
       deck but the macro and power benches runs the co-simulated view. CI
       is budgeted at 12,000 core-seconds, the co-simulated decks at 100 s
       each on average.
     - The clean-clone CI run and the design notes' CPU table; ci_time on
       the pending list while it misses.
   * - R27
     - A held rail after a fast ramp does not release the POR, so a held-rail
       test as first planned could not fail.
     - Moderate
     - The held-rail deck starts the POR capacitor charged with an initial
       condition that it states. The discharge pfet pulls it to about
       0.65 V while the rail is still at 0 V, which still releases the POR
       during the ramp (at a 0.81 to 0.84 V rail at tt), so the deck checks
       that por_ok is released and stays released through the hold.
     - ``held_rail`` (por_ok's release time and rail at each level).
   * - R33
     - The headroom flag read a low rail at ss on 1.98 V, from 1.80 V at
       85 C, and in mismatch samples.
     - Serious
     - Full-swing comparisons of large matched units.
     - ``range_held.errors``, ``trip.held_errors``.
