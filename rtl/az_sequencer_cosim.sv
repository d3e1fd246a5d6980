//------------------------------------------------------------------------------
// az_sequencer_cosim.sv  sequencer wrapper for ngspice d_cosim
//------------------------------------------------------------------------------

// d_cosim takes one input and one output vector, most significant bit first:
// the bench lists [blank rst_n clk] and [stale busy ready corr1 sense1 null2
// short2].
module az_sequencer_cosim (
    input  logic [2:0] din,
    output logic [6:0] dout
);

  az_sequencer sequencer (
      .clk   (din[0]),
      .rst_n (din[1]),
      .blank (din[2]),
      .short2(dout[0]),
      .null2 (dout[1]),
      .sense1(dout[2]),
      .corr1 (dout[3]),
      .ready (dout[4]),
      .busy  (dout[5]),
      .stale (dout[6])
  );

endmodule
