Design notes
============

Each entry is a failure met while designing, with its cause and the fix that
went into the sources. Figures name the simulation that showed them.

Narrow devices at L = 20 um have no valid model at ss
-----------------------------------------------------

A 0.42/20 nfet or pfet stops ngspice at ss with ``Pclm is not positive``
(model bin 41). The bias pull-up stack and the comparator's leaker were first
drawn with such devices. Both now use L = 15 um, and a longer device is made
by putting units in series.

Second stage too weak at ff_hot
-------------------------------

In the first trip trial at ff_hot the comparator never reported a brown-out.
Stage 1 could lift d1 only to about 0.8 V, and the 1/2 second-stage nfet could
not sink the 4 uA of its load there. The nfet is now 4/2, which sinks about
twice the load at the mirror's gate voltage. The trial then tripped at
1.6246 V, with 28.7 mV of hysteresis.

Bias start-up stuck on a slow corner ramp
-----------------------------------------

On the startup bench at ss_cold, with en high during the 10 us ramp, the loop
stayed at zero current until 0.45 us after the ramp ended. The ten-device
pull-up stack held the sense node near 0.4 V against the sense nfet's
leakage, and the normal-Vt start-up device stayed off. The stack now has six
devices (about 0.1 uA) and the start-up device is an lvt nfet. The loop now
starts during the ramp and is within 10% at 9.4 us.

Ringing on the supply current
-----------------------------

The startup bench first gave 7.9 us of settling at ss_cold while every node
had settled. Trapezoidal integration made the current through the 1 Ohm rail
source swing by 0.7 uA between time points, which crossed the 10% band. The
bench runs with Gear integration.

Bus instances cannot be probed
------------------------------

The operating-point tool failed on ``@m.xdut.xbias.xmpl[8]...`` because
ngspice reads the bracket as the start of the parameter. Transistors are now
drawn as single instances; only the ladder's resistors keep bus instances.

Stray labels on a sheet
-----------------------

xschem exited with code 10 after an edit of the comparator sheet left two
labels on top of device pins (``overlapped instance``). They were removed, and
the Makefile keeps xschem's log and fails on its exit code.

Short pfets leak in power-down
------------------------------

A 1 um pfet_01v8 at L = 0.15 um leaks 57 nA with the full rail across it at
ff_hot, against 2 pA at L = 0.25 um (operating point, ff_hot, 1.98 V). The
ladder header (W = 30 um) alone would have drawn about 1.7 uA in power-down.
Every pfet that sees the rail while off is now at least 0.25 um long, and the
header is 50/0.25 to stay under 100 Ohm.

POR discharge pfet in its own well
----------------------------------

With the discharge pfet's well on the capacitor node, the node sits a diode
drop below vdd, the drain junction forward-biases, and the capacitor charged
around the resistor: the POR released at a 0.72 V rail at tt. The well is on
vdd.

POR without reset after a dip to 0.4 V
---------------------------------------

The discharge pfet alone empties the capacitor only to about the rail plus a
threshold, so after a dip to 0.4 V the ramp node sat at 0.44 to 0.52 V and
por_ok never fell. A dip detector now holds the rail's old level on a small
capacitor and empties the POR capacitor when the rail falls below it.

POR output at very low rails
----------------------------

Below about 0.6 V no device in the Schmitt trigger conducts, and por_ok rose to
60 to 100% of the rail. A 77 fF capacitor to vdd sets the Schmitt's state and
35 fF to vss on por_ok holds it under 11% of the rail against the coupling of
the flops' reset pins.

Deglitch spread over corners
----------------------------

A single RC into a Schmitt trigger gave 131 to 180 ns of deglitch delay,
because the RC product alone changes 1.51 times between ss_cold and ff_hot.
The deglitch now uses two complementary RC branches, each timed on a rising
node by a pfet-set threshold near vdd less the pfet threshold, which moves
against the RC spread, into a set-reset latch. It gives 119 to 137 ns over the
three corners.

Whole-macro benches too slow
----------------------------

The first macro scenario (230 us) had not finished after 13 minutes at tt.
With the sequencer's 569 transistors and the 10 MHz clock, ngspice takes about
3.5 s of CPU for each simulated microsecond (30 us took 214 s), and neither
KLU nor looser tolerances changed that much. The macro, ramp, power, lateref
and outage scenarios were shortened to 50 to 110 us each.

Tap node floating at a low rail
-------------------------------

In the first full sign-off run the failsafe bench reported rail_ok high on
the slow ramp from 0.8 V at ss_cold (1.18 V) and ff_hot (0.98 V). With the
rail at 0.8 V neither transmission gate of the tap mux conducts, so vdiv kept
the 0.7 V that it had before the rail fell and sat above vrefd. The gates are
now lvt devices, and a 300 kOhm bleed resistor ties vdiv to the rising tap,
so vdiv follows the ladder with no gate on. The bleed moves the falling trip
by under 1 mV.

Sequencer hold failure at ff_hot
--------------------------------

At ff_hot the whole macro never left SETTLE: the count went 0, 1, 1, 1, 2, 3,
then 1 for good (power bench, ff_hot). The synthesised netlist has no clock
tree, so the 10 MHz clock reached the fifteen flops through 30 fF of wire with
a slow edge, and a counter flop took its own new next-state value on the same
edge. Alone, with no wire load on the clock, the same netlist counted
correctly. The transistor-level sequencer now comes from the placed and
routed netlist of the stock flow, with its clock tree and hold buffers.

Comparator at a rail below 0.9 V
--------------------------------

At a 0.8 to 0.9 V rail the bias loop cannot reach its operating point and the
start-up device pulls pbias to vss, so every pbias current source, the four
second-stage loads among them, is fully on in subthreshold. The starved tail
cannot lift the first stage's output through the pair's large capacitance,
and the loads win over the leaker. Two changes help: the second-stage nfet is
an lvt device, and a pull-down on the bias's idle line (high while the loop
carries no current) holds the output at brown-out. A window remains while the
rail climbs slowly from a sag to 0.8 V that does not re-arm the POR: the loop
then runs in subthreshold, idle falls, and rail_ok is high from 0.85 to
0.89 V at tt (failsafe bench). It is a listed miss of the failsafe row.

POR and shallow dips
--------------------

The POR re-arms after dips to 0.4 V and to 0 V, but not after a dip that stays
at 0.8 V: with a 2 us edge the dip detector's hold node drains with the rail,
and the capacitor, a diode drop below the old rail, stays above the Schmitt's
threshold. Weaker clearing and four times the hold capacitance did not
change that (por bench trial, all three corners). The datasheet gives the
outage that re-arms the POR. This entry is superseded by the low-rail lockout
below.

Sequencer flops flipped by the integration method
-------------------------------------------------

At ff_hot the macro bench reported bod high at 1.76 V during the sag: the
sequencer had fallen from RUN to OFF at 32.1 us. Saving its nets showed two
count flops changing state 0.3 ns before the clock's falling edge, with no
edge on their clocks and the D input of count_0 low, and node voltages 40 mV above the
rail; the leaf clocks then rang by +-20 mV from one time step to the next.
These are the marks of ngspice's trapezoidal integration, not of the circuit.
A 2 ns step limit moved the upset elsewhere (RUN came 12.6 us late); Gear
integration gave a clean count and no upset through the sag (macro bench,
ff_hot, first 34 us), in 10 minutes where the trapezoidal run took 6. Damped
trapezoidal steps (xmu = 0.4 and 0.2) had not finished after 11 minutes and
were stopped. Every run now uses ``method=gear``, set in the sign-off
configuration, and the five benches that simulate the sequencer on
transistors, with the failsafe bench, may take up to 90 minutes each. In the
first full runs with Gear they took 10 to 40 minutes each, and the whole run
53 to 62 minutes on 8 cores. The first Gear run still had the default
30-minute limit, and the macro bench was stopped at it at all three corners.

Planted sequencer fault read as a crash
---------------------------------------

The first clean-clone run with the planted sequencer fault ended in a failed
faults check: the testbench stopped with ``$fatal`` when a check failed, and
sign-off took the run as one that gave no value, which is no catch. The
testbench now prints its count and finishes; the bench script prints the
figure, and with ``--check`` (as ``make seq-test`` calls it) exits 1 on any
failed check. A testbench that times out still stops with ``$fatal``.

Provenance of the POR and deglitch sheets
-----------------------------------------

The instances and wires of the first llano_por and llano_dgl sheets were
placed by a short placement script that was not kept. The sheets themselves
are the sources; the device sizes and the notes beside them are the design's.

Trip at ff_hot above the other corners
--------------------------------------

The nominal falling trip read 1.6226 V at tt and 1.6321 V at ff_hot in the
first full run. The ladder is not the cause: the comparator's own input
offset, with no mismatch, was 1.50 mV at tt, 1.32 mV at ss_cold and 4.59 mV
at ff_hot (offset bench, nominal sample), which the falling tap turns into
4.0, 3.6 and 12.4 mV on the rail. The operating point at the crossing showed
why. d1 must sit at the second stage's gate level (0.55 V at tt, 0.53 V at
ff_hot, an lvt nfet), while d2 sits at the mirror diode's Vgs (0.71 V with
the mirror at W/L 1/4). At ff_hot the lvt pair runs with cs at only 0.84 V,
so the inm side of the pair had 0.13 V across it, at the edge of
saturation, and its current followed its drain. The mirror is now W/L 1
(8/8), which puts d2 near the second stage's gate level at every corner. The
nominal trip is then 1.6205 V at tt, 1.6207 V at ss_cold and 1.6202 V at
ff_hot (trip bench, nominal sample), and the pair's worst margin at ff_hot
rose from 50 mV to 181 mV (``make op``).

Offset stretch, three attempts
------------------------------

The stretch row offset read 3.07 mV (sigma of 30 samples at tt) with the
mirror at 2/8. Each attempt below ran the offset bench at tt with the 30
fixed-seed samples, and the step bench at ss_cold for the bod delay.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Mirror
     - Offset sigma
     - bod delay, ss_cold
     - Nominal trip spread over corners
   * - 1
     - 4/16, normal Vt
     - 2.66 mV
     - 0.58 us
     - about 9 mV, as before
   * - 2
     - 4/16 to 10/20, lvt, which tracks the second stage
     - 3.10 to 3.39 mV
     - 0.58 to 0.79 us
     - 1.2 mV
   * - 3
     - 8/8, normal Vt
     - 2.86 mV
     - 0.57 us
     - 0.5 mV

The third is kept. An lvt nfet longer than 20 um has no model in the kit.
Note that a sigma from 30 samples is itself uncertain by about 13%, and that
the samples draw new numbers when a device's model changes.

Power-down current read a charging tail
---------------------------------------

power.ipd_na read 16.4 nA at tt and 15.1 nA at ff_hot, which leakage at
85 C cannot do. The ipd bench, which gives each block its own sense of the
rail, showed that the POR draws almost all of it: its capacitor is still
charging through the diode-connected pfet 16 to 24 us after the ramp, and
that current decays to about 1.3 nA after 150 us. The settled currents, 150
to 200 us after the ramp, from the ipd bench of the clean-clone run that the
README's results name (extracted core, the POR with its low-rail lockout):

.. list-table::
   :header-rows: 1

   * - Corner
     - Core
     - Ladder
     - POR
     - Deglitch
     - vdd pin
     - vref pin
     - vccd pin, clock stopped
     - vdd, 16 to 24 us after the ramp
   * - tt
     - 0.04 nA
     - 0.02 nA
     - 1.29 nA
     - 0.03 nA
     - 1.37 nA
     - 0.00 nA
     - 0.83 nA
     - 16.8 nA
   * - ss_cold
     - 0.03 nA
     - 0.02 nA
     - 1.32 nA
     - 0.03 nA
     - 1.40 nA
     - 0.00 nA
     - 158 nA
     - 18.8 nA
   * - ff_hot
     - 0.14 nA
     - 0.06 nA
     - 9.02 nA
     - 0.24 nA
     - 9.47 nA
     - 0.33 nA
     - 8.75 nA
     - 22.6 nA

The power bench keeps its window, so power.ipd_na includes the tail and
reads high. The settled vdd current is held by the project's row
pd_settled, and ``make ipd`` prints the table at each corner. The vccd
current with the clock stopped at ss_cold, 158 nA against 0.8 nA at tt, is
one cell's: with each cell of the routed sequencer on its own sense of vccd,
the hold buffer on reset_n (Xhold9, a dlygate4sd3_1) drew 157.8 nA and every
other cell under 0.03 nA. Its 0.42/0.5 hvt pfet is off with the full rail
across it, and at ss the kit's model of that size has a negative Pclm and
Dsub (a plain ngspice run of the deck stops in BSIM4's parameter check on
it). The current is the model's, not a circuit fault, and no limit covers it.
The sequencer's figures at ss_cold include it.

Sequencer lost behind the core's layout key
-------------------------------------------

Once the configuration gave [library] a layout path for the drawn core,
every whole-macro deck stopped with "no file build/layout/llano_seq.mag":
the library default applied to the sequencer's [[cell]] too. That entry now
sets ``layout = ""``, as the ladder, POR and deglitch entries do.

Drawn core
----------

Magic's first DRC of the core gave 18 latch-up errors (LU.2, n-diffusion
more than 15 um from a p-tap) in the rows of long nfets, whose guard ring
alone was too far. The nfet rows now hold p-tap columns. The kit's device
generators stop under ``units microns`` ("Mcon width must be at least
0.17um"), so the layout script works in internal units through a small
conversion proc. With the GDS written by the script as the layout, LVS read
the bias resistors as res_generic_po; the configurations take the .mag, and
the GDS serves only the plot.

The first drawn core raised the bod delay at ss_cold from 0.57 us to
0.76 us, because its high-impedance nodes ran on metal2 tracks to metal3
trunks at the core's left edge (d1 75 fF, o2 74 fF, cs 293 fF with the
pair's n-well, against the 2 fF that the schematic estimates). The
comparator's nets now have local trunks beside the pair and the mirror, and
the second stage sits in a row next to the pair. That gives d1 32 fF, o2
17 fF and cs 221 fF, and a bod delay of 0.66 us at ss_cold (step bench,
extracted core). Of the 90 ns left against the schematic, d1 accounts for
about 70 ns, and about 12 fF of d1 lies inside the kit's device cells.

Low-rail lockout in the POR
---------------------------

The first cut's comparator could report a good rail at 0.85 to 0.89 V on a
slow return from a sag to 0.8 V (failsafe bench, tt and ss_cold), and the
POR did not re-arm after such a sag, so por_n could be released 0.75 V below
the trip. The POR now has a re-arm level of its own: a falling rail pulls
the held node (hold, on a 0.3 pF MIM capacitor charged through a normal-Vt
pfet) down with it, part of that discharge is mirrored four times into a
long pfet diode, and once the rail is below that diode's Vsg plus an nfet
threshold the capacitor is emptied and por_ok falls. The sequencer is then
reset to OFF, which drops en and raises the mask, and the wake runs again
only above the release level. On a fall at 10 mV/us the por bench gives
(with Mfast, which the outage note below adds):

.. list-table::
   :header-rows: 1

   * - Corner
     - Release, 1 ms ramp
     - Re-arm, 10 mV/us fall
     - Difference
   * - tt
     - 1.401 V
     - 1.184 V
     - 0.22 V
   * - ss_cold
     - 1.514 V
     - 1.075 V
     - 0.44 V
   * - ff_hot
     - 1.182 V
     - 1.047 V
     - 0.14 V

Three designs failed on the way. A detector referred to the rail's old peak
re-armed at 1.4 to 1.6 V at ff_hot, above the 1.18 V release. An lvt pfet
charging hold leaked it back into a falling rail, so hold stayed 0.19 V
above the rail and never triggered; the device is now normal Vt. Latching
variants settled at in-between levels and drew up to 26 uA at ff_hot. A
detector that is biased at all times, even through a 0.42/15 device, drew
about 1.1 uA at ff_hot and 1.98 V, so the level comes from the discharge
current of the falling rail instead, and it depends on the fall rate. The
section on fall rate and short droops below gives the figures. At ff_hot the
sense pfet leaks about 8 nA, which keeps the detector biased and sets its
level there; the POR's power-down current rises from 1.4 nA to about 9 nA.

The failsafe bench drove en straight from por_ok. At ff_hot rail_ok then
pulsed high for 0.11 us at a 1.33 V rail when en rose within about 20 ns of
the por_ok edge: the ladder's enable kick took vdiv to 0.77 V and vrefd up
with it. In the macro en follows por_ok through the sequencer's reset
synchroniser, and the mask stays raised through SETTLE, so the pulse cannot
reach bod. The bench now delays en by 0.2 us (1 MOhm into 200 fF), as the
synchroniser does. The pulse itself is a property of the ladder's enable,
and it is listed as pending.

The sag decks first counted por_n's own fall delay as an error; their low
window now starts 1 us after the falling rail crosses 1.60 V.

CPU time of the benches
-----------------------

CI aims at 30 minutes on 8 cores, and the first cut took 47 to 53. The table
gives the CPU time of one run of each bench alone, from ``signoff sim`` under
``/usr/bin/time`` on a machine shared with other runs (load 6 to 10, so the
figures may read up to 15% high). Figures marked "est." are scaled from the
power bench's CPU time per simulated microsecond.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - tt
     - ss_cold
     - ff_hot
   * - macro
     - 3
     - 1108 s
     - 984 s
     - 1237 s
   * - sag_deep
     - 3
     - 1375 s
     - 1215 s
     - 1513 s
   * - sag_shallow
     - 3
     - 881 s
     - 773 s
     - 1010 s
   * - outage
     - 3
     - about 1010 s (est.)
     - about 900 s (est.)
     - about 1130 s (est.)
   * - ramp, 78 us before, 59 us now
     - 3
     - 870 s (est.) to 661 s
     - 802 s to 627 s
     - 1009 s to 738 s
   * - power
     - 3
     - about 515 s (est.)
     - about 460 s (est.)
     - 575 s
   * - lateref, one run of three cases before, a run a case now
     - 9
     - 1420 s (est.) to 3 x 455 to 511 s
     - 1210 s (est.) to 3 x 400 s (est.)
     - 1520 s (est.) to 3 x 510 s (est.)
   * - trip, 330 us at 20 ns under Gear before, 271 us at 50 ns trapezoidal now
     - 93
     - 23.7 s to 7.3 s
     - 16.4 s to 7.2 s
     - 18.1 s to 7.9 s
   * - step, failsafe, por, startup, ipd, offset (a sample)
     - 3 each, offset 30
     - 11, 7, 2.3, 4.2, 28 and 3.6 s
     -
     -

The whole run is about 320 CPU-minutes, so even perfect packing on 8 cores
needs 40 minutes, and the critical path is the sag and outage runs at ff_hot,
which sign-off starts last. The whole macro on transistors costs 9 to 12 s of
CPU for each simulated microsecond under Gear, whatever its stimulus. Three
attempts to cut that failed, and the CI time stays on the pending list:

1. Device bypass with KLU (``.options klu bypass=1``) cut the macro's CPU by
   34 to 39%, but at ss_cold the macro was no longer released by 26 us and
   the ff_hot trips moved by 0.9 mV. KLU alone saved 8% on a 20 us probe.
2. A looser tolerance (reltol = 3e-3) stopped the sequencer: por_n was never
   released. Trapezoidal integration saved only 7% on the whole macro, not
   the 1.8 times first assumed; the trip deck, which holds no flops, now uses
   it with a 50 ns step (a 100 ns step moved fall_v by 0.5 mV).
3. A compacted macro scenario of 81 to 88 us cost as much as the 110 us
   original (1087, 1097 and 1199 s) and failed its release check at
   ss_cold. The sag decks were started as soon as the macro is in RUN, and
   their slow return is fixed by the rows they hold.

A deck's own ``.options`` line overrides the configuration's, because
sign-off writes its own line first. The trip and ramp sweeps were shortened
only outside the band where a trip can lie (trip 1.69 to 1.57 V at 1 mV/us,
ramp 1.625 to 1.675 V at 2 mV/us), and their figures were unchanged within
0.06 mV on the first-cut netlists. The late-reference row runs its three
cases as three runs (``at`` on vhold), so they share out over the cores.

Where the CPU goes
~~~~~~~~~~~~~~~~~~

A probe of the outage deck (its first 20 us at tt, with ``rusage``) has 6181
equations, about 470 MOSFETs and 492 res_high_po units. With the bench clock
held at 0 V (measurement only) the same deck costs 0.6 s of CPU for each
simulated microsecond, against 11.3 s with the clock running. So over 95% of
the CPU goes into the clock's edges, where the clock buffers, the clock tree
and the flops' internal clock inverters switch whether or not any state
changes. Each 100 ns period takes about 51 accepted and 13 rejected time
points, 4.9 Newton iterations a point and about 4 ms an iteration, of which
device load is 66% and the LU factor 19%. Every rejection is a truncation
rejection. The slow return from a sag costs the same per microsecond as a
rail at vdd (11.9 s/us between 0.8 and 0.9 V).

KLU is kept in the seven whole-macro decks. It leaves the time points and
iterations as they were (57599 against 57602 on the probe) and the POR, en
and mask times unchanged, and it halves the factor time. Whole runs of the
same deck before and after (``signoff sim``, at different machine loads):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - sag_deep
     - 1257 to 1087 s
     - 1363 to 831 s
     - 1425 to 1189 s
   * - macro
     - 1684 to 1049 s
     - 1512 to 989 s
     - 1763 to 1035 s
   * - power
     - 707 to 556 s
     - 672 to 463 s
     - not run

The figures of those runs did not move. Sign-off starts its runs in the
order of the rows, so the project's rows now begin with the longest (the sag
decks and the outage). These attempts failed or saved too little:

4. Device bypass without KLU saved 19% on the probe, but it moved the POR
   release by 0.5 ns at tt, and with KLU it had already failed the ss_cold
   release. Dropped.
5. ``chgtol=1e-13`` took 29% of the time points away, but a latch of the
   pd synchroniser changed state 0.4 ns before its clock edge, en rose a
   cycle early and the mask never fell. The charge tolerance then exceeds the
   few femtocoulombs on a latch's internal nodes. Dropped.
6. A clock from a B-source with the same 1 ns edges, which sets no
   breakpoints, saved no iterations (55240 against 57602), and flops switched
   with no clock edge. Dropped.
7. ``trtol=10`` saved 4% over KLU alone. ``itl4``, ``maxord=3``, ``vntol``,
   ``abstol`` and a PWL clock changed the iterations by 2% or less, and a 2 us
   start-up ramp saved 4 to 5%, because the POR still releases about 10 us
   after the rail is up at ss_cold.
8. The sag and outage scenarios were started 1 us after por_n first rises,
   from a scenario clock (a B-source current into a capacitor) and a run that
   stops at the scenario's end. sag_deep at ff_hot started its sag at 14.1 us
   instead of 24 us and took 1060 s, but at ss_cold the outage and
   sag_shallow decks ran for over 1370 s of CPU without finishing, more than
   twice their time before. The rail there is a function of a node voltage,
   so its corners set no breakpoints. Dropped.
9. Clock gates that stop more flops (the counter in RUN as well as in
   OFF) took more time, not less, on a probe of the sequencer alone (see
   "Clock gate in the sequencer" below). Dropped.

A clean-clone run of ``.ci/run`` with these changes (commit cc2a153, 8
cores, with only five POR runs of a few seconds beside it during the build) took 2386 s of wall time, 40 minutes, of which
the macro's ``signoff run`` took 2283 s. Each run had a core to itself, so
its wall time below is close to its CPU time:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - macro
     - 1002 s
     - 958 s
     - 1154 s
   * - sag_deep
     - 941 s
     - 761 s
     - 958 s
   * - outage
     - 722 s
     - 629 s
     - 886 s
   * - sag_shallow
     - 585 s
     - 515 s
     - 741 s
   * - ramp
     - 488 s
     - 486 s
     - 550 s
   * - power
     - 446 s
     - 393 s
     - 496 s
   * - lateref, vdd, 1.50 V, 1.635 V
     - 408, 368, 357 s
     - 336, 378, 347 s
     - 394, 316, 325 s

The whole-macro runs add up to about 266 CPU-minutes, so 8 cores need at
least 33 minutes for them alone. Sign-off starts the macro's three runs first
(at 1.5 minutes) and the project's rows only once the locked rows' runs have
a core, so sag_deep starts at 13 minutes. The run ends with the nine lateref
runs, which start from 26 minutes on as the sag and outage runs free their
cores, and the last of which ends at 40 minutes. The clock edges set the cost, so what is
left is fewer edges or fewer simulated microseconds. The sequencer's clock
gate of the third stage stops the clocks of 9 of its 15 flops in OFF, but
not the clock tree or the flops on the free clock. The macro scenario
(110 us) belongs to a locked row, and the sag decks' return is fixed by the
plan (at ff_hot 91 us after the 24 us start-up). The macro at every corner
and sag_deep at tt and ff_hot take over the 15 minutes that one run may
take, and the CI time stays on the pending list.

The run of ``make test`` that the README's results name (the working
checkout of commit 461f54a, with the clock-gated sequencer) took 75 minutes
and 536 CPU-minutes on 8 cores, on a machine that ran the power bench with
the earlier sequencer in 773 s against 446 s above. Each run's wall time:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - macro
     - 2057 s
     - 1734 s
     - 2247 s
   * - sag_deep
     - 1851 s
     - 1402 s
     - 2005 s
   * - outage
     - 1717 s
     - 1282 s
     - 1753 s
   * - sag_shallow
     - 1226 s
     - 1057 s
     - 1482 s
   * - ramp
     - 1180 s
     - 874 s
     - 1116 s
   * - power
     - 958 s
     - 699 s
     - 931 s
   * - lateref, vdd, 1.50 V, 1.635 V
     - 846, 633, 739 s
     - 622, 579, 624 s
     - 734, 634, 664 s

A clean-clone run of ``.ci/run`` on commit 7dcb202 gave the same figures in
100 minutes (702 CPU-minutes), each run about a quarter slower again: the
macro took 2633, 2086 and 2827 s, and the late-reference runs 806 to
1197 s. The benches' time-outs then left as little as 1.27 times the
longest run (60 minutes for the macro), so the whole-macro decks now have
90 minutes, ramp and power 60 and lateref 45. No figure depends on them.

CPU with the gated sequencer and the co-simulated view
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Stopping the sequencer's clock in RUN and OFF removes its internal edges, but
the bench's clock still sets the time step. A probe of the power deck in
power-down at tt (20 us, ``rusage``) took 527 time points a simulated
microsecond (53 a clock period, 4.3 Newton iterations each) with the gated
sequencer, 322 with the sequencer's clk pin grounded and the bench's clock
source, 1 kOhm and clkbuf_2 still switching, and 22 with the clock source held
at 0 V. Each iteration evaluates every device of the macro (about 3 ms), so
the bench's clock buffer alone costs about 4.3 s of CPU a simulated
microsecond on the transistor view. The co-simulated view takes all but the seven pin cells of the sequencer's
832 transistors out of that sum.

The table gives each whole-macro bench's CPU per simulated microsecond at
tt, one run each on this session's machine, before (third-stage sequencer,
routed cells on transistors) and after (gated sequencer; co-simulated view
where the deck uses it). The runs shared the machine with four to seven
other ngspice runs, so each figure may read up to 15% high.

.. list-table::
   :header-rows: 1

   * - Bench (simulated us)
     - Before
     - After
     - View after
     - Ratio
   * - macro (110)
     - 11.5 s/us (1266 s)
     - 8.2 s/us (903 s)
     - routed cells
     - 1.4
   * - power (64)
     - 8.1 s/us (518 s)
     - 6.5 s/us (415 s)
     - routed cells
     - 1.25
   * - ramp (59)
     - 11.3 s/us (669 s)
     - 1.9 s/us (115 s)
     - co-simulated
     - 5.8
   * - lateref, a run (42)
     - 11.1 s/us (468 s)
     - 2.1 s/us (90 s)
     - co-simulated
     - 5.2
   * - outage (98)
     - 9.9 s/us (967 s)
     - 1.5 s/us (149 s)
     - co-simulated
     - 6.5
   * - sag_deep (112)
     - 8.6 s/us (968 s)
     - 1.8 s/us (202 s)
     - co-simulated
     - 4.8
   * - sag_shallow (72)
     - 12.1 s/us (870 s)
     - 1.9 s/us (135 s)
     - co-simulated
     - 6.4

The "after" figures of macro and power come from the gated sequencer before
the latch decks' charge tolerance, which adds about 11% of Newton iterations
(see "A flop flipped with no clock edge at ff"). Those of ramp, lateref,
sag_deep and sag_shallow come from the co-simulated view of the third-stage
netlist, whose clk pin cell was a clkbuf_1 rather than the gate; the outage
figure comes from the gated netlist.

The first clean-clone run of ``.ci/run`` with the gated sequencer and the
co-simulated view (commit c1fdda5, 8 cores, empty HOME, chgtol = 1e-15 in
every latch deck) took 28 min 21 s of wall time and 11,722 core-seconds
(user and system). It failed one row (function at ss_cold, see "A flop
flipped with no clock edge at ff"). The second, on commit 9d02040, with the
macro and power decks at reltol = 1e-4, passed both configurations in
32 min 48 s and 12,650 core-seconds. Each run's wall time, from its run
folder's files, with every core busy (first run / second run):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - macro
     - 1480 / 1750 s
     - 1539 / 1797 s
     - 1380 / 1745 s
   * - power
     - 700 / 756 s
     - 696 / 691 s
     - 759 / 733 s
   * - sag_deep
     - 305 / 291 s
     - 288 / 263 s
     - 341 / 310 s
   * - outage
     - 249 / 239 s
     - 232 / 223 s
     - 253 / 252 s
   * - sag_shallow
     - 195 / 192 s
     - 183 / 178 s
     - 214 / 249 s
   * - ramp
     - 156 / 191 s
     - 167 / 184 s
     - 167 / 182 s
   * - lateref, vdd, 1.50 V, 1.635 V
     - 113, 104, 106 / 140, 140, 144 s
     - 107, 99, 106 / 139, 113, 109 s
     - 123, 110, 116 / 122, 113, 117 s
   * - trip, 93 runs
     - 774 / 915 s in all
     -
     -

In the second run the 21 co-simulated runs took 3,891 s, 185 s a run on
average against the aim of 100 s, the power runs 11.5 to 12.6 minutes, over
the 10 minutes that a run other than the macro may take, and the macro
(reltol = 1e-4) up to 1797 s of the run's 1968 s, which sets the wall time. The
clean-clone run of commit 7dcb202 took 100 minutes on an earlier machine;
the table above, not that figure, compares the two designs. CI misses its
30-minute aim and its 12,000 core-seconds, and ci_time stays on the pending
list with these figures.

Clock gate in the sequencer
---------------------------

Every flop of llano_seq runs from one kit clock gate,
sky130_fd_sc_hd__dlclkp_1, whose CLK pin is the sequencer's clk port. Its
enable, clock_request, is formed from rst_n, the raw inputs and the flops'
own outputs, so it rises without a clock edge. It is the OR of one term for
each group of flops, each term being "the next value differs from the
present value", plus the SETTLE state, and the whole is ANDed with rst_n:

.. list-table::
   :header-rows: 1

   * - Term
     - Holds while
   * - reset_sync != 2'b11
     - reset is being released
   * - {pd_sync[0], pd} != pd_sync
     - pd differs from the first stage, or the two stages differ
   * - {bias_sync[0], bias_ok} != bias_sync
     - the same for bias_ok
   * - {ref_sync[0], ref_ok} != ref_sync
     - the same for ref_ok
   * - state == SETTLE
     - the sequencer settles, also while it waits for ready
   * - state_next != state, count_next != count
     - any state change, an unused code or a stray count

An edge that the gate holds back is one that would have changed no flop, so
the gated sequencer behaves edge for edge like the same logic on a free
clock. The clock stops in RUN once both ready synchronisers agree with their
inputs, and in OFF once pd and both ready synchronisers agree. The enumeration
of the seq bench finds the request low in five cases only, each OFF with pd
high or RUN with ready and pd low, with every synchroniser on its input.

The third stage gated only the counter and the ready synchronisers in OFF and
cleared those synchronisers on the edge that entered OFF. With the whole
sequencer gated, a synchroniser held clear against a high input would keep
the clock running, so the ready synchronisers now follow their inputs in every
state. On transistors bias_ok and ref_ok are both low in OFF (4 nV and 16 nV
at 33.9 us in a rerun of the ff_hot power deck that saved them), so there the
synchronisers hold zero in OFF as before. A wake with ready already high in
OFF, which the testbench around the model can make, now unmasks 20 edges after
leaving OFF instead of 21. The wake on transistors is unchanged: pd falling
raises the request at once, and the gate's latch, transparent while clk is
low, passes the next rising edge, which is the one a free clock would sample
pd on.

Once the clock stopped while rst_n was low, the model's sequencer stayed
unknown until por_ok first rose, and the macro testbench failed two checks
("reset: en and mask known after the first clock edge" and "no unknown
output"). No clock edge ran the flops' reset branch, and the model's por_ok
started at 0 with no event on it. The model's por_ok now starts unknown and
falls on its first 5 ns step, as the kit flops' level-sensitive clear acts at
power-up. The model bench prints the same release_v, first_v, fall_v and
rise_v as before.

In the third stage the gate stopped only the counter and the ready
synchronisers in OFF, and a second gate that also stopped the counter in RUN
was tried for CPU time and not kept. Its first enable, SETTLE alone, locked
the sequencer in OFF after the testbench forced a count past the last in
RUN: the count was never clocked back to zero, and a non-zero count keeps the
next state OFF. The request of today's gate holds while count_next differs
from count, so a stray count always gets its edge.

The clock tree is built on gated_clk alone (``-clk_nets gated_clk``), so no
cell sits between the clk pin and the gate: every buffer there would toggle
in power-down. Three clkbuf_1 drive the 15 flops. The flow printed
violations = 0 and a worst slack of 0.426 ns at the slow corner and
0.176 ns at the fast one (``bash flow/run_flow.sh``), and OpenSTA times the
gate's enable as a clock-gating check with 2.66 ns (slow) and 0.75 ns (fast)
of hold slack. The routed netlist has 68 cells against 62 before.

Gate latch caught near a clock edge
-----------------------------------

The latch of dlclkp_1 is transparent while CLK is low, so a request that
changes between edges cannot cut a pulse short. A raw input that changes
inside the latch's setup and hold window of a rising edge can leave the latch
undecided, and the gate then gives a full pulse, no pulse, or a short pulse
that some flops see and others do not. The window is the sum of the Liberty
setup_rising and hold_rising of GATE against CLK:

.. list-table::
   :header-rows: 1

   * - Liberty
     - Window at fast slews, rise and fall
     - Worst over the slew table
   * - tt_025C_1v80
     - 47 ps, 5 ps
     - 97 ps
   * - ss_n40C_1v60
     - 92 ps, 4 ps
     - 141 ps
   * - ss_100C_1v60
     - 94 ps, 8 ps
     - 244 ps
   * - ff_n40C_1v95
     - 26 ps, 4 ps
     - 114 ps
   * - ff_100C_1v95
     - 28 ps, 9 ps
     - 116 ps

With a window of 0.25 ns and a period of 100 ns, each change of a raw input
has a chance of 2.5e-3 of landing in it. pd, bias_ok and ref_ok change a few
times a wake, so a host that wakes the macro 1000 times a second (about 6000
changes) sees about 15 such events a second, and one that cycles pd as fast
as the wake allows about 1500. The event is routine, so every outcome must be
safe, not rare.

Every outcome is safe because of how the request is built. Only the first
stage of each synchroniser reads a raw input. Every other flop whose next
value differs from its own (a second stage, the state, the count, the reset
synchroniser) holds the request through a term of flop outputs alone, which
does not move near an edge, because flop outputs change just after a rising
edge, while the latch is closed. When a raw input catches the latch, the only
flops that would change on that edge are first stages, and each sees what it
would see on a free clock with the input changing at the edge: it keeps its
old value, takes the new one, or goes metastable and resolves to either.
Every other flop has its next value equal to its own, so a full, missing or
short pulse leaves it as it was. Afterwards the first-stage term or the stage
term holds the request, both steady well before the next edge, so the next
edges are whole and the sample runs through the second stage as on a free
clock. The outcome is the state before the event (OFF, or RUN unchanged), or
the input seen one edge earlier or later: OFF to SETTLE on pd falling, RUN to
SETTLE with the mask raised on a ready or pd sample, then OFF one edge later
on pd. rst_n falling clears every flop whatever the clock does, and rst_n
rising leaves reset_sync[1] unchanged on a marginal edge because its input,
reset_sync[0], was clear. The state flops never see a marginal edge while
their next value differs from their own, so no short pulse can split a legal
transition into the unused code 01. If 01 arises anyway (an outage that
leaves the flops at random), state_next differs from it, the clock runs, and
the next edge decodes it to OFF with the mask raised throughout.

Hold buffers that leak in the kit's model
-----------------------------------------

The nine dlygate4sd3_1 hold buffers of the third-stage netlist drew 1.42 uA at
ss_cold with the clock stopped, where the Liberty gives them picowatts: the
ss model of that cell's 0.42/0.5 hvt pfet has a negative Pclm and Dsub.
Every cell with a pfet longer than 0.15 um (dlygate4sd2_1, dlygate4sd3_1,
clkdlybuf4s18, 25 and 50, clkinvlp) is now in the flow's DONT_USE_CELLS, and
hold is repaired with three buf_2. ``bash flow/hold_leakage.sh`` simulates
each candidate alone, input low and high, at each Liberty point and at the
project's corners. Liberty and ngspice agree only roughly for any cell (2 to
12 times above the Liberty at the cold points, 14 to 650 times below it at
100 C), and buf_2 stays within that spread and under 0.5 nA everywhere, while
dlygate4sd3_1 at ss lies two to four decades above its Liberty figure:

.. list-table:: Leakage in nA, input low / input high
   :header-rows: 1

   * - Point
     - buf_2, ngspice
     - buf_2, Liberty
     - dlygate4sd3_1, ngspice
     - dlygate4sd3_1, Liberty
   * - tt, 25 C, 1.80 V
     - 0.0085 / 0.0071
     - 0.0031 / 0.0013
     - 0.0095 / 0.0103
     - 0.0039 / 0.0008
   * - ss, -40 C, 1.60 V
     - 0.0053 / 0.0052
     - 0.0007 / 0.0004
     - 14.0 / 14.0
     - 0.0014 / 0.0011
   * - ss, 100 C, 1.60 V
     - 0.0063 / 0.0112
     - 4.1 / 2.9
     - 428.6 / 428.6
     - 4.2 / 2.9
   * - ff, -40 C, 1.95 V
     - 0.0156 / 0.0097
     - 0.0064 / 0.0041
     - 0.0142 / 0.0141
     - 0.0139 / 0.0107
   * - ff, 100 C, 1.95 V
     - 0.41 / 0.20
     - 5.6 (average)
     - 0.23 / 0.10
     - 6.4 / 4.0
   * - ss_cold (ss, 0 C, 1.71 V)
     - 0.0063 / 0.0060
     -
     - 157.8 / 157.8
     -
   * - ff_hot (ff, 85 C, 1.98 V)
     - 0.16 / 0.094
     -
     - 0.100 / 0.057
     -

A plain ngspice run stops in BSIM4's parameter check on the ss bin of
dlygate4sd3_1's pfet, so the script starts ngspice as the benches do. The
power bench now prints the Liberty leakage sum of the routed cells at the
nearest Liberty corner (``power.liberty_leak_na``, ``tools/liberty_leakage.py``)
beside its own figures.

Co-simulated sequencer view
---------------------------

The ramp, lateref, outage, sag_deep and sag_shallow decks hold the macro as
``llano_watch_cosim`` (``spice/llano_watch_cosim.spice``), whose sequencer is
``llano_seq_cosim``. The macro and power decks keep the routed cells on
transistors. ``make cosim``, part of ``make all``, writes the view from the
same Yosys JSON of the routed netlist as the transistor view
(``tools/seq_cosim.py``):

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - build/seq/llano_seq_cosim.spice
     - Subcircuit with the ports of llano_seq: the pin cells on transistors,
       the bridges, the supply monitor and the d_cosim instance
   * - build/seq/llano_seq_cosim.v
     - The rest of the routed netlist as module llano_seq_logic, every cell
       with its power pins
   * - build/seq/llano_seq_cosim.vvp
     - That module compiled by Icarus with the kit's Verilog models

The tool takes as pin cells every cell that an input port drives and the
cell that drives each output port, found by connectivity. In the routed
netlist these are the clock gate on clk, a clkdlybuf4s15_1 on each of rst_n,
pd, bias_ok and ref_ok, and a clkdlybuf4s15_1 driving each of en and mask.
The gate's GATE input and every other net from the logic into a pin cell
leave a dac_bridge at 0 or 1 with 100 ps edges and are scaled by v(vccd),
so they swing to the rail as it ramps or collapses; an unknown leaves at half
the rail. Every net from a pin cell into the logic passes an adc_bridge that
compares it with half of v(vccd) (``%vd`` against a node at half the rail),
with 10 ps of delay. The kit's functional models run with one unit (1 ns) of
delay in each flop and latch and none in the gates, so the zero-delay clock
tree cannot race the data. The bench's own clock source, 1 kOhm and clkbuf_2
stay in front of the clk pin.

An adc_bridge on v(vccd) gives the bit that drives VPWR and VPB of every
cell of the logic, with its threshold at the flops' retention level below.
The kit's UDPs hold a state only while VPWR is 1 (their tables have no row
for VPWR at 0), so every flop and latch goes unknown at the first event with
the rail under the level and stays unknown after the rail returns, until a
reset or a clock with known data. The logic's output ``unknown`` is 1 while
it is powered, rst_n is high at the port, and any of its outputs into the
pin cells has been unknown for more than 100 ns. It reaches the decks as
``xdut.xseq.unknown``, and every co-simulated deck fails on it. The
``cosim_restart`` bench shows the flag at 0 after a reset and after a dip to
0.7 V for 1 us, and at 1 after an outage to 0 V for 1 us with rst_n held
high.

Retention level of the kit's flops
----------------------------------

The retention bench holds a 1 and a 0 in each flop type of the routed
sequencer (dfrtp_1 and dfstp_1), with the data inputs turned over and the
clock low, lowers the rail to a level for 5 us, and brings it back. A
simulation without noise brings every state back even from 0 V, held as
charge on nodes that nothing drives, so a state counts as lost once the cell
no longer drives its output to within 2% of its rail during the dip
(``signoff sim signoff/llano_watch.toml retention --corner CORNER``, about
18 s of CPU at each corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest dip that lost a state
     - Lowest dip that kept all four
   * - tt
     - 0.35 V
     - 0.40 V
   * - ss_cold
     - 0.50 V
     - 0.55 V
   * - ff_hot
     - 0.15 V
     - 0.20 V

The corners carry no parameter that a cell's netlist can read, so the view
uses one level, 0.55 V, the highest of the three (``COSIM_RETAIN`` in
``mk/cosim.mk``). It errs towards unknowns.

Time reversal in d_cosim
------------------------

d_cosim cannot step Icarus back. When Icarus gives an output inside a time
step that has already passed, and the output delay is shorter than that step,
d_cosim cuts the step short at the output. If the solver then rejects the
shortened step, its retry ends before the time Icarus has reached, and the
shim prints ``Error: time reversal ... in Icarus Shim VPI!``, which voids the
run. This was seen at 8.81 us in the held rail at tt with trapezoidal
integration, and at 26.07 us in sag_deep at ss_cold with Gear, device bypass
and the default delay of 1 ns. The co-simulated decks now cap the time step
at 10 ns (the fourth argument of ``tran``) and give the logic's outputs
10 ns of delay (``delay=10n`` on the model), so an output never falls more
than one delay behind the step. The logic's outputs therefore leave 11 ns
after a clock edge reaches it, against about 1 ns for the routed cells on
transistors.

The rst_n pin cell at a low rail
--------------------------------

The first sag_deep run at ss_cold on the co-simulated view failed its
unknown check at 4.06 us, on the power-up ramp. The clkdlybuf4s15_1 on rst_n
passed the POR's low por_ok (13 mV) as 69% of the rail from 0.43 V to 0.69 V
of rail, so the logic, powered from 0.55 V, saw its reset released and held
unknown flops for 0.7 us, until the cell pulled its output down and the
reset cleared them. The outage deck at tt failed the same way on the return
from the 1 us outage. por_ok held por_n low all that time, so nothing left
the macro. The flag now counts an unknown only while rst_n is high at the
port, which still fails a restart without a reset (``cosim_restart``) and
no longer fails the power-up.

Both views of the sequencer compared
------------------------------------

``make views`` runs the outage scenario and a rail held at 1.0 V at tt on
both views (benches outage and outage_routed, held_rail and
held_rail_routed, which share benches/outage.spice and
benches/held_rail.spice) and prints their figures side by side with
``tools/views.py``. The held rail ramped in 10 us to the level and held it
for 60 us in this comparison (30 us since "CI over its time limit"); a
plain ramp and hold does not release the POR in that time, so
the deck starts the POR's capacitor (``xdut.xafe.xpor.ramp``) at the held
rail with ``.ic``, as the slowest ramps leave it. The run with the gated
sequencer and the latch decks' charge tolerance gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Co-simulated
     - Routed cells on transistors
   * - outage: errors; por_n/vdd released after both outages
     - 0; 0.9994, 0.9994
     - 0; 0.9994, 0.9994
   * - outage: highest por_n/vdd while held, 1 us and 8 us outages
     - 1.6e-5, 2.4e-5
     - 6.0e-6, 1.6e-5
   * - outage: lowest por_ok/vdd, 1 us and 8 us outages
     - -2.9e-6, -6.9e-6
     - 1.3e-7, -4.0e-6
   * - held rail at 1.0 V: por_ok release
     - 8.167 us
     - 8.170 us
   * - held rail at 1.0 V: en rises, mask falls
     - 8.845 us, 12.92 us
     - 8.851 us, 12.91 us
   * - held rail at 1.0 V: highest por_n and lowest bod over the rail
     - 1.006, -0.007
     - 1.006, -0.006
   * - held rail at 1.0 V: errors
     - 2
     - 2

The views agree within 6 ns on every edge, and the co-simulated view raised
no unknown output. Both views release por_n on the 1.0 V rail, because the
headroom condition that is to keep the sequencer in SETTLE below a trusted
rail is not in the design yet (slow_ramp on the pending list). An earlier
run on the third-stage netlist, before the gate, agreed as closely.

Device bypass in the co-simulated decks
---------------------------------------

The co-simulated decks run with ``.options bypass=1``, which cuts their CPU
by about a third (sag_deep at tt on the earlier netlist: 196 s against
283 s). It moves the rail at which por_n rises on the sag return by one
100 ns clock period, 2.0 mV at the return's 20 mV/us (sag_deep 1.6739 V with
bypass against 1.6719 V without it and on the routed cells), because por_n
rises when the mask falls at a clock edge. No row reads that figure, and the
ramp's margin moved by 0.27 mV. The transistor view kept bypass off,
because at the default reltol it delayed the release at ss_cold (attempt 1
of the CPU notes); at reltol = 1e-4 the macro and power decks use it (see
"CI over its time limit").

A flop flipped with no clock edge at ff
---------------------------------------

After the whole sequencer was gated, ``make crossings`` gave a wake of
5.95 us at ff, 0 C, 1.98 V (power bench). Saving the sequencer's nets showed
pd_sync_1 falling from 1.98 V to 0.25 V in one accepted 0.15 ns step at
34.1004 us, 0.6 ns before its gated clock rose, with its D input high, and
taking its old value again on the edge. The state flop read pd low on that
edge, so en rose, fell on the next edge and rose again, and a second flip of
the ready synchronisers restarted the count. The same flip at ff_hot had made
the power bench's wake one edge short (2.350 us against 2.446 us at tt). A
latch node that nothing drives cannot move before its clock, so this is the
solver: the default charge tolerance, chgtol = 10 fC, is larger than the
charge on a kit latch's storage node, so the truncation error test did not
see the node flip and kept a step in which Newton had settled the latch in
its other state.

Each fix was tried on the power deck to 42 us at ff, 0 C (one run each, two
or three at a time):

.. list-table::
   :header-rows: 1

   * - Option, with KLU and Gear
     - Newton iterations
     - Wake
   * - none
     - 135520
     - flip, 5.95 us
   * - step at most 10 ns
     - 135415
     - flip
   * - step at most 20 ns
     - 148593
     - no flip
   * - reltol = 1e-4
     - 195734
     - no flip, 2.449 us
   * - trtol = 1
     - 167382
     - no flip, 2.449 us
   * - chgtol = 1e-15
     - 150726
     - no flip, 2.449 us
   * - chgtol = 1e-16
     - 207381
     - no flip, 2.449 us

A step limit only moves the flip, as in "Sequencer flops flipped by the
integration method". chgtol = 1e-15, the cheapest, went into every deck that
holds a kit latch on transistors, and ``make crossings`` then gave 2.449 us
at ff, 0 C, but the first clean-clone CI run with it failed the macro bench
at ss_cold (function, 2 failed checks): por_n was released at 27.4 us
instead of by 26 us. Saving the sequencer's nets over the first 30 us at
ss_cold showed count_4 falling at 24.000 us, before the edge, which
restarted the settle count (por_n at 27.40 us). At the default chgtol the
same 30 us released por_n at 21.60 us, but count_0 still fell and rose
within one edge at 19.50, 19.80 and 20.90 us, so the count took 22 edges
instead of 20. chgtol only moves the flips, as the step limit did.

The macro and power decks, which hold the routed flops on transistors, now
run at reltol = 1e-4, which removed the flip at ff, 0 C above. At
reltol = 1e-4 the same 30 us at ss_cold counted 20 clean edges and released
por_n at 21.40 us. The
co-simulated decks kept chgtol = 1e-15 for the clock gate's latch, their only
latch on transistors, until "CI over its time limit" below; the routed
variants of the views decks (outage_routed and held_rail_routed) still do.

Real-number model against the transistors
-----------------------------------------

The model's falling trip lies 0.9 to 1.3 mV above the front end's on
transistors, and its hysteresis is 27.4 to 27.5 mV against 29.2 to 30.0 mV
(model bench at the three corners). Both come from the comparator's delay.
The model takes it from 20 mV steps (210 to 230 ns at tt), but a rail that
sweeps at 1 mV/us crosses the comparator with almost no overdrive, where it
is slower: on the model bench's 0.1 mV/us input sweep the two crossings lie
0.29 mV apart, about 1.4 us of delay each way. The trip error stays within a
quarter of its 5 mV limit, so the model keeps the step delays, which are
the ones that set the bod delay.

The model's POR is a ramp node that follows the rail with one time
constant once the rail is over the re-arm level. Its release level and time
constant are fitted to the block's release on the 1 ms ramp and its delay
after a step to vdd (4.9 us at tt, 10.6 us at ss_cold, 2.1 us at ff_hot),
and the model then releases at the block's level on the same ramp within
0.1 mV. On a 10 us ramp it releases 4.9 us after the rail reaches 1.80 V at
the tt defaults, which the macro testbench around the model checks against
the 5 us wake limit; the fitted parameters of the other corners are not run
through that testbench.

Slow rail ramps release the POR at a low rail
---------------------------------------------

The POR releases where its diode drop, at the charging current that the
ramp sets, lets the capacitor reach the Schmitt threshold, so a slow ramp
releases it at a low rail. A probe of the front end alone (extracted core,
nominal sample, outside CI) ramped the rail from 0 V to 1.8 V in 2 ms, 0.2 s,
2 s and 20 s, with bench logic in place of the sequencer: en followed
por_ok, and the mask fell 3 us after por_ok, bias_ok and ref_ok were all
high. The POR released at 1.35, 1.01, 0.72 and 0.65 V at tt, 1.47, 1.18,
0.90 and 0.35 V at ss_cold, and 1.12, 1.02, 1.02 and 1.02 V at ff_hot.

At a 1.01 V rail (tt, 0.2 s) the comparator reported a good rail from
0.86 us to 4.58 us after en rose, while the reference ladder's tap fell from
vref towards 0.6 V, and por_n was high for 0.5 us once the mask fell. The
tap starts above the 1.01 V rail, which likely cuts off the reference side
of the pfet input pair; the probe did not look inside the comparator. The same happened at 0.90 V at ss_cold on the 2 s ramp. No other ramp of
the probe, and neither the 10 us ramp of the ramp bench nor the model's
1 ms ramp, showed it. The sequencer's settle count would have to cover
about 4 us, which the 5 us wake limit does not leave, so the fix belongs in
the front end. The headroom flag and the gated rail_ok of the section
"Comparator output at a low rail" are that fix, and the held_rail row shows
it on rails held at 0.9 to 1.5 V.

Crossings
---------

``make crossings`` ran each block's shortest bench once at the five
crossings of the corner ranges, all in one run after the sequencer's clock
gate and the macro and power decks at reltol = 1e-4 (extracted core, the
ladder, POR and deglitch from their schematics, the sequencer's routed cells
on transistors, nominal sample; 8 jobs, outside CI). Every row that those
benches hold was met, and no block stopped working, so no case was added as
a row. The first run of the same target with the gated sequencer missed the
wake at ff, 0 C (5.95 us), which "A flop flipped with no clock edge at ff"
explains. A second run, with chgtol = 1e-15 in the power deck, gave
2.449 us there; the table is the third run's, with the power deck of the
sign-off run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trip, falling
     - Hysteresis
     - bod delay
     - Start-up
     - POR release, re-arm
     - Wake
     - Current, enabled and power-down
     - Sequencer in power-down, clock running
     - Offset, rail
   * - ss, 85 C, 1.71 V, passives high
     - 1.6195 V
     - 29.9 mV
     - 0.68 us
     - 0.27 us
     - 1.249 V, 1.087 V
     - 2.44 us
     - 6.65 uA, 23.6 nA
     - 63 nA
     - 0.94 mV
   * - ff, 0 C, 1.98 V, passives low
     - 1.6198 V
     - 29.5 mV
     - 0.49 us
     - 0.21 us
     - 1.465 V, 1.229 V
     - 2.45 us
     - 9.08 uA, 13.6 nA
     - 82 nA
     - 1.68 mV
   * - ff, 85 C, 1.71 V, passives low
     - 1.6200 V
     - 29.2 mV
     - 0.52 us
     - 0.23 us
     - 1.170 V, 1.048 V
     - 2.44 us
     - 8.80 uA, 21.2 nA
     - 77 nA
     - 1.60 mV
   * - ss, 0 C, 1.71 V, passives low
     - 1.6199 V
     - 29.0 mV
     - 0.49 us
     - 0.23 us
     - 1.496 V, 1.071 V
     - 2.44 us
     - 8.27 uA, 11.4 nA
     - 60 nA
     - 1.16 mV
   * - ff, 85 C, 1.98 V, passives high
     - 1.6199 V
     - 30.0 mV
     - 0.70 us
     - 0.24 us
     - 1.204 V, 1.073 V
     - 2.45 us
     - 7.25 uA, 33.3 nA
     - 101 nA
     - 1.88 mV

The power-down currents are the power bench's window, with the POR's
charging tail. An earlier table of this note mixed runs, and its wake of
1.25 us at ff, 0 C was shorter than the 20-cycle settle count.

Outage at ss_cold after the lockout
-----------------------------------

The first clean-clone run with the low-rail lockout failed the outage row at
ss_cold: after the 1 us outage to 0 V, por_n rose at a 0.86 V rail on the
10 us return. The outage comes 20 us after the rail first reached vdd, so
hold is still at 1.22 V and the ramp at 0.79 V. A probe of the POR alone
(same rail, ss_cold) showed the cause. When the rail collapsed, Msense
shared hold with the sense node and Mdiode drained it, so hold fell to
0.65 V within 0.5 us. dump, charged from hold through the weak Mpup, peaked
at 0.54 V. Mdump then barely conducts at 0 C, so the ramp kept 0.55 V
through the outage and the Schmitt trigger released on the way back up. The
first cut's POR passed the same deck because its clearing device drove dump
straight from hold.

The fix is Mfast, a low-Vt pfet from hold to dump with its gate on the rail,
as in the first cut. It is off while the rail is within 0.3 V of hold and
takes dump to hold at once when the rail collapses. por_ok now falls to 0 on
that outage at every corner (POR alone, 1 us outage 20 us after a 10 us
ramp), and the por bench's release, re-arm and dip figures moved by under
5 mV.

Fall rate and short droops
--------------------------

The re-arm level comes from the discharge current of hold, so it depends on
the fall rate, and a fast droop can re-arm the POR. ``make por-rates`` runs
the POR alone at each corner (benches/por_rates.sp): falls from vdd to
0.5 V at four rates, and three droops with 20 ns edges. A droop re-arms the
POR when por_ok falls to 0. The table gives one run of the target with
Mfast in place.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - Re-arm, 1 mV/us
     - 0.994 V
     - 1.167 V
     - 1.004 V
   * - Re-arm, 10 mV/us
     - 1.184 V
     - 1.075 V
     - 1.047 V
   * - Re-arm, 100 mV/us
     - 1.319 V
     - 0.967 V
     - 1.275 V
   * - Re-arm, 1000 mV/us
     - 1.188 V
     - 0.836 V
     - 1.677 V
   * - Droop to 1.6 V, 20 ns
     - held
     - held
     - re-armed
   * - Droop to 1.5 V, 100 ns
     - held
     - held
     - re-armed
   * - Droop to 1.3 V, 1 us
     - re-armed
     - held
     - re-armed

At ff_hot hold sits 0.32 V under the rail. A droop of 0.38 V in 20 ns turns
Msense on hard, and the mirrored pulse takes level from 1.17 V to 0.24 V,
so dump rises and the ramp is emptied. Three attempts on the fall rate and
the droops failed (same runs, POR alone):

1. A skewed level inverter (Mpup 0.42/4, Mpdn 1/0.5), to lower its
   threshold. The droops still re-armed it at ff_hot, and the 10 mV/us
   re-arm fell to 0.94 V there.
2. A ratioed detector in place of the sense mirror: the low-Vt pfet from
   hold against an nfet with its gate on the rail, over one or two nfet
   diodes. With one diode every droop but the 1 us one at ff_hot was held,
   but the 10 mV/us re-arm was 0.90 to 0.97 V at tt and ss_cold and 0.67 V
   at ff_hot. With two diodes the pull-down lost to the pfet's leakage at
   ff_hot, and the release moved to 1.48 V.
3. A MIM capacitor on level (0.4 or 0.8 pF) with the mirror at six times,
   to filter the droop pulse. The 20 ns droop was then held at ff_hot, but
   the capacitor's own discharge opposes the sense current on a slow fall,
   and the 10 mV/us re-arm fell to 0.88 V (0.2 pF) and 0.69 V (0.4 pF) at
   ss_cold.

An absolute level that holds at every rate needs a detector with a bias
current of its own, which the POR's budget of leakage only does not allow.
The rate and droop misses stay on the pending list.

The split re-arm below replaces this detector. The table and the three
attempts above describe the circuit before the split.

POR re-arm split in two
-----------------------

The old re-arm reacted to the discharge current of hold, which sits a few
hundred millivolts under the rail's peak, so it read a fast fall, not a
level, and droops inside the operating range re-armed the POR at ff_hot. The
re-arm is now split in two.

The collapse detector in llano_por has no bias. An lvt pfet (4/0.5) from
hold, with its gate on the rail, works against a long nfet (0.42/8) whose
gate is also on the rail, and their common drain drives the existing dump
devices. The pfet wins only when the rail has fallen far below hold faster
than hold can follow through the pfet, so it reads a collapse and draws no
current in any state. hold sits 0.24 V (tt), 0.32 V (ss_cold) and 0.25 V
(ff_hot) under a 1.98 V rail. A probe of the POR alone (four sizes of the
pair, outside CI) set the sizes:

.. list-table::
   :header-rows: 1

   * - Case, from 1.98 V
     - tt
     - ss_cold
     - ff_hot
   * - Droops to 1.71 V, 2 ns edges for 500 ns and 5 us, 5 ns edges for 100 ns
     - held
     - held
     - held
   * - Fall in 10 ns to 1.1 V, held 1 us
     - held
     - held
     - held
   * - Fall in 10 ns to 1.0 V, held 1 us
     - re-armed
     - held
     - re-armed
   * - Outage, 100 ns fall
     - re-armed
     - re-armed
     - re-armed
   * - Fall at 1 V/us, rail at re-arm
     - 0.68 V
     - 0.74 V
     - 0.61 V

The detector therefore fires on a fall of about 1 V, not the 0.6 V first
planned, because hold already sits up to 0.32 V under the rail. A fall that
stops above 1.0 V is left to the lockout, and in power-down, where the
lockout is disarmed, the flops keep their state down to 0.55 V. On a slow
fall with the lockout disarmed, hold follows the rail down, and the detector
fires only near the bottom: 0.40 V at tt and 0.48 V at ss_cold on the model
bench's 10 mV/us fall, while at ff_hot por_ok follows the rail to 0 V
(model bench, POR alone). The return from such a fall was not run.

The lockout in llano_lock is biased from llano_bias. Two replicas of one
half of the comparator (a tail unit on pbias, an lvt pair device at vrefd)
each feed a tap node against nfet sinks on a local nbias, which a third
pfet unit sets: nine tenths of a unit for the headroom tap and eight tenths
for the lockout tap. The headroom flag gates bias_ok. A latch that bias_ok
sets and en low clears arms the lockout, so it is armed only once the
headroom has been met in the current SETTLE, and en falling ends rearm at
once, before the bias and the taps fall back to their default. rearm empties
the POR capacitor, pulls release_n up and por_ok low. The section "Headroom flag on a
good rail" replaces the two taps described here.

Comparator headroom and the two taps
------------------------------------

The comparator needs its tail saturated: the tail node sits at 1.011 V (tt),
1.136 V (ss_cold) and 0.836 V (ff_hot) with both inputs at 0.600 V, and the
tail's Vds,sat is 0.120, 0.106 and 0.149 V, so it needs a rail of 1.131,
1.242 and 0.985 V (schematic core, probe outside CI). The replica runs at
about ten times the pair's current density, so its Vsg, and with it the
level, sits above that need. The por bench (front end armed, 10 mV/us fall)
gives:

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - ss_cold
     - ff_hot
   * - Comparator need
     - 1.131 V
     - 1.242 V
     - 0.985 V
   * - Headroom level (bias_ok falls)
     - 1.317 V
     - 1.439 V
     - 1.145 V
   * - Lockout level (por_ok falls)
     - 1.261 V
     - 1.384 V
     - 1.031 V
   * - POR release, 1 ms ramp
     - 1.401 V
     - 1.514 V
     - 1.172 V

The headroom level is 186, 197 and 160 mV over the need, and at least 181 mV
under the falling trip. The lockout is at least 1.0 V and 139, 130 and
141 mV under the release.

Four designs of the lockout failed on the way (probes of the POR, the lock
block and the schematic core, outside CI):

1. The first flags defaulted to a low rail through 0.42/15 pfets with their
   gates on vss. Each drew about 0.5 uA, more than the 0.2 uA reference it
   was meant to lose to, and both flags read a low rail at every rail. The
   default now comes from bias_in through an inverter.
2. With the replica's current mirrored into taps against pfet references on
   pbias, the lockout fell below 1.0 V at tt on a 10 mV/us fall: the tap
   node moved only slowly with the rail, and the POR's Schmitt trigger,
   whose pfets are weak at a 1 V rail, took 0.4 to 7 us to flip once the
   capacitor was empty. rearm now also pulls release_n up and por_ok low.
3. The same taps read a good rail on falls of 100 and 1000 mV/us at ff_hot:
   pbias lags a fast fall, every pfet on it loses current together, and the
   ratio that the taps compare holds. Shorter mirror devices did not help
   (L = 1 and 2 um against 4 um). The taps now compare the replica's current
   against nfet sinks referred to vss, which hold during the fall, so a fast
   fall reads as a low rail.
4. That circuit still misses the fastest rates at ff_hot (below), which
   stays on the pending list.

``make por-rates`` runs the front end armed as in RUN, and the POR alone, on
falls of 1, 10, 100 and 1000 mV/us (one run at each corner of the circuit
before the output gate of the next section, which does not touch the POR or
the taps):

.. list-table::
   :header-rows: 1

   * - Fall rate
     - tt, lockout
     - ss_cold, lockout
     - ff_hot, lockout
   * - 1 mV/us
     - 1.263 V
     - 1.386 V
     - 1.030 V
   * - 10 mV/us
     - 1.260 V
     - 1.382 V
     - 1.025 V
   * - 100 mV/us
     - 1.236 V
     - 1.358 V
     - 0.988 V
   * - 1000 mV/us
     - 1.094 V
     - 1.204 V
     - 0.597 V
   * - Window (1.0 V to release less 0.1 V)
     - 1.0 to 1.301 V
     - 1.0 to 1.414 V
     - 1.0 to 1.072 V

At 1000 mV/us at ff_hot por_ok falls only when the collapse detector fires.
The outages of 10, 50 and 200 ns at 0 V re-arm the POR alone at every corner.

These levels and rates are those of the taps before the section "Headroom
flag on a good rail", which gives the present taps and their levels.

Comparator output at a low rail
-------------------------------

With en rising on a rail held at 0.9 to 1.5 V and the reference tap settling
from vref, the comparator reported a good rail at every level and corner: at
tt for 0.4 us at 1.5 V and for 21 us at 0.9 V (failsafe bench, circuit
before the gate). From 1.1 V up it does so while vrefd lies above the rail
less the pair's Vsg, and at 1.0 V and under the tail has no headroom even
once vrefd has settled. The first stage's large pair builds d1 more slowly
than the second stage's loads pull o2 up. The comparator is part of the
drawn core, so the front end now passes rail_ok on only while the lock
block's bias_ok is high, which needs both bias current and headroom. The
headroom replica's gate is on vrefd as well, so the flag stays low while the
tap is above the rail less the replica's Vsg. With the gate in a probe of
the failsafe deck, rail_ok stayed under 0.0004 of the rail at every held
level and corner.

This also removes the slow-ramp failure of an earlier section: on a 0.2 s ramp the POR still
releases near 1.0 V, but bias_ok stays low under the headroom level, so the
sequencer holds SETTLE with the mask raised, and rail_ok stays low.

The enable kick of the low-rail lockout section is gone with the gate: with
en following por_ok through a bench buffer alone, on rails held at 1.25,
1.33 and 1.40 V with the POR capacitor started at the rail, rail_ok stayed
under 3e-6 of the rail at every corner (probe of the front end, outside CI),
because rail_ok passes only once bias_ok has risen, at least 0.5 us after en.

Range droops
------------

The droop decks first put their droops 0.5 us apart and passed at ff_hot on
the old POR. A droop pulls hold down, and hold takes several microseconds to
recover, so a droop that followed another was held where the same droop
alone re-armed the POR (front end alone, ff_hot). The first droop of the
power-down deck also came 4 us after the ramp, while hold was still
settling. Every droop deck now starts at 20 us and leaves at least 8 us
between droops, so the whole-macro deck in RUN is split into one run an edge.
On the old POR the short bench then failed at ff_hot for every hold of
100 ns or longer, in RUN and in power-down, which is wider than the two cases
that the plan names. In power-down a re-armed POR added about 2.2 us to the
wake (4.71 us at ff_hot), still under the 5 us limit, so only the short
bench's power-down front end catches a re-arm there.

The wake grew from 2.51 us to 3.11 to 3.51 us with the lock block, because
the sequencer's settle count now starts when the headroom flag rises, after
the sink bias nbias has charged (range_droop_pd, one run at each corner on
the first lock block).

Tap readers draw current in RUN
-------------------------------

The clean-clone run of commit 5b39987 gave an analog supply current of
8.91 uA at tt and 16.0 uA at ff_hot, against 7.40 and 9.68 uA before the
lock block (power bench). A probe of the block alone at the corner's rail
(outside CI) gave 1.51 uA at tt and 6.32 uA at ff_hot. In RUN each tap node
sits near 0.77 V, the top of its swing, where the reader's 0.42/0.5 pfet is
already on at a 1.8 to 1.98 V rail, so both reader devices conduct. With
0.42/8 reader pfets the same probe gave 0.57 and 0.84 uA, with bias_ok still
high. The present lock block has no such readers (section "Headroom flag
on a good rail").

Held rails and fast outages
---------------------------

The held-rail deck starts the POR capacitor at the held rail with an
initial condition, because a 10 us ramp alone leaves it short of the release.
The rail is still at 0 V at the start, so the discharge pfet takes the
capacitor down at once to about 0.65 V (tt) to 0.71 V (ss_cold). That charge
still releases the POR on the ramp, at 0.64 to 0.94 V of rail over the
corners, and the deck checks that por_ok is released and stays released.
bod is judged once it has first reached 0.95 of the rail, because the
deglitch's output reaches the rail only at about 0.56 V (ff_hot), 0.76 V
(tt) and 0.88 to 0.90 V (ss_cold); a fixed 0.8 V start failed at ss_cold.

On the circuit before the split re-arm, por_n was released on rails held at
0.9 and 1.0 V at tt and at 0.9 V at ff_hot. With the lock block and the
output gate every level passed at tt, and 1.0 and 1.5 V at ss_cold and
ff_hot (held_rail runs of the held-rail worktree on commit 00d1af2).

The outage deck gained a 1 us outage falling in 5 ns, and every outage now
checks that the POR re-arms, that en is low and the mask high from a 1.0 V
rail on the return until por_ok releases, and that por_n is back within 5 us
of that release. The wake is timed from the POR's release, because the POR
itself takes 3 us (tt) to 8.7 us (ss_cold) after the rail is back. A 0.8 V
start of the OFF window failed at ss_cold, where the mask's pin cell had not
yet reached the rail. The wake after an outage is 3.36 to 3.46 us.

The failsafe deck now holds seven front ends, and its CPU time went from
7.6 s to 134 s at tt. Trapezoidal integration would save a quarter of that
but moved rail_ok's highest ratio by up to 7% of the rail, so it is not used.

Headroom flag on a good rail
----------------------------

The range_held row and the trip bench's held rails (commit 0951ec7, one
``signoff sim`` run of each at the three corners) showed the headroom flag
reading a low rail on a good one. range_held failed at ss_cold on a 1.98 V
rail at 0 and 27 C and on 1.80, 1.90 and 1.98 V at 85 C: bias_ok stayed low
after the power-up and bod stayed at the rail. In the trip bench bod stayed
high on a 1.98 V rail in 15, 16 and 12 of 30 mismatch samples (tt, ss_cold,
ff_hot) and on a 1.71 V rail in 12 of 30 at each corner, and 35 of the 90
samples gave no trip.

The cause was the tap node, not the rail. th settled where the 0.42/2
sinks' output conductance balanced the replica, 0.70 V at ss, 85 C, where
the inverter reader on vdd, whose threshold rises with the rail and the
temperature, read it as low from a 1.80 V rail. With th held at 0.5 V
(probe of the front end, outside CI, 30 samples at tt) the headroom tap's
current margin was 10.8% with a sigma of 7.8%, and the lockout's 25.2% with
8.1%. One of those samples read tl as a low rail at 1.71 V, so its lockout
emptied the POR in RUN.

Four designs failed on the way (probes of the front end, outside CI):

1. Long sinks (0.84/8), 1.68/16 pfet units and an nfet reader on each tap
   let th settle far above the new reader's threshold (1.0 to 1.56 V on a
   1.71 V rail at tt) and cut the margin's sigma to 2.7%, the pfet units'
   mismatch having dominated. But the flags then fell
   only once the tail had lost the whole margin, which the tail reaches
   about 150 mV lower than the first percent of loss: headroom 1.133,
   1.270 and 0.932 V and lockout 1.037, 1.230 and 0.807 V (por bench).
   The replica's current density sets the level, so the replicas were made
   denser (0.42/10 and 0.42/5).
2. With both taps on the larger nbias (26 units), nbias took 2.5 to 5 us
   to charge after en, and th rose with nothing against it meanwhile: on
   rails held at 1.0 to 1.3 V bias_ok rose 1 to 9 us after en and stayed
   high for 2.5 to 12 us. At power-up h and l also fell together, and in
   one run with a 20 ns time step the arm latch set while l was still
   high, so rearm emptied the POR at each release, in a loop.
3. A ready detector (twelve sink units against a pfet unit) that held both
   taps low until nbias had charged, with a kick current into nbias, ended
   the false bias_ok. But the kick overshot nbias by 25 to 130 mV, which
   then settles with C/gm of about 0.7 us, so bias_ok came 3.3 to 5.0 us
   after en, against 0.8 to 1.1 us before, and the wake would have passed
   5 us.
4. Once tl settled near a rail, a plain inverter could read it, and it
   fired the lockout earlier on fast falls (0.866 V at tt and 0.761 V at
   ff_hot on a 1000 mV/us fall, against 0.672 V and no lockout before the
   collapse detector with the nfet reader below; probe). But on the por bench's sag to 0.8 V in 2 us it fired near
   1.0 V at tt, en then ended rearm while the rail was still falling, and
   por_ok rose back to 0.32 of the 0.8 V rail, over the 0.3 that
   por_reset allows, because the POR's output stage holds por_ok only
   weakly at that rail. The nfet reader fires later on that sag, and
   por_reset is met at every corner with it, at 0.12, 0.02 and 0.26 of
   the rail.

The headroom tap now compares currents on the nfet side. Five 1.68/16 pfet
tail units feed a 2.1/10 lvt replica into a 1.68/16 nfet mirror, whose
output h works against four 1.68/16 pfet reference units on pbias. h
swings from rail to rail and starts high, a low rail, until the replica's
own current has charged the mirror, and bias_ok now rises 0.98, 1.21 and
0.76 us after en on a 1.8 V rail. The lockout tap stays on nbias, which
holds during a fast fall, with 1.68/16 pfet units, 0.84/8 sinks, a 0.42/5.5
replica and an nfet reader of four times a sink unit's W/L against a pfet
unit, which flips near nbias, far from both rails that tl settles to. Its
start-up race is harmless, because arm needs bias_ok, and arm now also
needs the lockout's good reading, so it never sets while l would fire
rearm. With the taps held at 0.5 V (same probe, 30 samples at each
corner) the headroom margin is 23.8, 23.3 and 24.1% with a sigma of 1.8,
2.1 and 1.5%, and the lockout's 24.4, 24.6 and 24.0% with 3.1, 3.4 and
2.6%.

The por bench (``signoff sim`` of commit b56f3c3) gives:

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - ss_cold
     - ff_hot
   * - Comparator need
     - 1.131 V
     - 1.242 V
     - 0.985 V
   * - Headroom level (bias_ok falls)
     - 1.357 V
     - 1.448 V
     - 1.248 V
   * - Lockout level (por_ok falls)
     - 1.251 V
     - 1.369 V
     - 1.048 V
   * - POR release, 1 ms ramp
     - 1.401 V
     - 1.514 V
     - 1.172 V

The headroom level is 225, 206 and 263 mV over the need and at least
172 mV under the falling trip. The lockout is at least 1.0 V and 150, 145
and 124 mV under the release, and the sag to 0.8 V in 2 us now resets the
POR at ff_hot too (por_ok at 0.26 of the rail 1 us after the rail reaches
0.8 V, against 0.3). The same run gave range_held 0 failures in 36 runs,
trip_held 0 in 90 samples and trip_fall 1.6096 to 1.6309 V for the mean
and 3 sigma over the three corners. With a ninth lockout sink unit (the
fault lock_sink_count) the lockout rises to 1.143 V at ff_hot, over its
1.072 V ceiling.

The power bench (``signoff sim`` of commit b56f3c3) gives a wake of 3.35,
3.74 and 3.05 us and an analog current, enabled, of 8.17, 6.77 and
10.69 uA (tt, ss_cold, ff_hot), against 8.91, 6.75 and 16.0 uA with the
inverter readers: the taps no longer hold a reader in its transition.
range_droop_run and range_droop_pd, which failed at ss_cold on a 1.98 V
rail, now pass there (worst wake after a droop in power-down 3.51 us).

``make por-rates`` on commit b56f3c3 (front end armed, one run at each
corner) gives the lockout against the fall rate:

.. list-table::
   :header-rows: 1

   * - Fall rate
     - tt, lockout
     - ss_cold, lockout
     - ff_hot, lockout
   * - 1 mV/us
     - 1.271 V
     - 1.392 V
     - 1.050 V
   * - 10 mV/us
     - 1.249 V
     - 1.368 V
     - 1.042 V
   * - 100 mV/us
     - 1.159 V
     - 1.270 V
     - 0.993 V
   * - 1000 mV/us
     - 0.678 V
     - 0.688 V
     - 0.599 V
   * - Window (1.0 V to release less 0.1 V)
     - 1.0 to 1.301 V
     - 1.0 to 1.414 V
     - 1.0 to 1.072 V

At 1000 mV/us at every corner por_ok falls only when the collapse detector
fires (0.681, 0.690 and 0.609 V). With the taps before this section the
lockout met 1000 mV/us at tt and ss_cold (1.094 and 1.204 V). On a fall of
1000 mV/us at tt pbias falls faster than the rail (probe: pbias 0.20 V on
a 1.30 V rail, against 0.69 V on 1.80 V), so the tail units carry more
current, not less, and tl stays high until the replica's source collapses
near 1.1 V; the sinks then take tl down in about 0.2 us. The fast-fall
misses stay on the pending list.

CI over its time limit
----------------------

The CI run of commit 50536f0 did not finish within CI's 7,200 s. The
machine that runs CI now is slower than the one of the earlier CI figures:
the tree of commit 9d02040, built and run again here, took 485 s for the
ramp deck at tt, against 156 to 191 s in its own clean-clone run. The lock
block and the split POR cost less than the growth between runs suggested.
Probes at tt on this machine, each with three to five other runs beside it:

.. list-table::
   :header-rows: 1

   * - Probe
     - Present circuit
     - Lock block as an ideal stub, POR of 9d02040
   * - ramp deck, 59 us: CPU; time points; Newton iterations
     - 531 s; 99,845; 334,041
     - 417 s; 99,541; 332,884
   * - macro deck, first 40 us: CPU; time points
     - 1323 s; 48,241
     - 1172 s; 47,498

The new blocks add 13 to 27% to each Newton iteration and leave the time
points where they were. The rest is the clock: with the bench clock held at
0 V (measurement only) the ramp deck's first 15 us took 11.4 s against
129 s, so 91% of a co-simulated deck's CPU goes into the clock's edges.
Each edge took about 66 accepted time points at chgtol = 1e-15. At the
default chgtol it took about 40, at steps of 5 to 40 ps: some 24 while the
clkbuf_2's output switches, and 15 while the step grows again after the
source's breakpoint at the end of its 1 ns edge.

The co-simulated decks had chgtol = 1e-15, kept for the clock gate's latch,
which is their only latch on transistors. It costs 40% (ramp deck, first
15 us: 129 s and 22,789 time points against 78 s and 13,070 at the default
10 fC; trapezoidal integration gave 10,578 points and no further saving).
The co-simulated decks now keep the default. A stray flip of the gate's
latch cannot corrupt the sequencer: a pulse that the request did not ask
for clocks every flop with its own value, and a lost pulse delays the
sequencer by one clock period. On the ramp deck at tt the rising trip moved
by 0.1 mV (1.65095 to 1.65085 V) and the first por_n rise not at all. The
routed variants of the views decks keep chgtol = 1e-15, because they hold
the routed flops on transistors.

Runs of the co-simulated rows at the default charge tolerance (one
``signoff sim`` run each, with four to nine other runs beside them):

.. list-table::
   :header-rows: 1

   * - Run
     - Figures
     - CPU
   * - held_rail, tt, 1.0 V
     - 0 errors; por_ok 8.1712 us, en 8.8447 us (8.1715 and 8.8455 us at
       chgtol = 1e-15)
     - 426 s (791 s at chgtol = 1e-15)
   * - outage, ss_cold
     - 0 errors; wakes 3.364, 3.464 and 3.359 us
     - 895 s
   * - sag_deep, ss_cold
     - 0 errors; por_n rises at 1.7098 V
     - 703 s
   * - late_reference, ss_cold, three levels
     - 0 errors at each
     - 329 to 381 s
   * - range_droop_pd, ff_hot
     - wake 3.107 us
     - 379 s

The power deck now also bypasses settled devices. At reltol = 1e-4 the
wake did not move (3.3456, 3.7407 and 3.0503 us at tt, ss_cold and ff_hot,
with and without bypass), and the currents moved by at most 0.6%
(power-down 16.845 to 16.886 nA at tt, 15.839 to 15.879 nA at ff_hot;
sequencer with the clock stopped 0.745 to 0.750 nA at ss_cold). The runs
with bypass took 1,858 to 1,940 s, one at each corner with four other runs
beside them; those without it, on commit b56f3c3, were not timed under a
known load. Bypass took 18% off the macro deck's first 10 us at tt (230 s
against 282 s, the same 7,710 time points and 29,110 iterations). Whole
macro runs with it at ss_cold and ff_hot had not ended after 65 minutes of
CPU, most of it beside eight to ten other runs, and were stopped. In the
clean-clone run of commit b39bcae the macro without bypass took more than
86 minutes at every corner under a full load, which made it the longest
path of CI (5,388 to 5,554 s), so the macro deck now bypasses settled
devices as well. At reltol = 1e-4 the power deck's wake at ss_cold, which
rests on the same settle count as the macro's release by 26 us, did not
move with bypass, and the macro's first 28 us at ss_cold with bypass
released por_n at 22.70 us with bod low at 26 us (875 s of CPU beside the
CI run's last nine runs). The macro's first 68 us with bypass at tt and
ff_hot, with every check up to the wake at vdd (release, no trip above
1.65 V, brown-out at 1.55 V, recovery, power-down and wake), passed with 0
errors; its wakes near the trip, from 68 us on, and the whole scenario at
ss_cold were not run with bypass before it went into CI.

The held-rail runs now hold each level for 30 us after the 10 us ramp, not
60 us, because their 18 runs were the largest share of CI's CPU. Every event
of the scenario comes by 13 us: por_ok releases during the ramp and en rises
within 0.7 us of it, and on a rail above the headroom level the mask falls
about 6 us later (tt, 1.5 V: por_ok 5.63 us, en 6.23 us, mask 12.01 us;
ss_cold, 0.9 V: por_ok 10.10 us, en never). The checks therefore still
cover at least 27 us after the last event, and the two runs above, at
40 us, passed with 0 errors (268 and 425 s of CPU beside a CI run).

The clean-clone run of commit b39bcae (default chgtol in the co-simulated
decks, bypass in the power deck, 60 us held rails, no bypass in the macro)
ended in SIGNOFF PASS for both configurations after 7,484 s, with short
probes of about 1,500 core-seconds beside it. Its run folders give these
wall times, each run with eight or more runs beside it:

.. list-table::
   :header-rows: 1

   * - Runs
     - Wall time, each
     - Sum
   * - macro, 3
     - 5,388 to 5,554 s
     - 16,476 s
   * - power, 3
     - 1,885 to 1,971 s
     - 5,749 s
   * - co-simulated whole-macro runs, 51
     - 289 s (late_reference) to 1,049 s (outage)
     - 25,356 s
   * - trip, 93
     - 24 to 58 s
     - 3,405 s
   * - other front-end and core runs
     - 4 to 226 s
     - about 2,800 s

The spec runs ended at 7,094 s and the planted faults then took 389 s, with
most cores idle. The two commits after that run (held rails of 30 us, bypass
in the macro) were made because 7,484 s is over CI's limit; they were not
run through a whole CI run here, and ci_time stays on the pending list.
