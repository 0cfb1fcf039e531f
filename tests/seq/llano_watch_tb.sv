// Macro testbench around the real-number model

`timescale 1ns/1ps

// Edge times of one signal
module llano_watch_edges (
  input logic signal,
  input real  vdd
);

  int  rises;
  int  falls;
  real first_rise;
  real first_rise_vdd;
  real last_rise;
  real first_fall;
  real first_fall_vdd;
  real last_fall;

  task automatic clear();
    rises = 0;
    falls = 0;
    first_rise = -1.0;
    first_rise_vdd = -1.0;
    last_rise = -1.0;
    first_fall = -1.0;
    first_fall_vdd = -1.0;
    last_fall = -1.0;
  endtask

  initial clear();

  always @(posedge signal) begin
    if (rises == 0) begin
      first_rise = $realtime;
      first_rise_vdd = vdd;
    end
    last_rise = $realtime;
    rises++;
  end

  always @(negedge signal) begin
    if (falls == 0) begin
      first_fall = $realtime;
      first_fall_vdd = vdd;
    end
    last_fall = $realtime;
    falls++;
  end

endmodule

module llano_watch_tb;

  localparam real PERIOD = 100.0;
  localparam real VDD = 1.8;
  localparam real VREF_SOURCE = 1.2;
  localparam real REF_SOURCE_OHM = 1000.0;
  localparam real REF_LOAD_OHM = 1.2e6;

  // Limits on the outputs, in ns
  localparam real WAKE_LIMIT = 5000.0;
  localparam real BOD_LIMIT = 1000.0;

  // Rail from which por_n must hold low on a ramp
  localparam real WATCH_FROM_V = 0.8;

  // Edges from a change of pd (between edges) to the state change
  localparam int WAKE_EDGES = 3;

  localparam real WATCHDOG = 3.0e6;

  real  vdd = 0.0;
  real  vref;
  real  vref_source = VREF_SOURCE;
  logic clk = 1'b0;
  logic pd = 1'b0;
  logic por_n;
  logic bod;
  bit   clock_running = 1'b1;

  int passed = 0;
  int failed = 0;
  int unknowns = 0;
  bit reset_seen = 1'b0;
  int gated_edges = 0;
  int gated_mark;

  // Model parameters and the levels they give
  int  settle_cycles;
  real step;
  real rearm_v;
  real por_delay;
  real fall_trip;
  real rise_trip;

  // Rail segment and the crossings of the last one
  real rail_from = 0.0;
  real rail_to = 0.0;
  real rail_start = 0.0;
  real rail_end = 0.0;
  real below_fall;
  real above_rise;
  real below_rearm;
  real watch_time;
  logic por_n_at_watch;
  logic bod_at_watch;

  llano_watch_model dut (
    .vdd, .vref, .clk, .pd, .por_n, .bod
  );

  llano_watch_edges por_log  (.signal(por_n), .vdd);
  llano_watch_edges bod_log  (.signal(bod), .vdd);
  llano_watch_edges en_log   (.signal(dut.en), .vdd);
  llano_watch_edges mask_log (.signal(dut.mask), .vdd);

  // Count the edges of the sequencer's gated clock
  always @(posedge dut.sequencer.gated_clk)
    gated_edges++;

  // Clock: 10 MHz, held low while stopped
  always #(PERIOD / 2)
    if (clock_running)
      clk = ~clk;

  // Reference at the pin: the source impedance drops against the ladder only while it is enabled
  function automatic real loaded(input real source);
    return source * REF_LOAD_OHM / (REF_LOAD_OHM + REF_SOURCE_OHM);
  endfunction

  assign vref = dut.en ? loaded(vref_source) : vref_source;

  // Trip of the rail for a reference source and a ladder tap
  function automatic real trip(input real source, input real ratio);
    return (loaded(source) * dut.RATIO_REF + dut.OFFSET_V) / ratio;
  endfunction

  task automatic set_reference(input real source);
    vref_source = source;
    fall_trip = trip(source, dut.RATIO_FALL);
    rise_trip = trip(source, dut.RATIO_RISE);
  endtask

  // Drive the rail every ns and note its crossings
  always #1 begin
    real previous;
    previous = vdd;
    if ($realtime >= rail_end)
      vdd = rail_to;
    else
      vdd = rail_from + (rail_to - rail_from) * ($realtime - rail_start) / (rail_end - rail_start);

    if (previous >= fall_trip && vdd < fall_trip)
      below_fall = $realtime;
    if (previous < rise_trip && vdd >= rise_trip)
      above_rise = $realtime;
    if (previous >= rearm_v && vdd < rearm_v)
      below_rearm = $realtime;
    if (previous < WATCH_FROM_V && vdd >= WATCH_FROM_V) begin
      watch_time = $realtime;
      por_n_at_watch = por_n;
      bod_at_watch = bod;
    end
  end

  // Ramp the rail linearly to a level
  task automatic ramp(input real target, input real duration);
    rail_from = vdd;
    rail_to = target;
    rail_start = $realtime;
    rail_end = $realtime + duration;
    #(duration);
  endtask

  // Flag unknown outputs; en and mask once the first clock edge has reset the sequencer
  always @(por_n, bod)
    if ($realtime > 0.0 && ($isunknown(por_n) || $isunknown(bod)))
      flag_unknown();

  always @(dut.en, dut.mask, posedge clk)
    if (reset_seen && ($isunknown(dut.en) || $isunknown(dut.mask) || $isunknown(por_n) || $isunknown(bod)))
      flag_unknown();

  task automatic flag_unknown();
    if (unknowns == 0)
      $display("FAIL  unknown output (por_n=%b bod=%b en=%b mask=%b) at %0t", por_n, bod, dut.en, dut.mask, $time);
    unknowns++;
  endtask

  // Stop a hung run
  initial begin
    #(WATCHDOG);
    $display("FAIL  watchdog expired at %0t", $time);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "macro testbench timed out");
  end

  task automatic check(input string name, input bit condition);
    if (condition) begin
      passed++;
      $display("PASS  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s (vdd=%.4f por_n=%b bod=%b en=%b mask=%b state=%b) at %0t",
               name, vdd, por_n, bod, dut.en, dut.mask, dut.sequencer.state, $time);
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Forget the edges and crossings seen so far
  task automatic clear_logs();
    por_log.clear();
    bod_log.clear();
    en_log.clear();
    mask_log.clear();
    below_fall = -1.0;
    above_rise = -1.0;
    below_rearm = -1.0;
    watch_time = -1.0;
  endtask

  // Step to the falling clock edge, halfway between rising edges
  task automatic mid_cycle();
    @(negedge clk);
  endtask

  // Step just past a rising clock edge
  task automatic after_edge();
    @(posedge clk);
    #10;
  endtask

  // Wait for the sequencer to reach a state
  task automatic steer(input logic [1:0] state);
    wait (dut.sequencer.state === state);
  endtask

  // Release pd and note the first rising edge after it
  task automatic release_pd(output real fall, output real edge_after);
    pd = 1'b0;
    fall = $realtime;
    @(posedge clk);
    edge_after = $realtime;
  endtask

  // Pulse pd high
  task automatic pulse_pd(input real width, output real fall, output real edge_after);
    pd = 1'b1;
    #(width);
    release_pd(fall, edge_after);
  endtask

  // Check that the macro is in RUN with the rail good
  task automatic check_run(input string name);
    check($sformatf("%s: starts in RUN (por_n high, bod low)", name),
          por_n === 1'b1 && bod === 1'b0 && dut.en === 1'b1 && dut.mask === 1'b0);
  endtask

  // Check a wake: valid outputs within the limit of an event, and no earlier than a full settle
  task automatic check_wake(input string name, input real from);
    real latency;
    latency = por_log.last_rise - from;
    if (por_log.rises > 0)
      $display("      %s: por_n high %.3f us after it", name, latency / 1000.0);
    check($sformatf("%s: bod low and por_n high within %.0f us", name, WAKE_LIMIT / 1000.0),
          por_n === 1'b1 && bod === 1'b0 && por_log.rises > 0 && latency >= 0.0 && latency <= WAKE_LIMIT);
    check($sformatf("%s: por_n not high before %0d settle cycles", name, settle_cycles),
          latency >= settle_cycles * PERIOD);
  endtask

  // Check a sag that stays above the re-arm level: bod follows the trips, the sequencer stays in RUN
  task automatic check_sag(input string name, input real level);
    check_run(name);
    clear_logs();
    ramp(level, 2000.0);
    #5000;
    ramp(VDD, 2000.0);
    #3000;
    $display("      %s: bod rose at %.4f V, %.0f ns after the falling trip, and fell %.0f ns after the rising trip",
             name, bod_log.first_rise_vdd, bod_log.first_rise - below_fall, bod_log.first_fall - above_rise);
    check($sformatf("%s: bod asserted within %.0f us of the falling trip", name, BOD_LIMIT / 1000.0),
          bod_log.rises == 1 && below_fall >= 0.0 && bod_log.first_rise >= below_fall &&
          bod_log.first_rise - below_fall <= BOD_LIMIT);
    check($sformatf("%s: no reset, en and mask hold RUN", name), en_log.falls == 0 && mask_log.rises == 0);
    check($sformatf("%s: bod released within %.0f us once over the rising trip", name, BOD_LIMIT / 1000.0),
          bod_log.falls == 1 && above_rise >= 0.0 && bod_log.first_fall >= above_rise &&
          bod_log.first_fall - above_rise <= BOD_LIMIT);
    check($sformatf("%s: por_n low only while bod is high", name),
          por_log.falls == 1 && por_log.rises == 1 && por_log.first_fall == bod_log.first_rise &&
          por_log.first_rise == bod_log.first_fall && por_n === 1'b1);
  endtask

  // Check a ramp of the rail from 0 V to VDD
  task automatic check_ramp(input string name, input real duration);
    real top;
    real from;
    string mark;
    clear_logs();
    ramp(VDD, duration);
    top = $realtime;
    #(duration > 20.0e3 ? 10.0e3 : 2.0 * WAKE_LIMIT);

    // Time the wake from the top of a fast ramp and from the rising trip on a slow one
    if (duration > 20.0e3) begin
      from = above_rise;
      mark = "rising trip";
    end else begin
      from = top;
      mark = "top of the ramp";
    end
    $display("      %s: por_n rose at %.4f V, %.3f us after the %s", name, por_log.first_rise_vdd,
             (por_log.first_rise - from) / 1000.0, mark);
    check($sformatf("%s: por_n low and bod high at %.1f V", name, WATCH_FROM_V),
          watch_time >= 0.0 && por_n_at_watch === 1'b0 && bod_at_watch === 1'b1);
    check($sformatf("%s: por_n held low until over the rising trip", name),
          por_log.rises == 1 && por_log.first_rise_vdd >= rise_trip);
    check($sformatf("%s: bod held high until over the rising trip", name),
          bod_log.falls == 1 && bod_log.first_fall_vdd >= rise_trip);
    check($sformatf("%s: por_n high within %.0f us of the %s", name, WAKE_LIMIT / 1000.0, mark),
          from >= 0.0 && por_log.first_rise >= from && por_log.first_rise - from <= WAKE_LIMIT &&
          por_n === 1'b1 && bod === 1'b0);
  endtask

  real from;
  real fall;
  real edge_after;
  real pd_edge;
  real low_trip;
  real nominal_trip;
  real measured;
  real middle;
  int  unknowns_before;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Take the levels from the model's parameters
    settle_cycles = dut.sequencer.SETTLE_CYCLES;
    step = dut.STEP_NS;
    rearm_v = dut.POR_LOCKOUT_V;
    middle = 0.5 * (dut.POR_LOCKOUT_V + dut.HEADROOM_V);
    por_delay = -dut.POR_TAU_NS * $ln(1.0 - dut.POR_RELEASE_V / VDD);
    set_reference(VREF_SOURCE);
    nominal_trip = fall_trip;
    $display("macro testbench: rail %.2f V, reference %.3f V through %.0f Ohm, falling trip %.4f V, rising trip %.4f V",
             VDD, VREF_SOURCE, REF_SOURCE_OHM, fall_trip, rise_trip);
    $display("      POR lockout %.4f V, collapse %.4f V, headroom %.4f V, release %.4f V, %.3f us after a step to %.2f V",
             rearm_v, dut.POR_COLLAPSE_V, dut.HEADROOM_V, dut.POR_RELEASE_V, por_delay / 1000.0, VDD);

    // Reset the sequencer on the first clock edge
    @(posedge clk);
    #1;
    check("reset: en and mask known after the first clock edge", !$isunknown(dut.en) && !$isunknown(dut.mask));
    reset_seen = 1'b1;

    // Ramp the rail
    $display("power-up: ramps of 10 us and 1 ms from 0 V");
    check_ramp("10 us ramp", 10.0e3);
    ramp(0.0, 1000.0);
    #5000;
    check_ramp("1 ms ramp", 1.0e6);

    // Sag the rail in RUN
    $display("sags in RUN: to 0.80 V, %.3f V, 1.55 V, and a dip above the falling trip", middle);
    check_run("sag to 0.80 V");
    clear_logs();
    ramp(0.8, 1000.0);
    #5000;
    ramp(VDD, 1000.0);
    from = $realtime;
    #(por_delay + WAKE_LIMIT + 1000.0);
    $display("      sag to 0.80 V: mask rose %.1f ns after the rail fell under re-arm, por_n rose at %.4f V",
             mask_log.first_rise - below_rearm, por_log.first_rise_vdd);
    check("sag to 0.80 V: bod asserted within 1 us of the falling trip",
          bod_log.rises == 1 && bod_log.first_rise >= below_fall && bod_log.first_rise - below_fall <= BOD_LIMIT);
    check("sag to 0.80 V: sequencer reset (mask rises, en falls) under re-arm",
          mask_log.rises == 1 && en_log.falls >= 1 && below_rearm >= 0.0 &&
          mask_log.first_rise - below_rearm <= step + 1.0 && en_log.first_fall - below_rearm <= step + 1.0);
    check("sag to 0.80 V: por_n low until over the rising trip and the wake has run",
          por_log.rises == 1 && por_log.first_rise_vdd >= rise_trip && en_log.rises == 1 &&
          por_log.first_rise - en_log.last_rise >= settle_cycles * PERIOD);
    check("sag to 0.80 V: por_n high within the POR delay and 5 us of the rail's return",
          por_n === 1'b1 && bod === 1'b0 && por_log.first_rise - from <= por_delay + WAKE_LIMIT);

    // Sag between the lockout and the headroom level: bias_ok falls, no reset
    check_run("sag under headroom");
    clear_logs();
    ramp(middle, 2000.0);
    #5000;
    from = $realtime;
    ramp(VDD, 2000.0);
    #(WAKE_LIMIT + 2000.0);
    check("sag under headroom: bod asserted within 1 us of the falling trip",
          bod_log.rises == 1 && below_fall >= 0.0 && bod_log.first_rise - below_fall <= BOD_LIMIT);
    check("sag under headroom: mask rises and en stays high, no reset",
          mask_log.rises == 1 && mask_log.falls == 1 && en_log.falls == 0 && below_rearm < 0.0);
    check_wake("sag under headroom", from);
    check_sag("sag to 1.55 V", 1.55);

    check_run("dip above the falling trip");
    clear_logs();
    ramp(fall_trip + 0.010, 2000.0);
    #5000;
    ramp(VDD, 2000.0);
    #2000;
    check($sformatf("dip to %.4f V: no output moves", fall_trip + 0.010),
          por_log.falls == 0 && bod_log.rises == 0 && en_log.falls == 0 && mask_log.rises == 0);

    // Pulse pd in RUN
    $display("power-down: pd pulses in RUN, SETTLE and OFF");
    check_run("long pd in RUN");
    clear_logs();
    mid_cycle();
    pd = 1'b1;
    @(posedge clk);
    pd_edge = $realtime;
    #3000;
    mid_cycle();
    release_pd(fall, edge_after);
    #(WAKE_LIMIT + 2000.0);
    check("long pd in RUN: mask rises on the third edge after pd rises, one period before en falls",
          mask_log.rises == 1 && en_log.falls == 1 &&
          magnitude(mask_log.first_rise - pd_edge - (WAKE_EDGES - 1) * PERIOD) < 1.0 &&
          magnitude(en_log.first_fall - mask_log.first_rise - PERIOD) < 1.0);
    check("long pd in RUN: bod high in power-down",
          bod_log.rises == 1 && bod_log.first_rise <= mask_log.first_rise && bod_log.falls == 1 && bod_log.first_fall > fall);
    check("long pd in RUN: en rises on the third edge after pd falls, mask after a full settle",
          en_log.rises == 1 && magnitude(en_log.first_rise - edge_after - (WAKE_EDGES - 1) * PERIOD) < 1.0 &&
          mask_log.falls == 1 && mask_log.first_fall - en_log.first_rise >= settle_cycles * PERIOD);
    check_wake("long pd in RUN", fall);

    check_run("short pd in RUN");
    clear_logs();
    after_edge();
    pulse_pd(1.5 * PERIOD, fall, edge_after);
    #(WAKE_LIMIT + 2000.0);
    check("short pd in RUN: seen on one edge, mask rises and en stays high",
          mask_log.rises == 1 && en_log.falls == 0 && magnitude(mask_log.first_rise - edge_after - PERIOD) < 1.0);
    check("short pd in RUN: bod high while masked",
          bod_log.rises == 1 && bod_log.first_rise == mask_log.first_rise && bod_log.falls == 1 &&
          bod_log.first_fall >= mask_log.first_fall);
    check_wake("short pd in RUN", fall);

    check_run("pd between edges in RUN");
    clear_logs();
    after_edge();
    pulse_pd(0.8 * PERIOD, fall, edge_after);
    #2000;
    check("pd between edges in RUN: missed by the synchroniser, no output moves",
          por_log.falls == 0 && bod_log.rises == 0 && en_log.falls == 0 && mask_log.rises == 0);

    // Pulse pd in SETTLE
    mid_cycle();
    pd = 1'b1;
    #2000;
    mid_cycle();
    clear_logs();
    release_pd(fall, edge_after);
    steer(dut.sequencer.SETTLE);
    repeat (5) @(posedge clk);
    mid_cycle();
    pd = 1'b1;
    #3000;
    mid_cycle();
    release_pd(fall, edge_after);
    #(WAKE_LIMIT + 2000.0);
    check("long pd in SETTLE: en falls and rises again, mask held high until a full settle",
          en_log.falls == 1 && en_log.rises == 2 && mask_log.rises == 0 && mask_log.falls == 1 &&
          mask_log.first_fall - en_log.last_rise >= settle_cycles * PERIOD &&
          magnitude(en_log.last_rise - edge_after - (WAKE_EDGES - 1) * PERIOD) < 1.0);
    check("long pd in SETTLE: bod high in power-down", bod_log.rises == 0 && bod_log.falls == 1 && bod_log.first_fall > fall);
    check_wake("long pd in SETTLE", fall);

    mid_cycle();
    pd = 1'b1;
    #2000;
    mid_cycle();
    release_pd(fall, edge_after);
    steer(dut.sequencer.SETTLE);
    repeat (5) @(posedge clk);
    clear_logs();
    #10;
    pulse_pd(1.5 * PERIOD, fall, edge_after);
    #(WAKE_LIMIT + 2000.0);
    check("short pd in SETTLE: en low for one period, mask held high until a full settle",
          en_log.falls == 1 && en_log.rises == 1 && magnitude(en_log.first_rise - en_log.first_fall - PERIOD) < 1.0 &&
          mask_log.rises == 0 && mask_log.falls == 1 && mask_log.first_fall - en_log.first_rise >= settle_cycles * PERIOD);
    check("short pd in SETTLE: bod high until the wake", bod_log.rises == 0 && bod_log.falls == 1 && bod_log.first_fall > fall);
    check_wake("short pd in SETTLE", fall);

    // Glitch pd low for one edge in power-down
    mid_cycle();
    pd = 1'b1;
    #2000;
    clear_logs();
    after_edge();
    pd = 1'b0;
    #(1.5 * PERIOD);
    pd = 1'b1;
    #2000;
    check("pd low for one edge in OFF: en high for one period, mask held high",
          en_log.rises == 1 && en_log.falls == 1 && magnitude(en_log.first_fall - en_log.first_rise - PERIOD) < 1.0 &&
          mask_log.falls == 0);
    check("pd low for one edge in OFF: bod held high, por_n held low",
          bod_log.falls == 0 && bod === 1'b1 && por_log.rises == 0 && por_n === 1'b0);
    mid_cycle();
    release_pd(fall, edge_after);
    #(WAKE_LIMIT + 2000.0);
    check_wake("wake after the pd glitch", fall);

    // Hold pd high in OFF while the POR releases
    check_run("pd in OFF across the POR release");
    clear_logs();
    ramp(0.8, 1000.0);
    #5000;
    ramp(VDD, 1000.0);
    #1000;
    mid_cycle();
    pd = 1'b1;
    wait (dut.por_ok === 1'b1);
    #2000;
    mid_cycle();
    release_pd(fall, edge_after);
    #(WAKE_LIMIT + 2000.0);
    check("pd in OFF across the POR release: en held low until pd falls",
          en_log.rises == 1 && magnitude(en_log.first_rise - edge_after - (WAKE_EDGES - 1) * PERIOD) < 1.0 &&
          mask_log.falls == 1 && mask_log.first_fall - en_log.first_rise >= settle_cycles * PERIOD);
    check("pd in OFF across the POR release: bod high in power-down",
          bod_log.falls == 1 && bod_log.first_fall > fall);
    check_wake("pd in OFF across the POR release", fall);

    // Pulse pd in OFF just after the reset synchroniser releases
    // The pulse spans the first edge after reset_n rises, while pd_sync still holds
    // its reset value, so it keeps the state in OFF for one more edge.
    check_run("short pd in OFF after reset");
    clear_logs();
    ramp(0.8, 1000.0);
    #5000;
    ramp(VDD, 1000.0);
    wait (dut.sequencer.reset_n === 1'b1);
    #10;
    pulse_pd(1.5 * PERIOD, fall, edge_after);
    #(WAKE_LIMIT + 2000.0);
    check("short pd in OFF after reset: en rises on the third edge after pd falls",
          en_log.rises == 1 && magnitude(en_log.first_rise - edge_after - (WAKE_EDGES - 1) * PERIOD) < 1.0 &&
          mask_log.falls == 1 && mask_log.first_fall - en_log.first_rise >= settle_cycles * PERIOD);
    check("short pd in OFF after reset: bod high until the wake", bod_log.falls == 1 && bod_log.first_fall > fall);
    check_wake("short pd in OFF after reset", fall);

    // Bring the reference up late
    $display("reference: late at power-up, low in RUN, and a few percent low");
    ramp(0.0, 1000.0);
    set_reference(0.0);
    #5000;
    clear_logs();
    ramp(VDD, 10.0e3);
    #20.0e3;
    check("reference at 0 V on a good rail: por_n low, bod high",
          por_log.rises == 0 && por_n === 1'b0 && bod_log.falls == 0 && bod === 1'b1);
    check("reference at 0 V on a good rail: sequencer held in SETTLE with mask high",
          dut.en === 1'b1 && mask_log.falls == 0 && dut.mask === 1'b1);
    mid_cycle();
    set_reference(VREF_SOURCE);
    from = $realtime;
    #(WAKE_LIMIT + 2000.0);
    check_wake("reference arrives 20 us after the rail", from);

    // Drop the reference under the ref_ok threshold in RUN
    check_run("reference at 0.50 V in RUN");
    clear_logs();
    mid_cycle();
    set_reference(0.5);
    from = $realtime;
    #20.0e3;
    check("reference at 0.50 V in RUN: bod asserted within 1 us, por_n low",
          bod_log.rises == 1 && bod_log.first_rise - from <= BOD_LIMIT && bod_log.falls == 0 &&
          por_n === 1'b0 && por_log.rises == 0);
    check("reference at 0.50 V in RUN: mask rises, en stays high",
          mask_log.rises == 1 && mask_log.falls == 0 && en_log.falls == 0 && dut.mask === 1'b1);
    clear_logs();
    mid_cycle();
    set_reference(VREF_SOURCE);
    from = $realtime;
    #(WAKE_LIMIT + 2000.0);
    check_wake("reference back from 0.50 V", from);

    // Lower the reference by 5 percent, which ref_ok does not catch
    check_run("reference at 1.14 V");
    clear_logs();
    mid_cycle();
    set_reference(1.14);
    low_trip = fall_trip;
    #5000;
    check("reference at 1.14 V: not caught, no output moves",
          por_log.falls == 0 && bod_log.rises == 0 && en_log.falls == 0 && mask_log.rises == 0);

    // Sweep the rail through the new falling trip at 1 mV/us
    ramp(low_trip + 0.020, 2000.0);
    #2000;
    clear_logs();
    ramp(low_trip - 0.020, 40.0e3);
    measured = bod_log.first_rise_vdd;
    $display("      reference at 1.14 V: falling trip %.4f V on the sweep, %.4f V from the model's equations",
             measured, low_trip);
    $display("      reference at 1.14 V: falling trip moves %.2f %% from %.4f V, the reference %.2f %%",
             100.0 * (measured / nominal_trip - 1.0), nominal_trip, 100.0 * (1.14 / VREF_SOURCE - 1.0));
    check("reference at 1.14 V: bod asserts within 1 mV of the model's falling trip",
          bod_log.rises == 1 && magnitude(measured - low_trip) <= 1.0e-3);
    check("reference at 1.14 V: falling trip moves by the reference's percentage within 0.1 %",
          magnitude((measured / nominal_trip - 1.0) - (1.14 / VREF_SOURCE - 1.0)) <= 1.0e-3);
    ramp(VDD, 2000.0);
    #2000;
    set_reference(VREF_SOURCE);
    #2000;

    // Watch the sequencer's gated clock in RUN, in power-down and on a wake
    $display("gated clock: stopped in RUN through a sag and in power-down");
    check_run("gated clock");
    gated_mark = gated_edges;
    check_sag("gated clock, sag to 1.55 V", 1.55);
    check("gated clock: no edge in RUN through the sag", gated_edges == gated_mark);
    clear_logs();
    mid_cycle();
    pd = 1'b1;
    #2000;
    gated_mark = gated_edges;
    #10000;
    check("gated clock: no edge over 10 us in power-down", gated_edges == gated_mark && dut.en === 1'b0);
    mid_cycle();
    release_pd(fall, edge_after);
    #(WAKE_LIMIT + 2000.0);
    check("gated clock: en rises on the third edge after pd falls, as on a free clock",
          en_log.rises == 1 && magnitude(en_log.first_rise - edge_after - (WAKE_EDGES - 1) * PERIOD) < 1.0);
    check_wake("gated clock, wake", fall);

    // Stop the clock in RUN
    $display("stopped clock: sags in RUN with the clock held low, then restart");
    check_run("stopped clock");
    steer(dut.sequencer.RUN);
    mid_cycle();
    clock_running = 1'b0;
    unknowns_before = unknowns;
    #1000;
    check_sag("stopped clock, sag to 1.55 V", 1.55);

    clear_logs();
    ramp(0.8, 10.0);
    #5000;
    $display("      stopped clock, sag to 0.80 V: por_n fell %.1f ns and mask %.1f ns after the rail fell under re-arm",
             por_log.first_fall - below_rearm, mask_log.first_rise - below_rearm);
    check("stopped clock, sag to 0.80 V: por_n falls, mask rises and en falls within one model step",
          below_rearm >= 0.0 && por_log.falls == 1 && mask_log.rises == 1 && en_log.falls == 1 &&
          por_log.first_fall - below_rearm <= step + 1.0 && mask_log.first_rise - below_rearm <= step + 1.0 &&
          en_log.first_fall - below_rearm <= step + 1.0);
    ramp(VDD, 1000.0);
    #(por_delay + 5000.0);
    check("stopped clock: held in reset after the POR releases",
          dut.por_ok === 1'b1 && por_log.rises == 0 && bod === 1'b1 && en_log.rises == 0 && mask_log.falls == 0);
    check("stopped clock: no unknown output", unknowns == unknowns_before);

    clock_running = 1'b1;
    from = $realtime;
    #(WAKE_LIMIT + 2000.0);
    check_wake("clock restarts", from);

    check("no unknown output", unknowns == 0);

    // Report the count; the caller judges it
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
