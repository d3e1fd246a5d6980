//------------------------------------------------------------------------------
// az_sequencer.sv  auto-zero frame sequencer
//------------------------------------------------------------------------------

module az_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic blank,
    output logic short2,
    output logic null2,
    output logic sense1,
    output logic corr1,
    output logic ready,
    output logic busy,
    output logic stale
);

  // Switch order in the closed vectors: short2, null2, sense1, corr1
  localparam int Switches = 4;

  // A correction older than this many clocks is stale
  localparam int StaleClocks = 64;

  logic [1:0]          reset_sync;
  logic                core_rst_n;
  logic [1:0]          blank_sync;
  logic                blank_synced;
  logic                started;
  logic [4:0]          count;
  logic [4:0]          count_next;
  logic                waiting;
  logic                waiting_next;
  logic                resume;
  logic                resume_next;
  logic [1:0]          frames_done;
  logic                corrected;
  logic [6:0]          age;
  logic [6:0]          age_next;
  logic [Switches-1:0] closed_next;
  logic [Switches-1:0] closed_rise;
  logic [Switches-1:0] closed_fall;

  //----------------------------------------------------------------------------
  // Reset and blank synchronisers
  //----------------------------------------------------------------------------
  // rst_n clears the reset stages at once, and through core_rst_n every other
  // register, so the switches open without a clock. Release takes two rising
  // edges.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign core_rst_n = reset_sync[1];

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) blank_sync <= 2'b00;
    else             blank_sync <= {blank_sync[0], blank};
  end

  assign blank_synced = blank_sync[1];

  //----------------------------------------------------------------------------
  // Frame counter
  //----------------------------------------------------------------------------
  // Edge timing, with t0 the first rising clock edge after rst_n rises and
  // times in clock periods (us at 1 MHz), for frames that run through:
  //
  //   edge                      time                     action
  //   rising                    t0                       reset stage 1 set
  //   rising                    t0 + 1                   core_rst_n released
  //   rising, count 0           t0 + 2 + 32*(f-1)        step 1 of frame f starts
  //   rising, count 5           t0 + 2 + 32*(f-1) + 5    step 2 starts
  //   rising, count 10          t0 + 2 + 32*(f-1) + 10   step 3 starts, null2 opens
  //   rising, count 14          t0 + 2 + 32*(f-1) + 14   step 4 starts, short2 opens, busy rises
  //   rising, count 19          t0 + 2 + 32*(f-1) + 19   step 5 starts
  //   rising, count 24          t0 + 2 + 32*(f-1) + 24   step 6 starts, corr1 opens, busy falls
  //   rising, count 28          t0 + 2 + 32*(f-1) + 28   step 7 starts, sense1 opens
  //   falling after a start     start + 0.5              switches of the new step close
  //   rising, count 0, frame 4  t0 + 98                  ready rises
  //
  // A switch that stays closed across a step boundary does not move. short2
  // is closed from step 7 straight through step 3 of the next frame, and
  // first closes at t0 + 2.5. A release of rst_n within the recovery time of
  // the reset stages before t0 can move every time by one clock.
  //
  // Blank window: the rising edges that start counts 12 to 19, eight in all,
  // each see blank_synced, which blank set at the rising edge two clocks
  // earlier (counts 10 to 17). The first of them that sees it high abandons
  // the frame instead of starting its count. corr1 never closes in that
  // frame, and the edge opens sense1 if it is closed. The edge that starts
  // count 19 is the last one and still counts, because corr1 would close on
  // the falling edge after it.
  //
  // Waiting: only short2 is closed, as in the repeat step, so OP2's inverting
  // input never floats, and busy is low. The first edge that sees
  // blank_synced low sets resume, and the edge after it starts count 0 of a
  // new frame, so that OP2 is nulled again before the correct step. A frame
  // is complete when it reaches count 31.

  always_comb begin
    count_next   = count;
    waiting_next = waiting;
    resume_next  = 1'b0;
    if (!started) begin
      count_next = 5'd0;
    end else if (waiting) begin
      if (resume) begin
        waiting_next = 1'b0;
        count_next   = 5'd0;
      end else begin
        resume_next = !blank_synced;
      end
    end else begin
      count_next = count + 5'd1;
      if (blank_synced && count_next >= 5'd12 && count_next <= 5'd19)
        waiting_next = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      started     <= 1'b0;
      count       <= 5'd0;
      waiting     <= 1'b0;
      resume      <= 1'b0;
      frames_done <= 2'd0;
      ready       <= 1'b0;
    end else begin
      started <= 1'b1;
      count   <= count_next;
      waiting <= waiting_next;
      resume  <= resume_next;
      if (started && !waiting && count == 5'd31) begin
        if (frames_done == 2'd2) ready <= 1'b1;
        if (frames_done != 2'd3) frames_done <= frames_done + 2'd1;
      end
    end
  end

  //----------------------------------------------------------------------------
  // Age of the correction
  //----------------------------------------------------------------------------
  // A correction is complete when corr1 opens at count 24. The age saturates
  // one past StaleClocks. Reset sets stale, because the holds carry no
  // correction of this run until the first frame's correct step.

  assign corrected = started && !waiting && count == 5'd23;

  always_comb begin
    if (corrected)                           age_next = 7'd0;
    else if (age > 7'(StaleClocks))          age_next = age;
    else                                     age_next = age + 7'd1;
  end

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      age   <= 7'(StaleClocks + 1);
      stale <= 1'b1;
    end else begin
      age   <= age_next;
      stale <= age_next > 7'(StaleClocks);
    end
  end

  //----------------------------------------------------------------------------
  // Step decode
  //----------------------------------------------------------------------------

  always_comb begin
    if (waiting_next)            closed_next = 4'b0001;  // wait, OP2 shorted
    else if (count_next < 5'd5)  closed_next = 4'b0001;  // short OP2
    else if (count_next < 5'd10) closed_next = 4'b0011;  // null OP2
    else if (count_next < 5'd14) closed_next = 4'b0001;  // store
    else if (count_next < 5'd19) closed_next = 4'b0100;  // sense OP1
    else if (count_next < 5'd24) closed_next = 4'b1100;  // correct OP1
    else if (count_next < 5'd28) closed_next = 4'b0100;  // store
    else                         closed_next = 4'b0001;  // repeat
  end

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) busy <= 1'b0;
    else             busy <= !waiting_next && count_next >= 5'd14 && count_next < 5'd24;
  end

  //----------------------------------------------------------------------------
  // Break-before-make outputs
  //----------------------------------------------------------------------------
  // Each output is the AND of a rising-edge and a falling-edge register, so a
  // switch opens on the rising edge and closes half a clock later. The two
  // registers never change on the same edge, so the outputs cannot glitch.

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) closed_rise <= '0;
    else             closed_rise <= closed_next;
  end

  always_ff @(negedge clk or negedge core_rst_n) begin
    if (!core_rst_n) closed_fall <= '0;
    else             closed_fall <= closed_rise;
  end

  assign short2 = closed_rise[0] & closed_fall[0];
  assign null2  = closed_rise[1] & closed_fall[1];
  assign sense1 = closed_rise[2] & closed_fall[2];
  assign corr1  = closed_rise[3] & closed_fall[3];

endmodule
