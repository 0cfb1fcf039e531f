# llano-watch

llano-watch is a brown-out and power-on-reset hard macro for the 1.8 V core
rail of a SKY130 optical-transceiver chip. It holds the CDR and the laser
driver in reset before a sagging rail corrupts them. Its falling trip point is
1.620 V untrimmed, with about 29 mV of hysteresis, and it never trips inside
the 1.71 to 1.98 V operating range. A power-down input stops every analog
path, and a wake-up sequencer brings the macro back to a valid output.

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
comparator's output to brown-out whenever its bias or headroom is missing; and
a missing reference clears ref_ok. Because the rail and the reference are
divided by one unit resistor, process and temperature cancel in the ratio and
the trip point needs no trim.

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

Every figure below is from the schematic netlists (leaves netlisted by xschem,
sequencer as the placed and routed kit cells) in ngspice, made by `signoff run
signoff/llano_watch.toml`; no figure is extracted or from a model yet. The
limits are the specification's.

All figures are from one run, made from commit 19e040a on a clean clone by
`.ci/run` on 2026-12-25. The mismatch figures come from 30 fixed-seed
samples at each corner. The "From" column gives the netlist
behind each figure.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| function_tt, function: failed checks of the whole-macro scenario | 0 | 0 | 0 | 0 | schematic |
| trip_fall: falling trip, nominal | 1.590 to 1.650 V | 1.6226 V | 1.6228 V | 1.6321 V | schematic |
| trip_fall: mean and sigma of 30 samples | mean +-3 sigma within 1.590 to 1.650 V | 1.6239 V, 3.2 mV | 1.6239 V, 3.3 mV | 1.6333 V, 3.2 mV | schematic |
| hysteresis, nominal | 20 to 40 mV | 29.2 mV | 28.7 mV | 28.9 mV | schematic |
| bod_delay: 1.70 to 1.55 V step | at most 1 us | 0.43 us | 0.50 us | 0.37 us | schematic |
| por_ramp: first por_n rise less rising trip, 10 us ramp | at least 0 mV | 147 mV | 57 mV | 318 mV | schematic |
| wake: pd falling to a valid bod | at most 5 us | 2.35 us | 2.44 us | 2.45 us | schematic |
| supply_current: analog, enabled | at most 20 uA (tt) | 7.40 uA | 6.13 uA | 9.68 uA | schematic |
| pd_current: analog, power-down | at most 200 nA (ff_hot) | 16.4 nA | 18.4 nA | 15.1 nA | schematic |
| pd_sequencer: sequencer in power-down, clock running | reported | 2.91 uA | 2.92 uA | 4.25 uA | kit cells |
| offset: comparator, referred to the rail, sigma of 30 samples (stretch) | at most 3 mV | 3.07 mV (missed) | | | schematic |
| bias_startup: settling after a ramp and after enable | at most 2 us | 0.20 us | 0.23 us | 0.19 us | schematic |
| seq_bench: failed checks of the sequencer testbench | 0 | 0 of 63 | | | RTL |
| flow: violations; worst slack at slow and fast corners | 0; at least 0 ns | 0; 0.622 ns, 0.161 ns | | | routed |
| por_reset: failed checks; release rail on a 1 ms ramp, reset after a dip to 0.4 V (own row) | 0; above 1.1 V | 0; 1.40 V | 0; 1.51 V | 0; 1.17 V | schematic |
| op_saturation: worst vds - vdsat of the devices that must saturate (own row) | at least 0 mV | 236 mV | 360 mV | 50 mV | schematic |
| failsafe: rail_ok with bias forced off and on a slow ramp from 0.8 V (own row) | 0 errors | 1 (missed) | 1 (missed) | 0 | schematic |
| late_reference, outage: failed checks (own rows) | 0 | 0, 0 | 0, 0 | 0, 0 | schematic |
| trip_fall and bod_delay on the extracted core; model_trip; por_ramp_model | | not run: no layout and no model yet | | | |

The full list of what is not met or not built yet is `signoff/pending`, which
CI prints.

## Using it

You need the tools of the chip machine (ngspice, xschem, Yosys, Icarus
Verilog, the sky130A kit under `PDK_ROOT`) and the sign-off command
`signoff`, which judges every figure against the specification. Only a run
that ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that
failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | Builds the netlists and runs the whole macro at typical, printing its trip points, bod delay, wake-up time and currents |
| `make test` | Builds everything from source, runs the unit tests and the sequencer testbench, then `signoff run signoff/llano_watch.toml` |
| `make op` | Operating points of the core at the three corners and at a 1.55 V rail at ss_cold |

On a fresh machine, `make sim` and `make test` do all the set-up that they
need; `.ci/run` installs the packages first and then calls `make test`.
The tools need OpenROAD-flow-scripts in `FLOW_HOME` too, for the sequencer's
place and route.

Expect `make test` to take about an hour on 8 cores (53 minutes in the run
that the results name, 51 of them in `signoff run`). Five benches simulate the
sequencer's routed cells as transistors with a 10 MHz clock; in that run they
took 10 to 33 minutes each, the longest being the whole-macro scenario at
ff_hot. That is well over the 30 minutes that the specification aims CI at.
`make sim` runs its five benches one after another at tt; in that run the same
benches took 27 (macro), 17 (ramp) and 11 (power) minutes, and under a minute
each for trip and step, so expect about an hour.

## Layout of the sources

| Folder | Content |
|---|---|
| `xschem/` | Leaf schematics and symbols: llano_bias, llano_ladder, llano_cmp, llano_por, llano_dgl |
| `spice/` | Levels above, in SPICE: llano_core, llano_afe, llano_watch |
| `rtl/` | The sequencer in SystemVerilog |
| `flow/`, `mk/` | The sequencer's place-and-route configuration and script, and the make rules that turn its routed netlist into kit cells |
| `benches/` | ngspice decks of every row, and the bench fixtures |
| `tools/` | The operating-point tool, the sequencer's netlist writer, and the summary scripts |
| `tests/` | The sequencer testbench, the operating-point tool's test cases, and the planted faults (`tests/faults/`) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The design review and the design notes |
