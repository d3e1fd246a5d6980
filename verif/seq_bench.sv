//------------------------------------------------------------------------------
// seq_bench.sv  self-checking testbench of the frame sequencer
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_bench;

  localparam int Period      = 1000;
  localparam int Half        = Period / 2;
  localparam int FrameClocks = 32;
  localparam int Steps       = 7;
  localparam int ShownErrors = 20;

  // Blank window and ready, in counts and frames
  localparam int WindowFirst = 12;
  localparam int WindowLast  = 19;
  localparam int ReadyFrames = 3;

  // Coverage that every run must reach
  localparam int MinChecks   = 4000;
  localparam int MinSkipped  = 8;
  localparam int MinKept     = 20;
  localparam int MinReady    = 3;
  localparam int MinResets   = 8;

  //----------------------------------------------------------------------------
  // Step table
  //----------------------------------------------------------------------------
  // Closed switches as {corr1, sense1, null2, short2}

  //                                  short  null   store  sense  correct store  repeat
  int         step_clocks [Steps] = '{5,     5,     4,     5,     5,       4,     4};
  logic [3:0] step_closed [Steps] = '{4'h1,  4'h3,  4'h1,  4'h4,  4'hc,    4'h4,  4'h1};
  logic       step_busy   [Steps] = '{0,     0,     0,     1,     1,       0,     0};

  //----------------------------------------------------------------------------
  // Device under test
  //----------------------------------------------------------------------------

  `include "seq_dut.svh"

  //----------------------------------------------------------------------------
  // Reference model
  //----------------------------------------------------------------------------
  // Rising edges fall on 500 ns + k * 1 us. The model counts rising edges
  // after rst_n rises. The third is count 0 of the first frame.

  int         edges;
  int         count;
  logic       counting;
  logic [1:0] blank_seen;
  logic       skip;
  logic [3:0] closed_now;
  logic [3:0] closed_before;
  logic       busy_model;
  logic       ready_model;

  int frames_skipped;
  int frames_kept;
  int ready_rises;
  int resets;

  function automatic int step_of(input int position);
    int first;
    first = 0;
    for (int step = 0; step < Steps; step++) begin
      if (position < first + step_clocks[step]) return step;
      first += step_clocks[step];
    end
    return -1;
  endfunction

  task automatic model_clear;
    edges         = 0;
    count         = 0;
    counting      = 1'b0;
    blank_seen    = 2'b00;
    skip          = 1'b0;
    closed_now    = 4'h0;
    closed_before = 4'h0;
    busy_model    = 1'b0;
    ready_model   = 1'b0;
  endtask

  task automatic model_edge;
    int   index;
    int   step;
    logic synced;

    edges         += 1;
    synced        = blank_seen[1];
    blank_seen    = {blank_seen[0], blank};
    closed_before = closed_now;
    if (edges < 3) return;

    index    = edges - 3;
    count    = index % FrameClocks;
    counting = 1'b1;
    step     = step_of(count);

    if (count == WindowFirst) skip = synced;
    else if (count > WindowFirst && count <= WindowLast) skip = skip | synced;

    closed_now = step_closed[step];
    if (skip) closed_now[3] = 1'b0;
    busy_model = step_busy[step];

    if (index == ReadyFrames * FrameClocks) begin
      ready_model = 1'b1;
      ready_rises += 1;
    end
    if (count == WindowLast) begin
      if (skip) frames_skipped += 1;
      else      frames_kept    += 1;
    end
  endtask

  initial model_clear();
  always @(negedge rst_n) model_clear();
  always @(posedge clk) if (rst_n === 1'b1) model_edge();

  // A switch opens at the rising edge and closes at the falling edge after
  // it, so in the high half only switches closed in both counts are closed.
  function automatic logic [5:0] expected;
    logic [3:0] closed;
    closed = clk ? (closed_before & closed_now) : closed_now;
    return {busy_model, ready_model, closed};
  endfunction

  //----------------------------------------------------------------------------
  // Checker
  //----------------------------------------------------------------------------

  int checks;
  int errors;

  task automatic check(input string where);
    logic [5:0] seen;
    logic [5:0] wanted;
    seen   = {busy, ready, corr1, sense1, null2, short2};
    wanted = expected();
    checks += 1;
    if (seen !== wanted) begin
      errors += 1;
      if (errors <= ShownErrors)
        $display("mismatch at %0t ns, %s, count %0d: {busy ready corr1 sense1 null2 short2} %b, expected %b",
                 $time, where, count, seen, wanted);
    end
  endtask

  // Each half period is checked at its middle
  always @(clk) begin
    #(Half / 2);
    check(clk ? "high half" : "low half");
  end

  //----------------------------------------------------------------------------
  // Stimulus helpers
  //----------------------------------------------------------------------------

  int seed = 4711;

  function automatic int random_range(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // Returns 1 ns after the rising edge that starts the given count
  task automatic wait_count(input int target);
    do begin
      @(posedge clk);
      #1;
    end while (!(counting && count == target));
  endtask

  // Raw blank high across one rising edge, so the sequencer sees it at count
  task automatic blank_seen_at(input int target);
    wait_count(target - 3);
    #300 blank = 1'b1;
    wait_count(target - 2);
    #300 blank = 1'b0;
  endtask

  // Time from now to a point at least 5 ns clear of every rising edge
  task automatic clear_of_rising_edge;
    int phase;
    phase = int'(($time - Half) % Period);
    if (phase < 5) #(5 - phase);
    else if (phase > Period - 5) #(Period + 5 - phase);
  endtask

  task automatic assert_reset;
    clear_of_rising_edge();
    rst_n = 1'b0;
    resets += 1;
    #1 check("reset asserted");
  endtask

  task automatic release_reset;
    clear_of_rising_edge();
    rst_n = 1'b1;
  endtask

  task automatic run_frames(input int frames);
    repeat (frames * FrameClocks) @(posedge clk);
  endtask

  //----------------------------------------------------------------------------
  // Stimulus
  //----------------------------------------------------------------------------

  initial begin
    rst_n = 1'b0;
    blank = 1'b0;

    // first release at an arbitrary phase, then free frames up to ready
    #(3 * Period + 217);
    release_reset();
    run_frames(5);

    // blank seen once at a chosen count: only 12 to 19 skip corr1
    blank_seen_at(11);
    blank_seen_at(12);
    blank_seen_at(19);
    blank_seen_at(20);
    blank_seen_at(15);
    blank_seen_at(4);
    blank_seen_at(27);

    // pulse between two rising edges, never sampled
    wait_count(14);
    #300 blank = 1'b1;
    #400 blank = 1'b0;

    // long blank from count 20 over two whole frames, down at count 5
    wait_count(20);
    #400 blank = 1'b1;
    repeat (3) wait_count(5);
    #300 blank = 1'b0;

    // long blank from count 3 that falls inside the window two frames on
    wait_count(3);
    #400 blank = 1'b1;
    repeat (3) wait_count(14);
    #300 blank = 1'b0;
    run_frames(1);

    // random pulses
    repeat (24) begin
      repeat (random_range(1, 40)) @(posedge clk);
      #(random_range(5, Period - 5)) blank = 1'b1;
      repeat (random_range(0, 12)) @(posedge clk);
      #(random_range(5, Period - 5)) blank = 1'b0;
    end
    run_frames(1);

    // reset in the correct step, released 2.3 clocks later
    wait_count(21);
    #123 assert_reset();
    #2300 release_reset();
    run_frames(4);

    // reset in the high half of the sense step's first clock
    wait_count(14);
    #200 assert_reset();
    #(random_range(1000, 5000)) release_reset();
    run_frames(4);

    // reset pulse that no clock edge sees
    wait_count(6);
    #100 assert_reset();
    #250 release_reset();
    run_frames(2);

    // blank held high through reset and release
    wait_count(25);
    #300 blank = 1'b1;
    wait_count(8);
    #50 assert_reset();
    #3333 release_reset();
    run_frames(2);
    #100 blank = 1'b0;
    run_frames(1);

    // resets and releases at random phases with random blank
    repeat (6) begin
      repeat (random_range(1, 80)) @(posedge clk);
      #(random_range(5, Period - 5)) assert_reset();
      #(random_range(100, 4000)) release_reset();
      repeat (random_range(30, 70)) @(posedge clk);
      #(random_range(5, Period - 5)) blank = 1'b1;
      repeat (random_range(1, 20)) @(posedge clk);
      #(random_range(5, Period - 5)) blank = 1'b0;
    end
    run_frames(5);

    $display("seq_bench: %0d checks, corr1 skipped in %0d frames and kept in %0d, ready rose %0d times, %0d resets",
             checks, frames_skipped, frames_kept, ready_rises, resets);
    if (checks < MinChecks || frames_skipped < MinSkipped || frames_kept < MinKept ||
        ready_rises < MinReady || resets < MinResets)
      $fatal(1, "seq_bench: coverage not reached");
    $display("errors = %0d", errors);
    $finish;
  end

  initial begin
    #(5_000 * Period);
    $fatal(1, "seq_bench: stimulus did not end");
  end

endmodule
