// Sequencer testbench

`timescale 1ns/1ps

module llano_seq_tb;

  localparam int SETTLE_CYCLES = 20;
  localparam time PERIOD = 100ns;

  // Edges from an input change (between edges) to the output change
  localparam int SYNC_EDGES = 2;
  localparam int RELEASE_EDGES = 2 + SYNC_EDGES + 1;
  localparam int WAKE_EDGES = SYNC_EDGES + 1;
  localparam int READY_EDGES = SYNC_EDGES + SETTLE_CYCLES;
  localparam int DROP_EDGES = SYNC_EDGES + 1;

  // Edges from leaving OFF to unmask with ready already present
  // The ready synchronisers follow their inputs in OFF, so the count starts on
  // the edge that enters SETTLE. They cleared in OFF before the whole sequencer
  // was gated, which took one edge more.
  localparam int WAKE_READY_EDGES = SETTLE_CYCLES;

  // Glitch widths: between edges, across exactly one edge, and long
  localparam time SHORT_GLITCH = 30ns;
  localparam time EDGE_GLITCH = 130ns;
  localparam time LONG_GLITCH = 1000ns;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b0;
  logic bias_ok = 1'b0;
  logic ref_ok = 1'b0;
  logic en;
  logic mask;
  bit   clock_running = 1'b1;

  int passed = 0;
  int failed = 0;
  int unknowns = 0;
  bit reset_seen = 1'b0;
  int gated_edges = 0;
  int gated_mark;
  int stopped_edges = 0;
  int stopped_in_run = 0;
  int stopped_in_off = 0;
  int stale_stops = 0;

  llano_seq #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
    .clk, .rst_n, .pd, .bias_ok, .ref_ok, .en, .mask
  );

  // Clock: 10 MHz, held low while stopped
  always #(PERIOD / 2)
    if (clock_running)
      clk = ~clk;

  // Count the edges of the gated clock
  always @(posedge dut.gated_clk)
    gated_edges++;

  // Watch every edge that the gate holds back
  // Both stages of every synchroniser must agree whenever the clock stops.
  always @(posedge clk) begin
    #0.01;
    if (rst_n === 1'b1 && dut.gated_clk === 1'b0) begin
      stopped_edges++;
      if (dut.state === 2'b11)
        stopped_in_run++;
      if (dut.state === 2'b00)
        stopped_in_off++;
      if (dut.pd_sync[0] !== dut.pd_sync[1] || dut.bias_sync[0] !== dut.bias_sync[1] ||
          dut.ref_sync[0] !== dut.ref_sync[1]) begin
        if (stale_stops == 0)
          $display("FAIL  clock stopped with pd_sync=%b bias_sync=%b ref_sync=%b at %0t",
                   dut.pd_sync, dut.bias_sync, dut.ref_sync, $time);
        stale_stops++;
      end
    end
  end

  // Flag unknown outputs once reset has been asserted
  always @(en, mask, posedge clk)
    if (reset_seen && ($isunknown(en) || $isunknown(mask))) begin
      if (unknowns == 0)
        $display("FAIL  unknown output after reset (en=%b mask=%b) at %0t", en, mask, $time);
      unknowns++;
    end

  // Stop a hung run
  initial begin
    #(PERIOD * 20000);
    $display("FAIL  watchdog expired at %0t", $time);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "sequencer testbench timed out");
  end

  task automatic check(input string name, input bit condition);
    if (condition) begin
      passed++;
      $display("PASS  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s (en=%b mask=%b state=%b count=%0d) at %0t",
               name, en, mask, dut.state, dut.count, $time);
    end
  endtask

  // Wait for rising edges, then let the flops settle
  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Step to the falling edge, halfway between rising edges
  task automatic mid_cycle();
    @(negedge clk);
  endtask

  // Count edges until mask falls, with en held high
  task automatic edges_to_unmask(output int count, output bit en_dropped);
    count = 0;
    en_dropped = 1'b0;
    do begin
      edges(1);
      count++;
      if (en !== 1'b1)
        en_dropped = 1'b1;
    end while (mask !== 1'b0 && count < 4 * READY_EDGES);
  endtask

  // Check the unmask latency from an input change
  task automatic check_unmask(input string name, input int expected);
    int count;
    bit en_dropped;
    edges_to_unmask(count, en_dropped);
    $display("      %s: mask fell %0d edges after the change", name, count);
    check($sformatf("%s: mask falls on edge %0d", name, expected), count == expected && mask === 1'b0);
    check($sformatf("%s: en held high", name), !en_dropped);
  endtask

  // Check the edge on which one output first changes
  task automatic check_edge(input string name, input int expected, input bit expect_en, input bit expect_mask);
    edges(expected - 1);
    check($sformatf("%s: outputs unchanged after edge %0d", name, expected - 1),
          en === ~expect_en || mask === ~expect_mask);
    edges(1);
    check($sformatf("%s: en=%b mask=%b after edge %0d", name, expect_en, expect_mask, expected),
          en === expect_en && mask === expect_mask);
  endtask

  // Check that the gated clock gave the expected number of edges since the mark
  task automatic check_gated(input string name, input int expected);
    check($sformatf("%s: %0d gated clock edges", name, expected), gated_edges - gated_mark == expected);
    if (gated_edges - gated_mark != expected)
      $display("      %s: %0d gated clock edges seen", name, gated_edges - gated_mark);
  endtask

  // Check that the clock stays stopped over a few edges
  task automatic check_stopped(input string name);
    gated_mark = gated_edges;
    edges(5);
    check_gated($sformatf("%s: clock stopped", name), 0);
  endtask

  // Check that the next edge passes the gate
  task automatic check_starts(input string name);
    gated_mark = gated_edges;
    edges(1);
    check_gated($sformatf("%s: clock starts on the next edge", name), 1);
  endtask

  // Check the reset values of the flops
  task automatic check_cleared(input string name);
    check($sformatf("%s: count, synchronisers and state at their reset values", name),
          dut.count === '0 && dut.pd_sync === 2'b11 && dut.bias_sync === 2'b00 && dut.ref_sync === 2'b00 &&
          dut.state === 2'b00);
  endtask

  // Check that the count is zero and each ready synchroniser holds its input
  // This replaces the check that the ready synchronisers hold zero in OFF,
  // since they now follow their inputs there.
  task automatic check_followed(input string name);
    check($sformatf("%s: count zero, ready synchronisers hold their inputs", name),
          dut.count === '0 && dut.bias_sync === {2{bias_ok}} && dut.ref_sync === {2{ref_ok}});
  endtask

  // Check that the sequencer sits in RUN with the clock stopped
  task automatic check_run_stopped(input string name);
    check($sformatf("%s: in RUN", name), en === 1'b1 && mask === 1'b0 && dut.state === 2'b11);
    check_stopped(name);
  endtask

  // Pulse one raw input low or high for a width, starting now
  task automatic pulse_input(input int which, input time width);
    case (which)
      0: pd = ~pd;
      1: bias_ok = ~bias_ok;
      default: ref_ok = ~ref_ok;
    endcase
    #(width);
    case (which)
      0: pd = ~pd;
      1: bias_ok = ~bias_ok;
      default: ref_ok = ~ref_ok;
    endcase
  endtask

  // Watch en and mask for a number of edges
  task automatic watch_outputs(input int count, output bit en_fell, output bit mask_rose);
    en_fell = 1'b0;
    mask_rose = 1'b0;
    repeat (count) begin
      edges(1);
      if (en !== 1'b1)
        en_fell = 1'b1;
      if (mask !== 1'b0)
        mask_rose = 1'b1;
    end
  endtask

  // Drive the sequencer to RUN with ready present and let the clock stop
  task automatic settle_in_run();
    mid_cycle();
    pd = 1'b0;
    bias_ok = 1'b1;
    ref_ok = 1'b1;
    wait (dut.state === 2'b11);
    edges(SYNC_EDGES + 2);
  endtask

  // Enumerate every flop state and input
  // A free edge is forced onto the gated clock with the bench clock stopped, and
  // any flop that it changes must have been requested. Flop states with the
  // reset synchroniser's second stage low hold the other flops at their reset
  // values, as the clear does.
  localparam int COUNT_BITS = $bits(dut.count);
  localparam int FLOP_BITS = 10 + COUNT_BITS;
  localparam int ENUMERATED = 8 * (2 + 2 * 2 ** (FLOP_BITS - 2));

  logic [1:0] reset_value;
  logic [1:0] pd_value;
  logic [1:0] bias_value;
  logic [1:0] ref_value;
  logic [1:0] state_value;
  logic [COUNT_BITS-1:0] count_value;

  task enumerate(output int cases, output int missed, output int stopped, output int bad_stops);
    logic [FLOP_BITS-1:0] flops_before;
    logic [FLOP_BITS-1:0] flops_after;
    logic request;
    bit   agreed;
    bit   idle;

    cases = 0;
    missed = 0;
    stopped = 0;
    bad_stops = 0;
    for (int code = 0; code < 2 ** FLOP_BITS; code++) begin
      {reset_value, pd_value, bias_value, ref_value, state_value, count_value} = code;
      if (!reset_value[1] && {pd_value, bias_value, ref_value, state_value, count_value} !== {8'b11000000, {COUNT_BITS{1'b0}}})
        continue;
      for (int stimulus = 0; stimulus < 8; stimulus++) begin
        {pd, bias_ok, ref_ok} = 3'(stimulus);

        // Load the flops
        force dut.reset_sync = reset_value;
        force dut.pd_sync = pd_value;
        force dut.bias_sync = bias_value;
        force dut.ref_sync = ref_value;
        force dut.state = state_value;
        force dut.count = count_value;
        #0.01;
        release dut.reset_sync;
        release dut.pd_sync;
        release dut.bias_sync;
        release dut.ref_sync;
        release dut.state;
        release dut.count;
        #0.01;

        // Read the request and judge a stop
        request = dut.clock_request;
        flops_before = {dut.reset_sync, dut.pd_sync, dut.bias_sync, dut.ref_sync, dut.state, dut.count};
        agreed = dut.pd_sync === {2{pd}} && dut.bias_sync === {2{bias_ok}} && dut.ref_sync === {2{ref_ok}};
        idle = dut.reset_sync === 2'b11 && dut.count === '0 &&
               (dut.state === 2'b00 && pd || dut.state === 2'b11 && !pd && bias_ok && ref_ok);
        if (request === 1'b0) begin
          stopped++;
          if (!agreed || !idle) begin
            if (bad_stops == 0)
              $display("      stopped with flops %b and inputs %b", flops_before, {pd, bias_ok, ref_ok});
            bad_stops++;
          end
        end

        // Force one free edge and compare
        force dut.clock_gate.GCLK = 1'b1;
        #0.01;
        flops_after = {dut.reset_sync, dut.pd_sync, dut.bias_sync, dut.ref_sync, dut.state, dut.count};
        force dut.clock_gate.GCLK = 1'b0;
        #0.01;
        release dut.clock_gate.GCLK;
        #0.01;
        cases++;
        if (request !== 1'b1 && (request !== 1'b0 || flops_after !== flops_before)) begin
          if (missed == 0)
            $display("      missed edge: flops %b with inputs %b became %b, request %b",
                     flops_before, {pd, bias_ok, ref_ok}, flops_after, request);
          missed++;
        end
      end
    end
  endtask

  int value;
  int phase;
  int which;
  int cases;
  int missed;
  int stopped;
  int bad_stops;
  bit en_fell;
  bit mask_rose;
  string input_names[3] = '{"pd", "bias_ok", "ref_ok"};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    $display("sequencer testbench, SETTLE_CYCLES=%0d, ready to unmask in %0d edges", SETTLE_CYCLES, READY_EDGES);

    // Assert reset before the first edge, while every flop is unknown
    #(PERIOD / 4);
    $display("      before reset: en=%b mask=%b", en, mask);
    rst_n = 1'b0;
    #1;
    check("reset: en and mask known at once", !$isunknown(en) && !$isunknown(mask));
    check("reset: en low and mask high at once", en === 1'b0 && mask === 1'b1);
    reset_seen = 1'b1;

    // Hold reset with pd low
    gated_mark = gated_edges;
    edges(5);
    check("reset: held in OFF over 5 edges", en === 1'b0 && mask === 1'b1);
    check_gated("reset: gated clock stopped", 0);
    check_cleared("reset");

    // Release reset with pd low and ready absent
    // Every flop is on the gated clock, so each edge from the release on passes.
    $display("power-up: release, settle and RUN");
    mid_cycle();
    rst_n = 1'b1;
    gated_mark = gated_edges;
    check_edge("release", RELEASE_EDGES, 1'b1, 1'b1);
    check_gated("release: gated clock from the first edge after it", RELEASE_EDGES);

    // Hold SETTLE with ready absent, where only the state keeps the clock running
    gated_mark = gated_edges;
    edges(4);
    check("settle: mask held while ready is absent", en === 1'b1 && mask === 1'b1);
    check_gated("settle: clock runs with ready absent", 4);
    mid_cycle();
    ref_ok = 1'b1;
    edges(3);
    check("settle: mask held with ref_ok alone", en === 1'b1 && mask === 1'b1);
    mid_cycle();
    bias_ok = 1'b1;
    check_unmask("power-up", READY_EDGES);

    // Hold RUN
    // The clock now stops in RUN once both ready synchronisers agree with their inputs.
    edges(SYNC_EDGES);
    gated_mark = gated_edges;
    edges(10);
    check("run: held with ready", en === 1'b1 && mask === 1'b0);
    check_gated("run: gated clock stopped", 0);

    // Drop ref_ok in RUN
    $display("run: ready falls, pd rises");
    mid_cycle();
    ref_ok = 1'b0;
    gated_mark = gated_edges;
    check_edge("ref_ok falls in RUN", DROP_EDGES, 1'b1, 1'b1);
    check_gated("ref_ok falls in RUN: clock from the next edge", DROP_EDGES);
    edges(3);
    mid_cycle();
    ref_ok = 1'b1;
    check_unmask("ref_ok returns", READY_EDGES);

    // Drop bias_ok in RUN
    edges(SYNC_EDGES);
    mid_cycle();
    bias_ok = 1'b0;
    gated_mark = gated_edges;
    check_edge("bias_ok falls in RUN", DROP_EDGES, 1'b1, 1'b1);
    check_gated("bias_ok falls in RUN: clock from the next edge", DROP_EDGES);
    mid_cycle();
    bias_ok = 1'b1;
    check_unmask("bias_ok returns", READY_EDGES);

    // Request power-down in RUN
    edges(SYNC_EDGES);
    mid_cycle();
    pd = 1'b1;
    gated_mark = gated_edges;
    check_edge("pd in RUN, mask first", WAKE_EDGES, 1'b1, 1'b1);
    edges(1);
    check("pd in RUN: en falls one edge after mask", en === 1'b0 && mask === 1'b1);
    check_gated("pd in RUN: clock from the next edge", WAKE_EDGES + 1);
    check_followed("pd in RUN, entering OFF");
    check_stopped("pd in RUN, OFF");

    // Toggle ready in OFF
    // The ready synchronisers follow their inputs in OFF, two edges for each
    // change, and the clock stops again. They cleared in OFF before.
    $display("off: ready toggles, then a wake");
    gated_mark = gated_edges;
    mid_cycle();
    bias_ok = 1'b0;
    ref_ok = 1'b0;
    edges(3);
    mid_cycle();
    bias_ok = 1'b1;
    edges(2);
    mid_cycle();
    ref_ok = 1'b1;
    edges(5);
    check("pd: held in OFF", en === 1'b0 && mask === 1'b1);
    check_gated("pd: two gated edges for each change of ready in OFF", 3 * SYNC_EDGES);
    check_followed("pd: held in OFF");
    check_stopped("pd: OFF after ready toggles");

    // Wake with ready already present
    // Every edge of the wake passes the gate now, where only the edge that left
    // OFF reached the gated flops before.
    mid_cycle();
    pd = 1'b0;
    gated_mark = gated_edges;
    check_edge("wake", WAKE_EDGES, 1'b1, 1'b1);
    check_gated("wake: clock from the next edge", WAKE_EDGES);
    check_unmask("wake with ready", WAKE_READY_EDGES);

    // Glitch bias_ok during SETTLE
    $display("settle: glitches, pd, unused codes and counts");
    mid_cycle();
    pd = 1'b1;
    edges(WAKE_EDGES + 1);
    mid_cycle();
    pd = 1'b0;
    edges(WAKE_EDGES + SETTLE_CYCLES / 2);
    check("glitch: SETTLE part counted", en === 1'b1 && mask === 1'b1 && dut.count == SETTLE_CYCLES / 2);
    mid_cycle();
    bias_ok = 1'b0;
    mid_cycle();
    bias_ok = 1'b1;
    check_unmask("bias_ok glitch in SETTLE, count restarts", READY_EDGES);

    // Glitch ref_ok during SETTLE
    mid_cycle();
    ref_ok = 1'b0;
    mid_cycle();
    ref_ok = 1'b1;
    edges(SYNC_EDGES + SETTLE_CYCLES / 2);
    check("glitch: back in SETTLE, part counted", en === 1'b1 && mask === 1'b1 && dut.count == SETTLE_CYCLES / 2);
    mid_cycle();
    ref_ok = 1'b0;
    mid_cycle();
    ref_ok = 1'b1;
    check_unmask("ref_ok glitch in SETTLE, count restarts", READY_EDGES);

    // Request power-down in SETTLE
    mid_cycle();
    bias_ok = 1'b0;
    edges(DROP_EDGES + 5);
    mid_cycle();
    pd = 1'b1;
    check_edge("pd in SETTLE", WAKE_EDGES, 1'b0, 1'b1);
    mid_cycle();
    pd = 1'b0;
    bias_ok = 1'b1;
    edges(WAKE_EDGES);
    check("wake after pd in SETTLE", en === 1'b1 && mask === 1'b1);
    check_unmask("count zero after OFF", WAKE_READY_EDGES);

    // Force the unused state code
    edges(3);
    mid_cycle();
    force dut.state = 2'b01;
    #10;
    release dut.state;
    $display("      unused code 01: en=%b mask=%b", en, mask);
    edges(1);
    check("unused state 01 goes to OFF", dut.state === 2'b00 && dut.count === '0 && en === 1'b0 && mask === 1'b1);
    check_followed("unused state 01");
    edges(1);
    check("unused state: back to SETTLE", en === 1'b1 && mask === 1'b1);
    check_unmask("unused state: full count", WAKE_READY_EDGES);

    // Force every count past the last in SETTLE
    for (value = SETTLE_CYCLES; value < 2 ** $bits(dut.count); value++) begin
      mid_cycle();
      pd = 1'b1;
      edges(WAKE_EDGES + 1);
      mid_cycle();
      pd = 1'b0;
      edges(WAKE_EDGES);
      mid_cycle();
      force dut.count = value;
      #10;
      release dut.count;
      edges(1);
      check($sformatf("count %0d in SETTLE goes to OFF", value),
            dut.state === 2'b00 && dut.count === '0 && en === 1'b0 && mask === 1'b1);
    end

    // Force a count past the last in RUN
    edges(1);
    check_unmask("recover after the count sweep", WAKE_READY_EDGES);
    mid_cycle();
    force dut.count = '1;
    #10;
    release dut.count;
    edges(1);
    check("count in RUN past the last goes to OFF", dut.state === 2'b00 && dut.count === '0);

    // Assert reset in RUN between edges
    edges(1);
    check_unmask("recover after the RUN count", WAKE_READY_EDGES);
    mid_cycle();
    rst_n = 1'b0;
    #1;
    check("reset in RUN: en low and mask high without an edge", en === 1'b0 && mask === 1'b1);
    check_cleared("reset in RUN");
    gated_mark = gated_edges;

    // Release reset with pd high
    // The ready synchronisers clear in reset and then follow their inputs, which
    // are high here, so the two edges that release reset take two more.
    pd = 1'b1;
    edges(2);
    mid_cycle();
    rst_n = 1'b1;
    edges(RELEASE_EDGES + 5);
    check("release with pd high: held in OFF", en === 1'b0 && mask === 1'b1);
    check_gated("release with pd high: edges to release and to follow ready, then stopped", 2 + SYNC_EDGES);
    mid_cycle();
    pd = 1'b0;
    gated_mark = gated_edges;
    check_edge("pd falls after release", WAKE_EDGES, 1'b1, 1'b1);
    check_gated("pd falls after release: clock from the next edge", WAKE_EDGES);
    check_unmask("pd falls after release, ready present", WAKE_READY_EDGES);

    // Start the stopped clock from each request
    $display("requests: each one starts the stopped clock");
    edges(SYNC_EDGES);
    check_run_stopped("requests");
    mid_cycle();
    pd = 1'b1;
    check_starts("pd rises in RUN");
    wait (dut.state === 2'b00);
    edges(1);
    check_stopped("requests, OFF");
    mid_cycle();
    bias_ok = 1'b0;
    check_starts("bias_ok falls in OFF");
    edges(SYNC_EDGES);
    mid_cycle();
    ref_ok = 1'b0;
    check_starts("ref_ok falls in OFF");
    edges(SYNC_EDGES);
    mid_cycle();
    bias_ok = 1'b1;
    check_starts("bias_ok rises in OFF");
    edges(SYNC_EDGES);
    check_stopped("requests, OFF with bias_ok alone");

    // Split a synchroniser's stages with its first stage equal to the input
    mid_cycle();
    force dut.ref_sync = 2'b10;
    #10;
    release dut.ref_sync;
    check_starts("ref_ok stages disagree in OFF");
    check("ref_ok stages disagree in OFF: stages agree after the edge", dut.ref_sync === 2'b00);
    edges(SYNC_EDGES);
    mid_cycle();
    bias_ok = 1'b0;
    edges(SYNC_EDGES + 1);
    mid_cycle();
    force dut.bias_sync = 2'b10;
    #10;
    release dut.bias_sync;
    check_starts("bias_ok stages disagree in OFF");
    check("bias_ok stages disagree in OFF: stages agree after the edge", dut.bias_sync === 2'b00);
    edges(SYNC_EDGES);
    check_stopped("requests, OFF with ready absent");

    // Force the unused code and a count with the clock stopped
    mid_cycle();
    force dut.state = 2'b01;
    #10;
    release dut.state;
    check("unused code with the clock stopped in OFF: mask raised, en low", en === 1'b0 && mask === 1'b1);
    check_starts("unused code in OFF");
    check("unused code in OFF: back in OFF", dut.state === 2'b00);
    check_stopped("requests, OFF after the unused code");
    mid_cycle();
    pd = 1'b0;
    check_starts("pd falls in OFF");
    mid_cycle();
    bias_ok = 1'b1;
    ref_ok = 1'b1;
    wait (dut.state === 2'b11);
    edges(SYNC_EDGES + 2);
    check_run_stopped("requests, RUN again");
    mid_cycle();
    force dut.count = 5;
    #10;
    release dut.count;
    check_starts("count 5 in RUN");
    check("count 5 in RUN: count cleared, RUN kept", dut.count === '0 && dut.state === 2'b11 && mask === 1'b0);
    check_stopped("requests, RUN after the count");
    mid_cycle();
    force dut.state = 2'b01;
    #10;
    release dut.state;
    check("unused code with the clock stopped in RUN: mask raised, en low", en === 1'b0 && mask === 1'b1);
    check_starts("unused code in RUN");
    check("unused code in RUN: goes to OFF", dut.state === 2'b00 && mask === 1'b1);
    edges(1);
    check("unused code in RUN: back to SETTLE", dut.state === 2'b10 && mask === 1'b1);
    check_unmask("unused code in RUN: full count", SETTLE_CYCLES);

    // Glitch each raw input in RUN with the clock stopped
    // A glitch between edges is never sampled. One that spans exactly one edge
    // is sampled once and must run through both stages, so a ready glitch and a
    // pd glitch each raise the mask for a full settle with en held high. A long
    // one acts as a real change.
    for (which = 0; which < 3; which++) begin
      $display("glitches of %s in RUN", input_names[which]);
      settle_in_run();
      check_run_stopped($sformatf("%s glitches", input_names[which]));

      for (phase = 0; phase < 2; phase++) begin
        if (phase == 0)
          @(posedge clk);
        else
          mid_cycle();
        #10;
        gated_mark = gated_edges;
        pulse_input(which, SHORT_GLITCH);
        watch_outputs(5, en_fell, mask_rose);
        check($sformatf("%s glitch of %0t between edges, %s half: no edge, no output moves",
                        input_names[which], SHORT_GLITCH, phase == 0 ? "high" : "low"),
              gated_edges == gated_mark && !en_fell && !mask_rose && dut.state === 2'b11);
      end

      mid_cycle();
      pulse_input(which, EDGE_GLITCH);
      watch_outputs(DROP_EDGES, en_fell, mask_rose);
      check($sformatf("%s glitch of %0t across one edge: mask rises, en held high", input_names[which], EDGE_GLITCH),
            mask_rose && !en_fell && mask === 1'b1);
      check_unmask($sformatf("%s glitch of %0t across one edge: recovery", input_names[which], EDGE_GLITCH),
                   SETTLE_CYCLES - 1);
      edges(SYNC_EDGES);
      check_run_stopped($sformatf("%s glitch of %0t across one edge: afterwards", input_names[which], EDGE_GLITCH));
      check_followed($sformatf("%s glitch of %0t across one edge", input_names[which], EDGE_GLITCH));

      mid_cycle();
      pulse_input(which, LONG_GLITCH);
      if (which == 0) begin
        check($sformatf("pd high for %0t: powered down by its end", LONG_GLITCH), en === 1'b0 && mask === 1'b1);
        wait (dut.state === 2'b11);
      end else begin
        check($sformatf("%s low for %0t: mask raised by its end, en high", input_names[which], LONG_GLITCH),
              en === 1'b1 && mask === 1'b1);
        check_unmask($sformatf("%s low for %0t: recovery", input_names[which], LONG_GLITCH), READY_EDGES);
      end
      edges(SYNC_EDGES + 2);
      check_run_stopped($sformatf("%s long glitch: afterwards", input_names[which]));
    end

    // Pulse pd across one edge twice, far apart, in RUN
    $display("two one-edge pd pulses in RUN, 20 us apart");
    settle_in_run();
    for (value = 0; value < 2; value++) begin
      mid_cycle();
      pulse_input(0, EDGE_GLITCH);
      watch_outputs(SYNC_EDGES + SETTLE_CYCLES + 4, en_fell, mask_rose);
      check($sformatf("pd pulse %0d across one edge: en held high, back in RUN", value + 1),
            !en_fell && mask_rose && dut.state === 2'b11 && mask === 1'b0);
      gated_mark = gated_edges;
      #(20us);
      check($sformatf("pd pulse %0d: clock stopped in RUN over 20 us", value + 1),
            gated_edges == gated_mark && dut.state === 2'b11);
    end

    // Drop por_ok at every phase of the period in OFF, SETTLE and RUN
    $display("reset: rst_n falls at several phases in each state");
    for (value = 0; value < 3; value++) begin
      for (phase = 0; phase < 5; phase++) begin
        mid_cycle();
        pd = (value == 0);
        bias_ok = (value == 2);
        ref_ok = 1'b1;
        wait (dut.state === (value == 0 ? 2'b00 : value == 1 ? 2'b10 : 2'b11));
        edges(SYNC_EDGES + 2);
        @(posedge clk);
        #(phase * 24.75ns);
        rst_n = 1'b0;
        #0.1;
        check($sformatf("rst_n falls %0.2f ns after an edge in %s: en low and mask high at once",
                        phase * 24.75, value == 0 ? "OFF" : value == 1 ? "SETTLE" : "RUN"),
              en === 1'b0 && mask === 1'b1 && dut.state === 2'b00 && dut.reset_n === 1'b0);
        gated_mark = gated_edges;
        edges(3);
        check_gated("rst_n held low: clock stopped", 0);
        check_cleared("rst_n held low");
        mid_cycle();
        rst_n = 1'b1;
        pd = 1'b0;
        bias_ok = 1'b1;
        check_edge("release after the reset", RELEASE_EDGES, 1'b1, 1'b1);
      end
    end

    // Glitch rst_n low in RUN with the clock stopped
    // Any low on rst_n clears the sequencer at once, however short, and the
    // release then runs as after a power-up.
    $display("reset: rst_n glitches in RUN");
    for (phase = 0; phase < 3; phase++) begin
      settle_in_run();
      check_run_stopped($sformatf("rst_n glitch %0d", phase + 1));
      if (phase == 0)
        @(posedge clk);
      else
        mid_cycle();
      #10;
      rst_n = 1'b0;
      #0.1;
      check($sformatf("rst_n low for %0t: en low and mask high at once", phase < 2 ? SHORT_GLITCH : EDGE_GLITCH),
            en === 1'b0 && mask === 1'b1 && dut.state === 2'b00);
      #((phase < 2 ? SHORT_GLITCH : EDGE_GLITCH) - 0.1ns);
      rst_n = 1'b1;
      check_edge($sformatf("release after rst_n low for %0t", phase < 2 ? SHORT_GLITCH : EDGE_GLITCH),
                 RELEASE_EDGES, 1'b1, 1'b1);
    end
    wait (dut.state === 2'b11);

    // Report the stopped edges seen by the monitor
    $display("      %0d edges held back, %0d in RUN and %0d in OFF", stopped_edges, stopped_in_run, stopped_in_off);
    check("clock stopped in RUN and in OFF", stopped_in_run > 0 && stopped_in_off > 0);
    check($sformatf("both stages of every synchroniser agree at each of %0d stopped edges", stopped_edges),
          stale_stops == 0);

    // Enumerate flop states and inputs with the bench clock stopped
    $display("enumeration: every flop state and input, one forced edge each");
    mid_cycle();
    clock_running = 1'b0;
    reset_seen = 1'b0;
    #10;
    enumerate(cases, missed, stopped, bad_stops);
    $display("      %0d cases, %0d with the clock stopped", cases, stopped);
    check($sformatf("enumeration: every edge that would change a flop is requested (%0d cases)", cases),
          missed == 0 && cases == ENUMERATED);
    check($sformatf("enumeration: stopped only in OFF or RUN with every stage on its input (%0d cases)", stopped),
          bad_stops == 0 && stopped > 0);
    rst_n = 1'b0;
    #1;
    check("enumeration: no request while rst_n is low", dut.clock_request === 1'b0);

    check("no unknown en or mask after reset", unknowns == 0);

    // Report the count; the caller judges it
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
