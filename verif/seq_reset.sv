//------------------------------------------------------------------------------
// seq_reset.sv  unknown outputs of the sequencer around reset
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_reset;

  localparam int Period      = 1000;
  localparam int Half        = Period / 2;
  localparam int HeldClocks  = 6;
  localparam int AfterClocks = 140;
  localparam int BlankClocks = 80;
  localparam int MinChecks   = 2 * (HeldClocks + AfterClocks + BlankClocks);

  // Every register of the sequencer starts at x, and so do rst_n and blank.
  `include "seq_dut.svh"

  //----------------------------------------------------------------------------
  // Unknown count
  //----------------------------------------------------------------------------

  int   checks;
  int   unknown;
  logic checking;

  task automatic check(input string where);
    logic [6:0] outputs;
    outputs = {stale, busy, ready, corr1, sense1, null2, short2};
    checks += 1;
    for (int bit_index = 0; bit_index < 7; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown += 1;
        if (unknown <= 20)
          $display("unknown at %0t ns, %s: {stale busy ready corr1 sense1 null2 short2} %b",
                   $time, where, outputs);
      end
    end
  endtask

  initial checking = 1'b0;

  always @(clk) begin
    #(Half / 4);
    if (checking) check(clk ? "after rising edge" : "after falling edge");
    #(Half / 2);
    if (checking) check(clk ? "before falling edge" : "before rising edge");
  end

  //----------------------------------------------------------------------------
  // Stimulus
  //----------------------------------------------------------------------------
  // blank stays unknown while reset is held, because the synchroniser must
  // not pass it on before release.

  initial begin
    #(2 * Period + 300);
    rst_n = 1'b0;
    #1 check("reset asserted");
    checking = 1'b1;

    #(HeldClocks * Period);
    rst_n = 1'b1;
    blank = 1'b0;
    #(AfterClocks * Period / 2);
    blank = 1'b1;
    #(BlankClocks * Period);
    blank = 1'b0;
    #(AfterClocks * Period / 2);

    checking = 1'b0;
    $display("seq_reset: %0d checks of seven outputs", checks);
    if (checks < MinChecks) $fatal(1, "seq_reset: too few checks");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
