# llano-watch

llano-watch is a brown-out and power-on-reset hard macro for the 1.8 V core
rail of a SKY130 optical-transceiver chip. It holds the CDR and the laser
driver in reset before a sagging rail corrupts them. Its falling trip point is
1.620 V untrimmed, with about 29 mV of hysteresis on a 1 mV/us sweep, and
it never trips inside the 1.71 to 1.98 V operating range. A power-down
input stops every analog path, and a wake-up sequencer brings the macro
back to a valid output.

## Design

```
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
```

A res_high_po ladder divides the rail to about 0.6 V, and a second ladder of
the same unit resistor divides the 1.2 V reference to the same level. A
two-stage comparator with a common-centroid pfet_01v8_lvt input pair compares
the two. Its own output, gated by the sequencer's mask, selects the falling or
the rising tap of the rail ladder, which gives the hysteresis. A beta-multiplier
bias feeds the comparator. A reference-free POR holds the sequencer in reset
until the rail can carry logic, and the deglitch block forms the outputs:

| Output | Equation |
|---|---|
| bod | mask or not (deglitched rail_ok and ref_ok) |
| por_n | por_ok and not bod |

The design is fail-safe. The comparator reports a good rail only after a true
crossing: in power-down the rail ladder is cut at its top, so its taps rest at
vss while the reference tap rests at vref; a small always-on leaker pulls the
comparator's output to brown-out whenever its bias is missing, the lock
block holds rail_ok low until the rail has headroom; and a missing reference
clears ref_ok. Because the rail and the reference are
divided by one unit resistor, process and temperature cancel in the ratio and
the trip point needs no trim.

The comparator needs its tail saturated, which takes a rail of about 1.0 to
1.25 V over the corners, so the lock block, llano_lock, holds replicas of
one half of the comparator on the same bias, each a tail of pfet units on
pbias and an lvt pair device at vrefd. Each tap compares its replica's
current with matched reference units and reads a low rail once the replica
has lost a fifth of it, and each tap node swings from rail to rail. The
headroom tap joins bias_ok: the sequencer sees bias_ok only on a rail above
the headroom level (1.25 to 1.45 V over the corners, at least 200 mV above
the comparator's need), and the comparator's output reaches the deglitch
only while bias_ok is high. So a rail that lingers between the POR's
release and that level keeps the sequencer in SETTLE with the mask raised,
and por_n low. Its lockout tap, armed once bias_ok has risen and the tap
reads a good rail in the current wake, empties the POR capacitor when the
rail falls under the lockout level (1.05 to 1.37 V on a 10 mV/us fall),
which resets the sequencer to OFF. The wake then runs again only after the
rail is back above the POR's release level (1.17 to 1.51 V on a 1 ms
ramp). A bias-free collapse detector in the POR, armed in every state,
empties the capacitor when the rail falls about 1 V below its held peak
faster than the held node can follow, so an outage to 0 V re-arms the POR
at once, while a droop from 1.98 V to 1.71 V re-arms neither circuit. The
lockout level falls with the fall rate; `make por-rates` prints it, and its
miss at fast falls is on the pending list.

The sequencer runs every flop from one kit clock-gate cell at its clock pin.
The gate passes the clock only while some flop would change on the next
edge: while reset is released, in SETTLE, on a state change, and while a raw
input differs from its synchroniser's first stage or a synchroniser's two
stages differ. The request is formed from the inputs and the flops' own
outputs, so it rises without a clock edge, and the clock stands still in RUN
and in OFF.

A real-number SystemVerilog model of the whole macro,
`model/llano_watch_model.sv`, runs from the rail to por_n and bod and holds
the sequencer's RTL. Its parameters (ladder ratios, comparator offset and
delays, deglitch time, POR levels and time constant, ref_ok threshold) are
fitted at each corner by the model bench from block simulations, and the
datasheet, `doc/datasheet.rst`, lists them.

## Layout

The bias and comparator core, llano_core, is drawn by the Magic script
`layout/llano_core.tcl` with the kit's device generators (`make layout`). The
input pair is eight units in two rows, A B B A over B A A B, with a dummy at
each row end and one n-well on the common source; the mirror is
interdigitated with dummies; the bias's four K units sit around its unit
device; the bias resistors have dummies at both ends; the pair and the
mirror have guard rings. The core measures 113 by 141 um. Every bench that holds
the core simulates its extracted netlist (capacitance only); the ladder, the
POR, the lock block and the deglitch are simulated from their schematics. The macro and
power benches simulate the sequencer as its routed kit cells on transistors.
The other whole-macro decks (ramp, late reference, outage, the sags, the
held rails and the range droops)
simulate its routed gate-level netlist in Icarus inside an XSPICE d_cosim
instance, with the kit cell on each of its pins on transistors; the design
notes compare the two views.

![llano_core layout](doc/llano_core_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | Core rail, monitored; supplies the analog blocks |
| vccd | supply | Sequencer cells; the same rail on the chip, a separate pin so its current is measured apart |
| vss | ground | |
| vref | input | 1.200 V reference; only gates, poly and nfet diffusion touch it |
| clk | input | 10 MHz always-on clock |
| pd | input | Power-down request, active high |
| por_n | output | Reset of the CDR and laser driver, active low |
| bod | output | Brown-out flag, active high; asserted in power-down and while masked |

## Results

The sign-off figures below come from one clean-clone run of `.ci/run` on
commit b39bcae, with an empty HOME on 8 cores (2026-12-27), which ran
`make test` and ended in SIGNOFF PASS for both configurations. Every bench that holds the core
simulates its extracted netlist; the ladder, POR, lock block and deglitch
come from their schematics. The macro and power benches simulate the
sequencer's routed kit cells on transistors, and the ramp, late-reference,
outage, sag, held-rail and range-droop benches its co-simulated gate-level
netlist. The mismatch figures come from 30 fixed-seed samples at each
corner. The model column comes from the model bench of the same run, which
fits the real-number model to block runs at each corner. The limits are the
specification's, and rows marked "own" are the project's.

| Row | Limit | tt | ss_cold | ff_hot | Model, tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| function_tt, function: failed checks of the whole-macro scenario | 0 | 0 | 0 | 0 |  |
| trip_fall: falling trip, nominal | 1.590 to 1.650 V | 1.6200 V | 1.6202 V | 1.6202 V | 1.6208 / 1.6211 / 1.6209 V |
| trip_fall: mean - 3 sigma to mean + 3 sigma, 30 samples | within 1.590 to 1.650 V | 1.6096 to 1.6307 V | 1.6097 to 1.6309 V | 1.6100 to 1.6306 V |  |
| trip_fall: mean and sigma of the same samples |  | 1.6202 V, 3.51 mV | 1.6203 V, 3.54 mV | 1.6203 V, 3.43 mV |  |
| trip_held (own): samples with bod high or por_n low on a 1.98 V and a 1.71 V rail before the sweep | 0 | 0 of 30 | 0 of 30 | 0 of 30 |  |
| hysteresis, nominal, on a 1 mV/us sweep | 20 to 40 mV | 29.4 mV | 29.6 mV | 29.0 mV | 27.5 / 27.5 / 27.4 mV |
| bod_delay: 1.70 to 1.55 V step | at most 1 us | 0.60 us | 0.69 us | 0.54 us |  |
| por_ramp: first por_n rise less rising trip, 10 us ramp | at least 0 mV | 149 mV | 58 mV | 329 mV |  |
| por_ramp_model: the same on a 1 ms ramp | at least 0 mV |  |  |  | 0.28 / 0.31 / 0.26 mV |
| model_trip: model's falling trip against the transistors' | at most 5 mV |  |  |  | 0.76 / 0.87 / 0.69 mV |
| wake: pd falling to a valid bod | at most 5 us | 3.35 us | 3.74 us | 3.05 us |  |
| supply_current: analog, enabled | at most 20 uA (tt) | 8.17 uA | 6.77 uA | 10.69 uA |  |
| reference current, enabled | reported | 0.99 uA | 0.90 uA | 1.11 uA |  |
| pd_current: analog, power-down, 16 to 24 us after the ramp | at most 200 nA (ff_hot) | 16.9 nA | 18.8 nA | 15.9 nA |  |
| pd_sequencer: sequencer in power-down, clock running | reported | 68.5 nA | 59.9 nA | 100.7 nA |  |
| pd_sequencer_stopped (own): the same, clock stopped | reported | 0.92 nA | 0.75 nA | 8.92 nA |  |
| offset: comparator, referred to the rail, sigma of 30 samples (stretch) | at most 3 mV | 2.46 mV |  |  |  |
| bias_startup: settling after a ramp and after enable | at most 2 us | 0.235 us | 0.260 us | 0.217 us |  |
| seq_bench: failed checks of the sequencer testbench and the macro testbench around the model | 0 | 0 of 351 |  |  |  |
| flow: violations; worst slack, slow and fast corners, 5% derate | 0; at least 0 ns | 0; 0.426 ns, 0.176 ns |  |  |  |
| pd_settled (own): analog power-down current 140 to 190 us after the ramp | at most 200 nA | 1.41 nA | 1.44 nA | 2.46 nA |  |
| failsafe (own): rail_ok with the bias forced off, on a slow ramp from 0.8 V, and with en rising on held rails | 0 | 0 | 0 | 0 |  |
| por_reset (own): release, lockout and dips of the armed front end | 0 | 0 | 0 | 0 |  |
| sag_deep, sag_shallow (own): sags to 0.8 V and 1.2 V and a slow return | 0 | 0, 0 | 0, 0 | 0, 0 |  |
| outage (own): outages from RUN, 100 ns and 5 ns falls, wake from OFF | 0 | 0 | 0 | 0 |  |
| late_reference (own): at vdd, 1.50 V and 1.635 V | 0 | 0 at each | 0 at each | 0 at each |  |
| held_rail (own): rails held at 0.9, 1.0, 1.1, 1.2, 1.35 and 1.5 V | 0 | 0 at each | 0 at each | 0 at each |  |
| range_held (own): front end in RUN on 1.71 to 1.98 V at 0, 27 and 85 C | 0 | 0 at each | 0 at each | 0 at each |  |
| range_droop (own): front end in RUN and power-down, twelve droops from 1.98 V to 1.71 V | 0 | 0 | 0 | 0 |  |
| range_droop_run (own): whole macro in RUN, droops with 2, 5 and 20 ns edges | 0 | 0 at each | 0 at each | 0 at each |  |
| range_droop_pd (own): worst wake after a droop in power-down | at most 5 us | 3.31 us | 3.51 us | 3.11 us |  |
| op_saturation (own): worst vds - vdsat of the devices that must saturate | at least 0 mV | 344.7 mV | 454.6 mV | 180.5 mV |  |

The trip points and the hysteresis come from the trip bench's 1 mV/us
sweep; the model gives the hysteresis of a static rail.

The same run signed off the drawn core alone (`signoff/llano_core.toml`):
zero DRC errors in Magic's and the kit's KLayout rules, an LVS match of 70
devices, and bias_startup on the extracted core as in the table. It caught
all five planted faults of the macro (two in the sequencer, three in
circuits, one of which moves the model bench's trip error) and the layout
fault of the core.

The sequencer's hold buffers are buf_2, whose simulated leakage agrees with
its Liberty figure as closely as any cell's; the dlygate4sd3_1 of the third
stage drew 158 nA each at ss_cold in the kit's model (design notes, "Hold
buffers that leak in the kit's model"). The power bench also prints the
Liberty leakage sum of the routed cells (0.20, 0.093 and 512 nA at the nearest Liberty
corners), which the datasheet sets beside these figures.

Rows that hold the core, schematic against extracted. The extracted column
is the run above. The schematic column comes from `signoff sim` runs on the
schematic core: the trip and hysteresis from the trip bench's nominal
sample before the layout and before the lock block (commit 24d4c3d, the
earlier 330 us sweep, which gave the same trips within 0.06 mV), the bod
delay from the step bench with the schematic core in place of the
extraction, also before the lock block, the offset from the offset bench's
30 samples on commit b56f3c3, and the margins from the op bench of the run
above, which simulates both.

| Row | Limit | tt, schematic / extracted | ss_cold, schematic / extracted | ff_hot, schematic / extracted |
|---|---|---|---|---|
| trip_fall, nominal | 1.590 to 1.650 V | 1.6205 / 1.6200 V | 1.6207 / 1.6202 V | 1.6202 / 1.6202 V |
| hysteresis, nominal | 20 to 40 mV | 28.4 / 29.4 mV | 28.4 / 29.6 mV | 28.5 / 29.0 mV |
| bod_delay | at most 1 us | 0.50 / 0.60 us | 0.57 / 0.69 us | 0.47 / 0.54 us |
| offset, sigma (stretch) | at most 3 mV | 2.74 / 2.46 mV | | |
| op_saturation, worst margin | at least 0 mV | 344.6 / 344.7 mV | 454.4 / 454.6 mV | 181.3 / 180.5 mV |

The trip's mismatch spread was not run on the schematic core since its
mirror changed. The whole list of what is not met or not built yet is
`signoff/pending`, which CI prints. The datasheet, `doc/datasheet.rst`,
gives every row with its run, the main curves and the known limits.

That run took 7,484 s (2 h 5 min) of wall time on this machine, more than
CI's limit of 7,200 s, and the machine also carried short probes of about
1,500 core-seconds beside it. This machine runs the benches 2.5 to 3 times
slower than the one of the earlier CI figures (the ramp deck of commit
9d02040 took 485 s here against 156 to 191 s there). The macro runs took
5,388 to 5,554 s each, and the spec runs ended at 7,094 s, after which the
planted faults took 389 s. In that run the macro deck had no device bypass
and each held-rail level was held for 60 us; the two commits after it
bypass settled devices in the macro deck and hold each level for 30 us, for
that reason (design notes, "CI over its time limit"), and have not been
through a whole CI run here. CI misses its 30-minute aim, and every whole-macro run the 10
minutes that a run other than the macro may take (ci_time on the pending
list).

## Using it

You need the tools of the chip machine (ngspice, xschem, Magic, Netgen,
KLayout, Yosys, Icarus Verilog, the sky130A kit under `PDK_ROOT`, and
OpenROAD-flow-scripts in `FLOW_HOME` for the sequencer's place and route)
and the sign-off command `signoff`, which judges every figure against the
specification. Only a run that ends in `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that all that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | Builds everything and runs the macro, power, ramp, trip and step benches at typical side by side, one core each, printing each bench as it ends and then the trip points, bod delay, wake-up time and currents; it takes about as long as the macro bench |
| `make test` | Builds everything from source, runs the unit tests and the sequencer testbench, then `signoff run` on `signoff/llano_watch.toml` (the macro) with `signoff/llano_core.toml` (the drawn core) beside it, whose report follows the macro's |
| `make layout` | Draws the core in Magic (`build/layout/llano_core.mag`); `make layout-png` plots it |
| `make op` | Operating points of the core's saturated devices at the three corners and at a 1.55 V rail at ss_cold, schematic and extracted side by side |
| `make ipd` | Power-down current of each block and each supply pin at the three corners |
| `make crossings` | Each block's shortest bench once at the crossings of the corner ranges, outside CI |
| `make model` | The model bench at the three corners: block runs, the model's parameters, and its trips and POR margin against the transistors |
| `make views` | The outage and a rail held at 1.0 V at typical on both views of the sequencer (routed cells on transistors, and the co-simulated gate-level netlist), figures side by side |
| `make por-rates` | The POR alone at the three corners: its re-arm rail for falls of 1 to 1000 mV/us, three short droops and three outages to 0 V |
| `make plots` | The datasheet's plots in `doc/`: the trip points of the 30 mismatch samples at each corner, a sag and a wake of the whole macro at tt, and the front end's supply current against the rail, enabled and in power-down |

On a fresh machine, `.ci/run` installs the packages and then calls
`make test`; `make sim` and `make plots` need nothing more than `make test`
does. `.ci/run` installs pytest and matplotlib with pip, because the tests of
the plot script draw small plots.

The clean-clone run of the results took 2 h 5 min on this machine's 8
cores, against the 30 minutes that the specification aims CI at. The macro and
power benches, which simulate the sequencer's routed kit cells on
transistors, take 30 to 90 minutes each under a full load, most of it in
the bench clock's edges. The design notes give each run's time.

## Layout of the sources

| Folder | Content |
|---|---|
| `xschem/` | Leaf schematics and symbols: llano_bias, llano_ladder, llano_cmp, llano_por, llano_lock, llano_dgl |
| `layout/` | The Magic script that draws llano_core |
| `spice/` | Levels above, in SPICE: llano_core, llano_afe, llano_watch |
| `rtl/` | The sequencer in SystemVerilog |
| `model/` | The real-number model of the macro and the model bench's testbench |
| `flow/`, `mk/` | The sequencer's place-and-route configuration and script, and the make rules that turn its routed netlist into kit cells |
| `benches/` | ngspice decks of every row, and the bench fixtures |
| `tools/` | The operating-point tool, the sequencer's netlist writers (transistor and co-simulated views), the model bench, the Liberty leakage sum, the views comparison, the datasheet plots, the layout plot and the summary script |
| `tests/` | The sequencer testbench and the macro testbench around the model, the test cases of the tools, and the planted faults (`tests/faults/`) |
| `signoff/` | The sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| `doc/` | The datasheet, the design review, the design notes and the plots |
