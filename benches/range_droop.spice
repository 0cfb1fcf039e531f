* Whole-macro setup of the range droop decks
* The deck that includes this file drives the rail at nrail and the
* power-down request at npd.
.options klu

* Bypass settled devices: with the flops in Icarus only the clock chain moves
* at each edge. Trapezoidal integration is not used, because before the 10 ns
* step cap its rejected steps took the solver back behind Icarus, which
* cannot step back.
.options bypass=1

* rail, sequencer supply and bench supply
* The rail is a PWL source, so its 2 ns edges are breakpoints of the solver.
rrail nrail vdd 1
bccd nccd 0 v = v(nrail)
rccd nccd vccd 1
bbench vb 0 v = v(nrail)

xpd npd pd vb 0 bench_drive
xclk clk vb 0 bench_clock
xref vref 0 bench_reference level={vref}

xdut vdd vccd 0 vref clk pd por_n bod llano_watch_cosim
xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load
