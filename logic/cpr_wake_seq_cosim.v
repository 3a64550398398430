// Scalar-port top of the synthesised sequencer for ngspice's d_cosim
`timescale 1ns / 1ps

module cpr_wake_seq_cosim (
    input  wire CLK,
    input  wire PD,
    input  wire BURST,
    output wire ACQ,
    output wire FAST,
    output wire SLOW,
    output wire READY
);

  cpr_wake_seq seq (
      .CLK  (CLK),
      .PD   (PD),
      .BURST(BURST),
      .ACQ  (ACQ),
      .FAST (FAST),
      .SLOW (SLOW),
      .READY(READY)
  );

endmodule
