//------------------------------------------------------------------------------
// seq_dut.svh  sequencer instance and clock of the logic benches
//------------------------------------------------------------------------------

  logic clk;
  logic rst_n;
  logic blank;
  logic short2;
  logic null2;
  logic sense1;
  logic corr1;
  logic ready;
  logic busy;
  logic stale;

  az_sequencer dut (
      .clk   (clk),
      .rst_n (rst_n),
      .blank (blank),
      .short2(short2),
      .null2 (null2),
      .sense1(sense1),
      .corr1 (corr1),
      .ready (ready),
      .busy  (busy),
      .stale (stale)
  );

  initial clk = 1'b0;
  always #(Half) clk = ~clk;
