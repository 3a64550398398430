// Self-checking testbench of cpr_wake_seq, for the RTL and for the synthesised netlist (NETLIST)
`timescale 1ns / 1ps

module tb_cpr_wake_seq;

  // CLK rising edges after PD falls
  localparam int SyncStages = 2;
  localparam int AcqCycles = 80;
  localparam int WakeCycles = 110;
  localparam int AcqRise = SyncStages;
  localparam int AcqFall = SyncStages + AcqCycles;
  localparam int ReadyRise = SyncStages + WakeCycles;

  // outputs settle this long after a flop's clock or reset
  localparam real Settle = 2.0;

  logic CLK;
  logic PD;
  wire ACQ;
  wire READY;

  cpr_wake_seq dut (
      .CLK  (CLK),
      .PD   (PD),
      .ACQ  (ACQ),
      .READY(READY)
  );

  // bench clock
  real period = 20.0;
  bit clock_on = 1'b0;

  // A stopped clock holds its level, and the next toggle comes half a period after the last.
  always begin
    #(period / 2.0);
    if (clock_on) CLK = !CLK;
  end

  // reference model: CLK edges since the release
  int edges = 0;
  int offset = 0;
  bit offset_open = 1'b0;

  always @(posedge CLK) if (PD === 1'b0) edges = edges + 1;

  always @(PD) if (PD !== 1'b0) edges = 0;

  function automatic bit model_acq(int count);
    return count >= AcqRise && count < AcqFall;
  endfunction

  function automatic bit model_ready(int count);
    return count >= ReadyRise;
  endfunction

  // failure count
  int failures = 0;
  int checks = 0;
  string view_name;

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      if (failures <= 30)
        $display("FAIL %s at %0.3f ns (period %0.3f, edge %0d, PD %b, ACQ %b, READY %b)", what,
                 $realtime, period, edges, PD, ACQ, READY);
    end
  endtask

  // Every output must be known once PD has been asserted. Icarus 13 returns 1 from $isunknown
  // on a concatenation of known nets, so the test reduces the outputs with XOR instead.
  bit reset_seen = 1'b0;

  initial begin
    wait (PD === 1'b1);
    #(Settle);
    reset_seen = 1'b1;
    check((^{ACQ, READY}) !== 1'bx, "outputs known after PD");
  end

  always @(ACQ or READY) if (reset_seen) check((^{ACQ, READY}) !== 1'bx, "no x or z on ACQ or READY");

  // nothing toggles while PD is held
  bit asleep = 1'b0;

  always @(posedge PD) begin
    #(Settle);
    if (PD === 1'b1) asleep = 1'b1;
  end

  always @(negedge PD) asleep = 1'b0;

  always @(dut.clock) if (asleep && PD === 1'b1) check(1'b0, "gated clock toggles while PD is 1");

  always @(ACQ or READY) if (asleep && PD === 1'b1) check(1'b0, "output toggles while PD is 1");

  // outputs against the model at every falling CLK edge
  always @(negedge CLK) begin
    if (PD === 1'b1) begin
      check(ACQ === 1'b0 && READY === 1'b0, "ACQ and READY low while PD is 1");
    end else if (PD === 1'b0) begin
      // a release while CLK is high may or may not count the gated edge at the release
      if (offset_open && edges == AcqRise - 1 && ACQ === 1'b1) offset = 1;
      if (offset_open && edges >= AcqRise - 1) offset_open = 1'b0;
      check(ACQ === model_acq(edges + offset), $sformatf("ACQ is %0b", model_acq(edges + offset)));
      check(READY === model_ready(edges + offset), $sformatf("READY is %0b",
                                                               model_ready(edges + offset)));
    end
  end

  // sequences
  task automatic wait_edges(input int count);
    repeat (count) @(negedge CLK);
  endtask

  task automatic wait_release_edge(input int count);
    while (edges + offset < count) @(negedge CLK);
  endtask

  // release PD at a fraction of the CLK period after a falling edge (below one half: CLK low)
  task automatic release_pd(input real phase);
    @(negedge CLK);
    #(phase * period);
    offset = 0;
    offset_open = (CLK === 1'b1);
    PD = 1'b0;
  endtask

  // raise PD with CLK stopped, so only the asynchronous reset can clear the outputs
  task automatic assert_pd_stopped(input string what);
    clock_on = 1'b0;
    #(period);
    PD = 1'b1;
    #(Settle);
    check(ACQ === 1'b0 && READY === 1'b0, {"asynchronous reset, ", what});
    #(period);
    clock_on = 1'b1;
  endtask

  task automatic sleep(input int count);
    PD = 1'b1;
    wait_edges(count);
  endtask

  task automatic wake_sequence(input real clock_period);
    period = clock_period;
    clock_on = 1'b1;

    // asleep with the clock running
    sleep(20);

    // whole wake-up, READY held long past the counter's range
    release_pd(0.25);
    wait_release_edge(AcqRise);
    check(ACQ === 1'b1, "ACQ rises with the synchronised release");
    wait_release_edge(ReadyRise + 300);
    check(READY === 1'b1, "READY held");

    // PD during acquisition
    sleep(10);
    release_pd(0.05);
    wait_release_edge(40);
    check(ACQ === 1'b1, "ACQ high before PD");
    assert_pd_stopped("during ACQ");
    wait_edges(15);

    // PD between ACQ and READY, then a whole count again
    release_pd(0.45);
    wait_release_edge(100);
    assert_pd_stopped("between ACQ and READY");
    wait_edges(15);
    release_pd(0.3);
    wait_release_edge(ReadyRise + 5);
    check(READY === 1'b1, "READY after a second release");

    // PD after READY, with CLK stopped high
    @(posedge CLK);
    #(period / 4.0);
    clock_on = 1'b0;
    #(period);
    PD = 1'b1;
    #(Settle);
    check(ACQ === 1'b0 && READY === 1'b0, "asynchronous reset with CLK high");
    clock_on = 1'b1;
    wait_edges(10);

    // short PD pulse while READY is high and CLK runs
    release_pd(0.2);
    wait_release_edge(ReadyRise + 2);
    @(posedge CLK);
    #(period / 8.0);
    PD = 1'b1;
    #(0.75 * Settle);
    check(ACQ === 1'b0 && READY === 1'b0, "short PD pulse");
    PD = 1'b0;
    offset = 0;
    offset_open = 1'b1;
    wait_release_edge(ReadyRise + 2);
    check(READY === 1'b1, "READY after a short PD pulse");

    // release while CLK is high
    sleep(10);
    release_pd(0.75);
    wait_release_edge(ReadyRise + 2);
    check(READY === 1'b1, "READY after a release with CLK high");
    sleep(10);
  endtask

  initial begin
    view_name = "rtl";
`ifdef NETLIST
    view_name = "netlist";
`endif

    // power-up: inputs unknown, then PD
    PD = 1'bx;
    CLK = 1'bx;
    #(5.0);
    PD = 1'b1;
    #(5.0);
    CLK = 1'b0;

    // 50 MHz nominal, then both ends of the range
    wake_sequence(20.0);
    wake_sequence(25.0);
    wake_sequence(1000.0 / 55.0);

    $display("%s: %0d checks, %0d failed", view_name, checks, failures);
    $display("bench %s done: failures %0d", view_name, failures);
    $finish;
  end

  // watchdog
  initial begin
    #(2.0e6);
    $display("bench %s timed out", view_name);
    $fatal(1);
  end

endmodule
