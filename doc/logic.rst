Wake-up sequencer
=================

``cpr_wake_seq`` (``logic/cpr_wake_seq.sv``) holds the receiver quiet after power-down. While PD
is 1 every flop is held in reset and the clock is gated off at the input gate (CLK and not PD),
so ACQ and READY are 0 and nothing toggles. When PD falls, a two-flop synchroniser takes up the
release, and eleven flops (two synchroniser flops, a 7-bit count, READY and acq_done) count
CLK from there. ``make logic`` synthesises it with Yosys onto sky130_fd_sc_hd
(``build/logic/cpr_wake_seq.v``) and writes the SPICE netlist that the transistor benches use.

=====  =========  ==============================================================
Port   Direction  Function
=====  =========  ==============================================================
CLK    input      bench clock, 40 to 55 MHz (50 MHz nominal)
PD     input      power-down, asynchronous (1 resets the count and gates CLK)
ACQ    output     fast acquisition of the offset loop (cpr_ocl)
READY  output     end of the wake-up, which releases the squelch of cpr_outbuf
=====  =========  ==============================================================

Counted in rising CLK edges after PD falls, the outputs move as follows.

=====  ==========================================================================
Edge   Event
=====  ==========================================================================
2      the synchroniser's second flop goes to 1 (the synchronised release), and ACQ rises
82     ACQ falls, 80 clocks after the synchronised release (ACQ_CYCLES)
112    READY rises, 110 clocks after the synchronised release (WAKE_CYCLES), and stays
=====  ==========================================================================

ACQ is one gate, the synchroniser's second flop and not acq_done, so it rises with the release
and is high for exactly 80 clock periods. acq_done has no asynchronous reset. It keeps its state
through PD, and the first edge after PD falls clears it, so PD moves only one input of that gate
and ACQ cannot glitch when PD rises after the acquisition. At power-up acq_done is unknown, but
the synchroniser flop is held at 0, so ACQ is 0. A release while CLK is high gives the gated
clock an edge at the release itself, which the first synchroniser flop may or may not take, so
in that case every event can come one clock early.

Testbench
---------

``logic/tb_cpr_wake_seq.sv`` drives CLK and PD and compares ACQ and READY with a reference
model, which counts CLK edges since PD fell and gives the table above. The same bench runs on
the RTL and on the synthesised netlist (define ``NETLIST``), with the kit's cell models
compiled with ``FUNCTIONAL`` and ``UNIT_DELAY=#1``. These give each flop 1 ns from clock or
reset to its output and no other delay, so the bench samples settled outputs on the falling
CLK edge without a race. ``logic/run_bench.sh`` compiles and runs both views with Icarus and
prints ``failures = N``, the sum of the failed checks of the two. It remakes the netlist first
if the RTL is newer. A compile or run error, or a log without its summary, stops it with a
non-zero exit.

The sequence below is run at 50 MHz, then at 40 MHz and at 55 MHz.

- Power-up with CLK and PD unknown, then PD at 1. The outputs must be known 2 ns later, and
  from then on every change of ACQ or READY is checked for x and z.
- PD held at 1 for 20 clocks with CLK running. The gated clock (net ``clock``, present in both
  views) and the outputs must not toggle, and ACQ and READY must read 0 on every clock.
- A whole wake-up. ACQ and READY are compared with the model on every clock, and READY is
  followed for 300 clocks past its rise, beyond the count's 7-bit range.
- PD raised during ACQ (edge 40) and between ACQ and READY (edge 100) with CLK stopped, so only
  the asynchronous reset can clear the outputs within 2 ns. A second whole count follows.
- PD raised after READY with CLK stopped high, then a 1.5 ns PD pulse while READY is high and
  CLK runs. Both must clear the outputs, and the next count must start from zero.
- Releases at five points of CLK low and at two of CLK high (one of them ends the short pulse).
  With CLK high the model takes whichever of the two counts the bench sees at edge 2, and holds
  the rest of the sequence to it.

Each run makes 6,457 checks. The bench was also run once on eight mutants of an earlier RTL, in
which ACQ was a register of its own, and caught each one (the mutants are not kept):

- READY one count early, and ACQ one count late
- a single-flop synchroniser
- a synchronous reset, and an ungated clock
- READY, or the count, left out of the reset
- a count that wraps

One run of ``signoff sim signoff/receiver.toml logic --out build/signoff/logic``, on the design
as committed with this file, printed ``failures = 0``: 6,457 checks and none failed on the RTL,
and the same on the synthesised netlist. It takes about 0.6 s of CPU time.

The logic bench and the flow below are command benches with ``no_corners``. ``signoff sim``
runs each of them once and files the result under the corner tt, where the rows logic_bench,
flow_setup, flow_hold and flow_route are judged.

``logic/figures.py`` reads the bench logs and the flow reports. Its tests are in
``tests/test_logic_figures.py``.

Stock flow
----------

``logic/flow.sh`` runs the kit's stock OpenROAD flow (ORFS in ``$FLOW_HOME``, target
``finish``) on the RTL once, with the design configuration ``logic/flow.mk`` and the
constraints ``logic/cpr_wake_seq.sdc``. It works in ``$SIGNOFF_DIR`` or
``build/logic/flow``. The flow does its own synthesis (Yosys with slang), so the routed block
is not the netlist that the transistor benches use, although both come from the same RTL.

==============================  ===============================================================
Setting                         Value
==============================  ===============================================================
Clock                           CLK, 18.182 ns (55 MHz), 0.1 ns of uncertainty
Derate                          0.95 early, 1.05 late, on every cell and net delay
Corners (CORNERS)               slow: ``ss_n40C_1v60``, fast: ``ff_n40C_1v95``
HOLD_SLACK_MARGIN               0.1 ns
Inputs                          CLK and PD driven by ``sky130_fd_sc_hd__buf_2``
Outputs                         ACQ and READY, 3.64 ns of output delay (a fifth of the period), 20 fF
PD                              false path (asynchronous, see below)
Die and core                    70 x 70 um and 50 x 50 um, PLACE_DENSITY 0.5
==============================  ===============================================================

The slow corner is the slower of the two 1.60 V slow libraries (``dfrtp_1`` clock to Q 0.594 ns
at -40 C against 0.572 ns at 100 C), and the fast one the faster of the two 1.95 V fast ones.
PD is asynchronous, so none of its paths is timed. Its release reaches every flop at once, but
only the synchroniser's first flop then has a D input other than its reset value.

The gated clock is part of the clock tree. Clock tree synthesis finds the clock on the net
``clock`` behind the gate (nor2b_1 from ORFS synthesis), with 11 sinks, and builds a tree of
three clkbuf_8 there, with one clkbuf_1 as a dummy load. The port net CLK has a single sink
(the gate) and gets no buffer.

After the run, ``logic/flow_report.tcl`` loads the final database with both Liberty corners,
the final SDC and the extracted SPEF, and reports the worst setup and hold slack at each
corner. The script prints the worst of each over both corners, and the routing violations:
the detailed router's DRC markers (its report and its metrics must agree) plus the antenna
nets that the router's last check found. The flow's own ``make lvs`` fails as installed and is
not run.

One run of ``signoff sim signoff/receiver.toml flow --out build/signoff/flow``, on the design as
committed with this file, printed ``setup_slack_ns = 11.0962``, ``hold_slack_ns = 0.1029`` and
``route_violations = 0``, all three met. The figures are from the routed layout with extracted
parasitics. It took 60 s of user and 11 s of system CPU time, and 69 s of wall time, on one core.

=======  ==============  =============
Corner   Setup slack ns  Hold slack ns
=======  ==============  =============
slow     11.0962         0.5866
fast     13.4352         0.1029
=======  ==============  =============

The tightest setup path ends at ACQ, which has the output budget and now comes through a gate
after its flops. The tightest hold path is the
synchroniser's first flop to its second at the fast corner, just over the 0.1 ns margin. The
flow reports 666 um2 of cell area (27 % of the core).

Planted fault
-------------

``tests/faults/count_from_first_sync_stage.patch`` enables the count from the synchroniser's
first flop instead of its second. The [[fault]] entry in ``signoff/receiver.toml`` applies it,
runs ``make logic`` and expects row logic_bench to fail. To try it, the patch was applied to a
copy of the project, ``make logic`` was run there, and
``signoff sim signoff/receiver.toml logic`` in the copy printed ``failures = 66``, 33 on each
view, because ACQ falls and READY rises one clock early in every count. The faults check of
``signoff run`` itself was not run here, because it runs the whole specification on the clean
copy first.

Not run
-------

- The bench checks function only. The cell models have unit delays, so no gate-level timing is
  simulated, and the routed netlist of the flow (``6_final.v``) is not simulated.
- The flow's GDS goes through no DRC or LVS deck, and sign-off's block checks (kind block) do
  not apply to this configuration.
- The timing of the netlist that the transistor benches use is not analysed on its own. Its
  clock gate is a nor2b_4 with no clock tree, and the wake bench runs it on transistors.
