// Wake-up and burst sequencer of the receiver. After PD falls, the release is synchronised to CLK by two flops
// and a counter starts: FAST is high for WAKE_FAST_CYCLES clocks, then ACQ for ACQ_CYCLES clocks, and READY
// and SLOW rise after WAKE_CYCLES clocks. Once READY is high, a sampled rising edge of BURST drops SLOW and
// gives FAST_CYCLES clocks of FAST and TRACK_CYCLES of plain tracking before SLOW returns. PD resets every
// flop asynchronously and gates CLK at the input gate, so nothing toggles while the macro sleeps.
`timescale 1ns / 1ps

module cpr_wake_seq #(
    parameter int WAKE_FAST_CYCLES = 16,
    parameter int ACQ_CYCLES = 32,
    parameter int WAKE_CYCLES = 64,
    parameter int FAST_CYCLES = 8,
    parameter int TRACK_CYCLES = 4
) (
    input  logic CLK,
    input  logic PD,
    input  logic BURST,
    output logic ACQ,
    output logic FAST,
    output logic SLOW,
    output logic READY
);

  localparam int Width = $clog2(WAKE_CYCLES + 1);
  localparam int WindowWidth = $clog2(FAST_CYCLES + TRACK_CYCLES + 1);

  // The wake-up windows are decoded from the count, so ACQ must end by READY.
  if (WAKE_FAST_CYCLES < 1 || ACQ_CYCLES < 1 || WAKE_FAST_CYCLES + ACQ_CYCLES > WAKE_CYCLES ||
      FAST_CYCLES < 1 || TRACK_CYCLES < 0) begin : g_cycles_out_of_range
    $error("cpr_wake_seq: the window lengths do not fit the wake-up count");
  end

  logic clock;
  logic reset_n;
  logic [1:0] release_sync;
  logic [Width-1:0] count;
  logic burst_last;
  logic [WindowWidth-1:0] window_count;

  logic wake_start;
  logic wake_fast_end;
  logic acq_end;
  logic wake_end;
  logic burst_start;
  logic burst_window;
  logic burst_fast_end;
  logic burst_end;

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

  // wake-up windows
  // The count holds at WAKE_CYCLES, so each of these matches once after a release.
  assign wake_start = release_sync[0] & ~release_sync[1];
  assign wake_fast_end = release_sync[1] && count == Width'(WAKE_FAST_CYCLES - 1);
  assign acq_end = release_sync[1] && count == Width'(WAKE_FAST_CYCLES + ACQ_CYCLES - 1);
  assign wake_end = release_sync[1] && count == Width'(WAKE_CYCLES - 1);

  // burst edge and window
  // BURST is sampled on every edge, also before READY, so a level held across the READY edge
  // is not taken for a rising edge. A window runs while READY is high and SLOW is low.
  assign burst_start = READY & BURST & ~burst_last;
  assign burst_window = READY & ~SLOW;
  assign burst_fast_end = burst_window && window_count == WindowWidth'(FAST_CYCLES - 1);
  assign burst_end = burst_window && window_count == WindowWidth'(FAST_CYCLES + TRACK_CYCLES - 1);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      burst_last <= 1'b0;
      window_count <= '0;
    end else begin
      burst_last <= BURST;
      if (burst_start) window_count <= '0;
      else if (burst_window) window_count <= window_count + 1'b1;
    end
  end

  // switch controls
  // FAST, ACQ and SLOW drive analog switches, so each is a flop of its own and cannot glitch.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      FAST <= 1'b0;
      ACQ <= 1'b0;
      SLOW <= 1'b0;
    end else begin
      if (wake_start || burst_start) FAST <= 1'b1;
      else if (wake_fast_end || burst_fast_end) FAST <= 1'b0;

      if (wake_fast_end) ACQ <= 1'b1;
      else if (acq_end) ACQ <= 1'b0;

      if (burst_start) SLOW <= 1'b0;
      else if (wake_end || burst_end) SLOW <= 1'b1;
    end
  end

endmodule
