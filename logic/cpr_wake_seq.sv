// Wake-up sequencer of the receiver. After PD falls, the release is synchronised to CLK by two flops and a
// counter starts. ACQ is high from the synchronised release until ACQ_CYCLES clocks have passed, and READY
// rises after WAKE_CYCLES clocks and stays high. PD resets the synchroniser, the count and READY
// asynchronously and gates CLK at the input gate, so nothing toggles while the macro sleeps.
`timescale 1ns / 1ps

module cpr_wake_seq #(
    parameter int ACQ_CYCLES = 80,
    parameter int WAKE_CYCLES = 110
) (
    input  logic CLK,
    input  logic PD,
    output logic ACQ,
    output logic READY
);

  localparam int Width = $clog2(WAKE_CYCLES + 1);

  logic clock;
  logic reset_n;
  logic [1:0] release_sync;
  logic [Width-1:0] count;
  logic acq_done;

  assign clock = CLK & ~PD;
  assign reset_n = ~PD;

  // release synchroniser
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  // wake-up count
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      count <= '0;
      READY <= 1'b0;
    end else if (release_sync[1]) begin
      if (count != Width'(WAKE_CYCLES)) count <= count + 1'b1;
      READY <= (count >= Width'(WAKE_CYCLES - 1));
    end
  end

  // ACQ window
  // ACQ is the synchronised release gated by acq_done, so it rises with the release itself.
  // acq_done has no asynchronous reset: it holds through PD and is cleared by the first edges
  // after PD falls, so the reset moves only one input of the gate and ACQ cannot glitch.
  always_ff @(posedge clock) begin
    if (!release_sync[1]) acq_done <= 1'b0;
    else if (count == Width'(ACQ_CYCLES - 1)) acq_done <= 1'b1;
  end

  assign ACQ = release_sync[1] & ~acq_done;

endmodule
