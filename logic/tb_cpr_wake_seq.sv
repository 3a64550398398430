// Self-checking testbench of cpr_wake_seq, for the RTL and for the synthesised netlist (NETLIST)
`timescale 1ns / 1ps

module tb_cpr_wake_seq;

  localparam int SyncStages = 2;

  // outputs settle this long after a flop's clock or reset
  localparam real Settle = 2.0;

  logic CLK;
  logic PD;
  logic BURST;
  wire ACQ;
  wire FAST;
  wire SLOW;
  wire READY;

  cpr_wake_seq dut (
      .CLK  (CLK),
      .PD   (PD),
      .BURST(BURST),
      .ACQ  (ACQ),
      .FAST (FAST),
      .SLOW (SLOW),
      .READY(READY)
  );

  // window lengths in clocks
  int wake_fast_cycles;
  int acq_cycles;
  int wake_cycles;
  int fast_cycles;
  int track_cycles;

  // CLK rising edges after PD falls
  int acq_rise;
  int acq_fall;
  int ready_rise;

  // The netlist has lost the module's parameters, so run_bench.sh passes the values that the RTL
  // run printed to the netlist run as plusargs.
  task automatic read_window_lengths;
`ifdef NETLIST
    if (!($value$plusargs("WAKE_FAST_CYCLES=%d", wake_fast_cycles) &&
          $value$plusargs("ACQ_CYCLES=%d", acq_cycles) &&
          $value$plusargs("WAKE_CYCLES=%d", wake_cycles) &&
          $value$plusargs("FAST_CYCLES=%d", fast_cycles) &&
          $value$plusargs("TRACK_CYCLES=%d", track_cycles))) begin
      $display("bench netlist: window lengths missing from the command line");
      $fatal(1);
    end
`else
    wake_fast_cycles = dut.WAKE_FAST_CYCLES;
    acq_cycles = dut.ACQ_CYCLES;
    wake_cycles = dut.WAKE_CYCLES;
    fast_cycles = dut.FAST_CYCLES;
    track_cycles = dut.TRACK_CYCLES;
`endif
    $display("window lengths: +WAKE_FAST_CYCLES=%0d +ACQ_CYCLES=%0d +WAKE_CYCLES=%0d +FAST_CYCLES=%0d +TRACK_CYCLES=%0d",
             wake_fast_cycles, acq_cycles, wake_cycles, fast_cycles, track_cycles);
    acq_rise = SyncStages + wake_fast_cycles;
    acq_fall = acq_rise + acq_cycles;
    ready_rise = SyncStages + wake_cycles;
  endtask

  // bench clock
  real period = 20.0;
  bit clock_on = 1'b0;

  // A stopped clock holds its level, and the next toggle comes half a period after the last.
  always begin
    #(period / 2.0);
    if (clock_on) CLK = !CLK;
  end

  // reference model: CLK edges since the release, and the age of the burst window
  int edges = 0;
  int offset = 0;
  bit offset_open = 1'b0;
  int burst_age = -1;
  logic burst_sample = 1'b0;

  function automatic bit model_ready(int count);
    return count >= ready_rise;
  endfunction

  function automatic bit model_acq(int count);
    return count >= acq_rise && count < acq_fall;
  endfunction

  function automatic bit model_wake_fast(int count);
    return count >= SyncStages && count < acq_rise;
  endfunction

  function automatic bit model_fast(int count);
    return model_wake_fast(count) || (burst_age >= 0 && burst_age < fast_cycles);
  endfunction

  function automatic bit model_slow(int count);
    return model_ready(count) && burst_age < 0;
  endfunction

  // The model reads READY as it was before this edge.
  always @(posedge CLK) begin
    if (PD === 1'b0) begin
      if (model_ready(edges + offset) && BURST === 1'b1 && burst_sample === 1'b0) begin
        burst_age = 0;
      end else if (burst_age >= 0) begin
        burst_age = burst_age + 1;
        if (burst_age >= fast_cycles + track_cycles) burst_age = -1;
      end
      burst_sample = BURST;
      edges = edges + 1;
    end
  end

  always @(PD) begin
    if (PD !== 1'b0) begin
      edges = 0;
      burst_age = -1;
      burst_sample = 1'b0;
    end
  end

  // failure count
  int failures = 0;
  int checks = 0;
  string view_name;

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      if (failures <= 30)
        $display("FAIL %s at %0.3f ns (period %0.3f, edge %0d, PD %b, BURST %b, ACQ %b, FAST %b, SLOW %b, READY %b)",
                 what, $realtime, period, edges, PD, BURST, ACQ, FAST, SLOW, READY);
    end
  endtask

  // Every output must be known once PD has been asserted. Icarus 13 returns 1 from $isunknown
  // on a concatenation of known nets, so the test reduces the outputs with XOR instead.
  bit reset_seen = 1'b0;

  initial begin
    wait (PD === 1'b1);
    #(Settle);
    reset_seen = 1'b1;
    check((^{ACQ, FAST, SLOW, READY}) !== 1'bx, "outputs known after PD");
  end

  always @(ACQ or FAST or SLOW or READY)
    if (reset_seen) check((^{ACQ, FAST, SLOW, READY}) !== 1'bx, "no x or z on an output");

  // nothing toggles while PD is held
  bit asleep = 1'b0;

  always @(posedge PD) begin
    #(Settle);
    if (PD === 1'b1) asleep = 1'b1;
  end

  always @(negedge PD) asleep = 1'b0;

  always @(dut.clock) if (asleep && PD === 1'b1) check(1'b0, "gated clock toggles while PD is 1");

  always @(ACQ or FAST or SLOW or READY)
    if (asleep && PD === 1'b1) check(1'b0, "output toggles while PD is 1");

  // outputs against the model at every falling CLK edge
  always @(negedge CLK) begin
    if (PD === 1'b1) begin
      check({ACQ, FAST, SLOW, READY} === 4'b0000, "every output low while PD is 1");
    end else if (PD === 1'b0) begin
      // a release while CLK is high may or may not count the gated edge at the release
      if (offset_open && edges == SyncStages - 1 && FAST === 1'b1) offset = 1;
      if (offset_open && edges >= SyncStages - 1) offset_open = 1'b0;
      check(ACQ === model_acq(edges + offset), $sformatf("ACQ is %0b", model_acq(edges + offset)));
      check(FAST === model_fast(edges + offset), $sformatf("FAST is %0b", model_fast(edges + offset)));
      check(SLOW === model_slow(edges + offset), $sformatf("SLOW is %0b", model_slow(edges + offset)));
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
    check({ACQ, FAST, SLOW, READY} === 4'b0000, {"asynchronous reset, ", what});
    #(period);
    clock_on = 1'b1;
  endtask

  task automatic sleep(input int count);
    PD = 1'b1;
    wait_edges(count);
  endtask

  // BURST sampled at 1 on the edges from first_edge for a number of clocks, each change launched
  // at a fraction of the period after the rising edge before it
  task automatic drive_burst(input int first_edge, input int clocks, input real phase);
    check(edges + offset <= first_edge - 2, $sformatf("bench in step for BURST at edge %0d", first_edge));
    wait_release_edge(first_edge - 2);
    @(posedge CLK);
    #(phase * period);
    BURST = 1'b1;
    repeat (clocks) @(posedge CLK);
    #(phase * period);
    BURST = 1'b0;
  endtask

  // a burst window that starts at edge start and holds FAST for fast_clocks
  task automatic check_window(input int start, input int fast_clocks, input string what);
    wait_release_edge(start);
    check(FAST === 1'b1 && SLOW === 1'b0, {what, ": FAST rises and SLOW falls"});
    wait_release_edge(start + fast_clocks - 1);
    check(FAST === 1'b1, {what, ": FAST still high"});
    if (track_cycles > 0) begin
      wait_release_edge(start + fast_clocks);
      check({ACQ, FAST, SLOW} === 3'b000, {what, ": tracking after FAST"});
      wait_release_edge(start + fast_clocks + track_cycles - 1);
      check(FAST === 1'b0 && SLOW === 1'b0, {what, ": still tracking"});
    end
    wait_release_edge(start + fast_clocks + track_cycles);
    check(FAST === 1'b0 && SLOW === 1'b1 && READY === 1'b1, {what, ": SLOW after tracking"});
  endtask

  // no burst window from edge first to edge last
  task automatic check_no_window(input int first, input int last, input string what);
    wait_release_edge(first);
    while (edges + offset <= last) begin
      check(FAST === model_wake_fast(edges + offset) && SLOW === READY, {what, ": no window"});
      @(negedge CLK);
    end
  endtask

  task automatic wake_sequence(input real clock_period);
    int count_range;

    period = clock_period;
    clock_on = 1'b1;
    count_range = 1 << $clog2(wake_cycles + 1);

    // asleep with the clock running and BURST moving
    PD = 1'b1;
    wait_edges(5);
    repeat (3) begin
      BURST = 1'b1;
      wait_edges(2);
      BURST = 1'b0;
      wait_edges(3);
    end

    // whole wake-up, READY held long past the counter's range
    release_pd(0.25);
    wait_release_edge(SyncStages);
    check(FAST === 1'b1 && ACQ === 1'b0, "FAST rises with the synchronised release");
    wait_release_edge(acq_rise);
    check(FAST === 1'b0 && ACQ === 1'b1, "ACQ rises as FAST falls");
    wait_release_edge(acq_fall);
    check(ACQ === 1'b0, "ACQ falls");
    wait_release_edge(ready_rise);
    check(READY === 1'b1 && SLOW === 1'b1, "READY and SLOW rise together");
    wait_release_edge(ready_rise + count_range + 10);
    check(READY === 1'b1 && SLOW === 1'b1, "READY held");

    // PD during the wake-up FAST window
    sleep(10);
    release_pd(0.1);
    wait_release_edge(SyncStages + wake_fast_cycles / 2);
    check(FAST === 1'b1, "FAST high before PD");
    assert_pd_stopped("during the wake-up FAST");
    wait_edges(15);

    // PD during acquisition
    release_pd(0.05);
    wait_release_edge(acq_rise + acq_cycles / 2);
    check(ACQ === 1'b1, "ACQ high before PD");
    assert_pd_stopped("during ACQ");
    wait_edges(15);

    // PD between ACQ and READY, then a whole count again
    release_pd(0.45);
    wait_release_edge((acq_fall + ready_rise) / 2);
    assert_pd_stopped("between ACQ and READY");
    wait_edges(15);
    release_pd(0.3);
    wait_release_edge(ready_rise + 5);
    check(READY === 1'b1, "READY after a second release");

    // PD after READY, with CLK stopped high
    @(posedge CLK);
    #(period / 4.0);
    clock_on = 1'b0;
    #(period);
    PD = 1'b1;
    #(Settle);
    check({ACQ, FAST, SLOW, READY} === 4'b0000, "asynchronous reset with CLK high");
    clock_on = 1'b1;
    wait_edges(10);

    // short PD pulse while READY is high and CLK runs
    release_pd(0.2);
    wait_release_edge(ready_rise + 2);
    @(posedge CLK);
    #(period / 8.0);
    PD = 1'b1;
    #(0.75 * Settle);
    check({ACQ, FAST, SLOW, READY} === 4'b0000, "short PD pulse");
    PD = 1'b0;
    offset = 0;
    offset_open = 1'b1;
    wait_release_edge(ready_rise + 2);
    check(READY === 1'b1, "READY after a short PD pulse");

    // release while CLK is high
    sleep(10);
    release_pd(0.75);
    wait_release_edge(ready_rise + 2);
    check(READY === 1'b1, "READY after a release with CLK high");
    sleep(10);
  endtask

  task automatic burst_sequence(input real clock_period);
    int window;
    int start;
    int held;
    int pulse;
    int wake_pulses[3];

    period = clock_period;
    clock_on = 1'b1;
    window = fast_cycles + track_cycles;
    wake_pulses = '{SyncStages + 1, acq_rise + 1, acq_fall + 1};

    // The restart cases need a second edge inside FAST and a tracking window to land in.
    check(fast_cycles >= 2 && track_cycles >= 1, "window lengths leave room for the restart cases");

    // BURST during the wake-up: pulses in FAST, in ACQ and between ACQ and READY where the
    // windows leave room for them, one sampled at the READY edge itself, then a level held from
    // before READY across it
    sleep(10);
    release_pd(0.25);
    fork
      begin
        pulse = SyncStages + 1;
        foreach (wake_pulses[index]) begin
          pulse = (wake_pulses[index] > pulse) ? wake_pulses[index] : pulse;
          if (pulse <= ready_rise - 2) drive_burst(pulse, 1, 0.2);
          pulse = pulse + 2;
        end
        drive_burst(ready_rise, 1, 0.2);
        drive_burst(ready_rise + 3, 1, 0.2);
      end
      check_no_window(SyncStages, ready_rise + 2, "BURST before READY");
    join
    check_window(ready_rise + 3, fast_cycles, "first edge after a pulse at READY");

    sleep(10);
    release_pd(0.25);
    held = ready_rise + 3 * window;
    fork
      drive_burst(ready_rise - 1, held - ready_rise + 1, 0.2);
      check_no_window(ready_rise, held + 1, "BURST held across READY");
    join
    start = held + 4;
    fork
      drive_burst(start, 1, 0.2);
      check_window(start, fast_cycles, "first edge after a level across READY");
    join

    // one burst right after the wake-up
    sleep(10);
    release_pd(0.25);
    start = ready_rise + 1;
    fork
      drive_burst(start, 1, 0.2);
      check_window(start, fast_cycles, "burst right after READY");
    join

    // a single pulse of one clock, then pulses launched early and late in the period
    start = start + window + 4;
    fork
      drive_burst(start, 1, 0.2);
      check_window(start, fast_cycles, "single pulse");
    join
    start = start + window + 4;
    fork
      drive_burst(start, 1, 0.05);
      check_window(start, fast_cycles, "pulse launched early");
    join
    start = start + window + 4;
    fork
      drive_burst(start, 1, 0.95);
      check_window(start, fast_cycles, "pulse launched late");
    join

    // BURST held high long past the window and its counter's range gives one window
    start = start + window + 4;
    held = 2 * window + (1 << $clog2(window + 1)) + 8;
    fork
      drive_burst(start, held, 0.2);
      check_window(start, fast_cycles, "BURST held");
      check_no_window(start + window + 1, start + held + 2, "BURST held");
    join
    start = start + held + 6;
    fork
      drive_burst(start, 1, 0.2);
      check_window(start, fast_cycles, "pulse after a held BURST");
    join

    // a second rising edge during FAST restarts it, early in FAST and on its last edge
    start = start + window + 4;
    fork
      drive_burst(start, 1, 0.2);
      drive_burst(start + 2, 1, 0.2);
      check_window(start, fast_cycles + 2, "restart early in FAST");
    join
    start = start + 2 + window + 4;
    fork
      drive_burst(start, 1, 0.2);
      drive_burst(start + fast_cycles, 1, 0.2);
      check_window(start, 2 * fast_cycles, "restart on the last edge of FAST");
    join

    // and during the tracking window, at its first edge and at the edge that would end it
    start = start + fast_cycles + window + 4;
    fork
      drive_burst(start, 1, 0.2);
      drive_burst(start + fast_cycles + 1, 1, 0.2);
      begin
        wait_release_edge(start + fast_cycles);
        check({FAST, SLOW} === 2'b00, "tracking before a restart");
      end
      check_window(start + fast_cycles + 1, fast_cycles, "restart early in tracking");
    join
    start = start + fast_cycles + 1 + window + 4;
    fork
      drive_burst(start, 1, 0.2);
      drive_burst(start + window, 1, 0.2);
      begin
        wait_release_edge(start + window - 1);
        check({FAST, SLOW} === 2'b00, "tracking before a restart");
      end
      check_window(start + window, fast_cycles, "restart on the last edge of tracking");
    join

    // PD during a burst's FAST, with CLK stopped low, then with CLK running
    start = start + 2 * window + 4;
    fork
      drive_burst(start, 1, 0.2);
      wait_release_edge(start + fast_cycles / 2);
    join
    check(FAST === 1'b1, "burst FAST high before PD");
    assert_pd_stopped("during a burst's FAST");
    wait_edges(10);

    release_pd(0.25);
    start = ready_rise + 4;
    fork
      drive_burst(start, 1, 0.2);
      wait_release_edge(start + 1);
    join
    @(posedge CLK);
    #(period / 4.0);
    PD = 1'b1;
    #(Settle);
    check({ACQ, FAST, SLOW, READY} === 4'b0000, "PD during a burst's FAST with CLK running");
    wait_edges(10);
  endtask

  initial begin
    view_name = "rtl";
`ifdef NETLIST
    view_name = "netlist";
`endif
    read_window_lengths();

    // power-up: inputs unknown, then PD
    PD = 1'bx;
    CLK = 1'bx;
    BURST = 1'bx;
    #(5.0);
    PD = 1'b1;
    #(5.0);
    CLK = 1'b0;
    BURST = 1'b0;

    // 50 MHz nominal, then both ends of the range
    wake_sequence(20.0);
    burst_sequence(20.0);
    wake_sequence(25.0);
    burst_sequence(25.0);
    wake_sequence(1000.0 / 55.0);
    burst_sequence(1000.0 / 55.0);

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
