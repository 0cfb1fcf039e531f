* Bench fixtures
* Every bench cell runs from the bench supply vb, which copies the rail,
* so the macro's own supply pins carry only the macro's current.

* Output load: next stage and its wire
.subckt bench_load out vb vss
xbuf out vss vss vb vb next sky130_fd_sc_hd__buf_4
cload out vss 100f
.ends bench_load

* Logic drive: 1 kOhm source impedance into a kit buffer
.subckt bench_drive src out vb vss
rsrc src in 1k
xbuf in vss vss vb vb out sky130_fd_sc_hd__buf_2
.ends bench_drive

* Clock: 10 MHz, 1 ns edges, 1 kOhm into a clock buffer
.subckt bench_clock clk vb vss
vclk src vss pulse(0 1.8 0 1n 1n 49n 100n)
rsrc src in 1k
xbuf in vss vss vb vb clk sky130_fd_sc_hd__clkbuf_2
.ends bench_clock

* Reference: exact source through 1 kOhm
.subckt bench_reference vref vss level=1.2
vsrc src vss {level}
rsrc src vref 1k
.ends bench_reference
