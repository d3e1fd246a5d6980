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

  // Blank window, restart, stale and ready, in counts, clocks and frames
  localparam int WindowFirst  = 12;
  localparam int WindowLast   = 19;
  localparam int CorrectOpens = 24;
  localparam int RestartAfter = 2;
  localparam int StaleAge     = 64;
  localparam int ReadyFrames  = 3;

  // Coverage that every run must reach
  localparam int MinChecks    = 9000;
  localparam int MinAbandoned = 20;
  localparam int MinKept      = 40;
  localparam int MinAtCount   = 1;
  localparam int MinStale     = 4;
  localparam int MinReady     = 3;
  localparam int MinResets    = 9;

  //----------------------------------------------------------------------------
  // Step table
  //----------------------------------------------------------------------------
  // Closed switches as {corr1, sense1, null2, short2}

  //                                  short  null   store  sense  correct store  repeat
  int         step_clocks [Steps] = '{5,     5,     4,     5,     5,       4,     4};
  logic [3:0] step_closed [Steps] = '{4'h1,  4'h3,  4'h1,  4'h4,  4'hc,    4'h4,  4'h1};
  logic       step_busy   [Steps] = '{0,     0,     0,     1,     1,       0,     0};

  // A withheld frame waits with OP2's inputs shorted and busy low
  localparam logic [3:0] WaitClosed = 4'h1;

  //----------------------------------------------------------------------------
  // Device under test
  //----------------------------------------------------------------------------

  `include "seq_dut.svh"

  //----------------------------------------------------------------------------
  // Reference model
  //----------------------------------------------------------------------------
  // Rising edges fall on 500 ns + k * 1 us. The model counts rising edges
  // after rst_n rises. The third is count 0 of the first frame, and from it
  // on blank passes two stages before the frame sees it. A frame that sees
  // blank at counts 12 to 19 stops there, and starts again at count 0 two
  // edges after the edge at which the second stage falls.

  int         edges;
  int         count;
  logic       counting;
  logic       waiting;
  int         fell_at;
  logic [1:0] blank_seen;
  logic [3:0] closed_now;
  logic [3:0] closed_before;
  logic       busy_model;
  logic       ready_model;
  logic       stale_model;
  int         frames_complete;
  int         corrected_at;

  int frames_abandoned;
  int frames_kept;
  int abandoned_at [WindowLast + 1];
  int stale_rises;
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
    edges           = 0;
    count           = 0;
    counting        = 1'b0;
    waiting         = 1'b0;
    fell_at         = -1;
    blank_seen      = 2'b00;
    closed_now      = 4'h0;
    closed_before   = 4'h0;
    busy_model      = 1'b0;
    ready_model     = 1'b0;
    stale_model     = 1'b1;
    frames_complete = 0;
    corrected_at    = -1;
  endtask

  task automatic model_edge;
    int   step;
    logic synced;
    logic stale_before;

    edges         += 1;
    closed_before = closed_now;
    if (edges < 3) return;

    synced     = blank_seen[1];
    blank_seen = {blank_seen[0], blank};

    // count, withheld frames and restarts
    if (edges == 3) begin
      count    = 0;
      counting = 1'b1;
    end else if (waiting && fell_at >= 0 && edges == fell_at + RestartAfter) begin
      waiting  = 1'b0;
      counting = 1'b1;
      fell_at  = -1;
      count    = 0;
    end else if (!waiting) begin
      if (count == FrameClocks - 1) begin
        frames_complete += 1;
        if (frames_complete == ReadyFrames) begin
          ready_model = 1'b1;
          ready_rises += 1;
        end
      end
      count = (count + 1) % FrameClocks;
      if (synced && count >= WindowFirst && count <= WindowLast) begin
        waiting  = 1'b1;
        counting = 1'b0;
        frames_abandoned    += 1;
        abandoned_at[count] += 1;
      end else if (count == WindowLast) begin
        frames_kept += 1;
      end
    end
    if (waiting && fell_at < 0 && !blank_seen[1]) fell_at = edges;

    // switches and busy
    if (waiting) begin
      closed_now = WaitClosed;
      busy_model = 1'b0;
    end else begin
      step       = step_of(count);
      closed_now = step_closed[step];
      busy_model = step_busy[step];
    end

    // age of the last correction, which completes as corr1 opens
    if (!waiting && count == CorrectOpens) corrected_at = edges;
    stale_before = stale_model;
    stale_model  = corrected_at < 0 || edges - corrected_at > StaleAge;
    if (stale_model && !stale_before) stale_rises += 1;
  endtask

  initial model_clear();
  always @(negedge rst_n) model_clear();
  always @(posedge clk) if (rst_n === 1'b1) model_edge();

  // A switch opens at the rising edge and closes at the falling edge after
  // it, so in the high half only switches closed in both counts are closed.
  function automatic logic [6:0] expected;
    logic [3:0] closed;
    closed = clk ? (closed_before & closed_now) : closed_now;
    return {stale_model, busy_model, ready_model, closed};
  endfunction

  //----------------------------------------------------------------------------
  // Checker
  //----------------------------------------------------------------------------

  int checks;
  int errors;

  task automatic check(input string where);
    logic [6:0] seen;
    logic [6:0] wanted;
    string      state;
    seen   = {stale, busy, ready, corr1, sense1, null2, short2};
    wanted = expected();
    checks += 1;
    if (seen !== wanted) begin
      errors += 1;
      state = $sformatf("count %0d", count);
      if (waiting) state = {state, ", waiting"};
      if (errors <= ShownErrors)
        $display("mismatch at %0t ns, %s, %s: {stale busy ready corr1 sense1 null2 short2} %b, expected %b",
                 $time, where, state, seen, wanted);
    end
  endtask

  // Each half period is checked at its middle
  always @(clk) begin
    #(Half / 4);
    check(clk ? "high half, early" : "low half, early");
    #(Half / 2);
    check(clk ? "high half, late" : "low half, late");
  end

  //----------------------------------------------------------------------------
  // Stimulus helpers
  //----------------------------------------------------------------------------

  int seed = 4711;

  function automatic int random_range(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // Returns 1 ns after the rising edge that starts the given count of a
  // running frame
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

  // Raw blank up at a count plus an offset in ns, down a number of clocks on
  task automatic blank_pulse(input int target, input int offset, input int clocks);
    wait_count(target);
    #(offset) blank = 1'b1;
    repeat (clocks) @(posedge clk);
    #(random_range(5, Period - 5)) blank = 1'b0;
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

    // blank seen once at a chosen count: only 12 to 19 withhold the frame
    blank_seen_at(11);
    blank_seen_at(12);
    blank_seen_at(19);
    blank_seen_at(20);
    blank_seen_at(15);
    blank_seen_at(4);
    blank_seen_at(27);
    blank_seen_at(13);
    blank_seen_at(18);

    // pulse between two rising edges, never sampled
    wait_count(14);
    #300 blank = 1'b1;
    #400 blank = 1'b0;

    // blank over one window, from count 11 to count 20
    wait_count(11);
    #300 blank = 1'b1;
    repeat (9) @(posedge clk);
    #300 blank = 1'b0;
    run_frames(2);

    // blank rising at count 13.5, and just either side of the edge of count 17
    blank_pulse(13, Half, 12);
    run_frames(1);
    wait_count(16);
    #(Period - 100) blank = 1'b1;
    repeat (6) @(posedge clk);
    #300 blank = 1'b0;
    run_frames(1);
    blank_pulse(17, 100, 25);
    run_frames(2);

    // blank held over ten frames, then released
    blank_pulse(13, Half, 10 * FrameClocks);
    run_frames(3);

    // blank held over three frames from the repeat step
    blank_pulse(29, 200, 3 * FrameClocks);
    run_frames(2);

    // blank released in each step of a frame, after 1 to 6 clocks high
    for (int step = 0; step < Steps; step++) begin
      int first;
      int clocks;
      first = 0;
      for (int earlier = 0; earlier < step; earlier++) first += step_clocks[earlier];
      clocks = random_range(1, 6);
      blank_pulse((first + 1 - clocks + FrameClocks) % FrameClocks, random_range(5, Period - 5), clocks);
      run_frames(1);
    end

    // blank falling and rising again while a withheld frame waits to restart
    blank_pulse(14, 300, 6);
    @(posedge clk);
    #300 blank = 1'b1;
    repeat (4) @(posedge clk);
    #300 blank = 1'b0;
    run_frames(2);

    // withheld in two frames running
    blank_pulse(12, 600, 3);
    blank_pulse(15, 250, 40);
    run_frames(2);

    // random pulses
    repeat (40) begin
      repeat (random_range(1, 40)) @(posedge clk);
      #(random_range(5, Period - 5)) blank = 1'b1;
      repeat (random_range(0, random_range(0, 1) ? 12 : 90)) @(posedge clk);
      #(random_range(5, Period - 5)) blank = 1'b0;
    end
    run_frames(2);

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

    // reset while a withheld frame waits
    blank_pulse(10, 400, 20);
    #(5 * Period) assert_reset();
    #1700 release_reset();
    run_frames(4);

    // blank held high through reset and release
    wait_count(25);
    #300 blank = 1'b1;
    wait_count(8);
    #50 assert_reset();
    #3333 release_reset();
    run_frames(2);
    #100 blank = 1'b0;
    run_frames(1);

    // blank asserted during reset and released after it
    wait_count(3);
    #100 assert_reset();
    #1400 blank = 1'b1;
    #1200 release_reset();
    run_frames(3);
    #250 blank = 1'b0;
    run_frames(2);

    // resets and releases at random phases with random blank
    repeat (6) begin
      repeat (random_range(1, 80)) @(posedge clk);
      #(random_range(5, Period - 5)) assert_reset();
      #(random_range(100, 4000)) release_reset();
      repeat (random_range(30, 70)) @(posedge clk);
      #(random_range(5, Period - 5)) blank = 1'b1;
      repeat (random_range(1, 80)) @(posedge clk);
      #(random_range(5, Period - 5)) blank = 1'b0;
    end
    run_frames(5);

    $display("seq_bench: %0d checks, %0d frames withheld and %0d kept, stale rose %0d times, ready rose %0d times, %0d resets",
             checks, frames_abandoned, frames_kept, stale_rises, ready_rises, resets);
    $write("seq_bench: withheld at counts");
    for (int position = WindowFirst; position <= WindowLast; position++)
      $write(" %0d:%0d", position, abandoned_at[position]);
    $write("\n");
    if (checks < MinChecks || frames_abandoned < MinAbandoned || frames_kept < MinKept ||
        stale_rises < MinStale || ready_rises < MinReady || resets < MinResets)
      $fatal(1, "seq_bench: coverage not reached");
    for (int position = WindowFirst; position <= WindowLast; position++)
      if (abandoned_at[position] < MinAtCount)
        $fatal(1, "seq_bench: no frame withheld at count %0d", position);
    $display("errors = %0d", errors);
    $finish;
  end

  initial begin
    #(12_000 * Period);
    $fatal(1, "seq_bench: stimulus did not end");
  end

endmodule
