Wake-up and burst sequencer
===========================

``cpr_wake_seq`` (``logic/cpr_wake_seq.sv``) holds the receiver quiet after power-down, runs the
offset loop's acquisition at wake-up, and opens a short fast-acquisition window at the start of
every burst. While PD is 1 every flop is held in reset and the clock is gated off at the input
gate (CLK and not PD), so all four outputs are 0 and nothing toggles. When PD falls, a two-flop
synchroniser takes up the release and a count of CLK edges starts from there. Eighteen flops
make up the block: two synchroniser flops, a 7-bit wake-up count, the BURST sample, a 4-bit
window count, and one flop for each of ACQ, FAST, SLOW and READY. ``make logic`` synthesises it
with Yosys onto sky130_fd_sc_hd (``build/logic/cpr_wake_seq.v``) and writes the SPICE netlist
that the transistor benches use, ``.subckt cpr_wake_seq CLK PD BURST ACQ FAST SLOW READY VDDD
VSS``.

=====  =========  ==============================================================================
Port   Direction  Function
=====  =========  ==============================================================================
CLK    input      bench clock, 40 to 55 MHz (50 MHz nominal)
PD     input      power-down, asynchronous (1 resets every flop and gates CLK)
BURST  input      start of a burst's preamble, synchronous to CLK; a sampled rising edge after
                  READY starts a burst window
ACQ    output     acquisition of the offset loop (cpr_ocl) at wake-up
FAST   output     fast acquisition of the offset loop, at wake-up and at the start of a burst
SLOW   output     slow tracking of the offset loop for the payload
READY  output     end of the wake-up, which releases the squelch of cpr_outbuf
=====  =========  ==============================================================================

The window lengths are parameters of the module, counted in CLK periods.

=================  =======  ===========================================================
Parameter          Default  Length
=================  =======  ===========================================================
WAKE_FAST_CYCLES   16       FAST at wake-up, from the synchronised release
ACQ_CYCLES         32       ACQ, right after the wake-up FAST
WAKE_CYCLES        64       synchronised release to READY
FAST_CYCLES        8        FAST of a burst window
TRACK_CYCLES       4        tracking between the end of a burst's FAST and SLOW
=================  =======  ===========================================================

Elaboration stops if ACQ would end after READY (WAKE_FAST_CYCLES + ACQ_CYCLES greater than
WAKE_CYCLES), because the wake-up windows are decoded from the count that stops at READY. It
also stops if any length other than TRACK_CYCLES is under one clock.

Wake-up
-------

Counted in rising CLK edges after PD falls, the outputs move as follows. The times are from the
synchronised release. With CLK low at the release, edge 2 comes one to one and a half periods
after PD falls.

=====  ===========================================================  ==========  ==========
Edge   Event                                                        40 MHz      55 MHz
=====  ===========================================================  ==========  ==========
2      the synchroniser's second flop goes to 1 (the synchronised   0           0
       release), and FAST rises
18     FAST falls and ACQ rises on the same edge, WAKE_FAST_CYCLES  400 ns      290.9 ns
       after the release
50     ACQ falls, ACQ_CYCLES after it rose                          1200 ns     872.7 ns
66     READY and SLOW rise, WAKE_CYCLES after the release, and      1600 ns     1163.6 ns
       READY stays 1
=====  ===========================================================  ==========  ==========

FAST at wake-up is always followed by the ACQ window, whose slower loop averages any data
pattern that the fast loop has followed. Between edges 50 and 66 the loop tracks with neither
FAST nor ACQ, and SLOW takes over with READY.

A release while CLK is high gives the gated clock an edge at the release itself, which the first
synchroniser flop may or may not take, so in that case every event can come one clock early.

Burst window
------------

BURST is driven by the host from the same clock, so it needs no synchroniser. The sequencer
samples it on every rising CLK edge, also while READY is 0, so that a level held across the
READY edge is not taken for a rising edge. A burst starts on an edge where READY is already 1,
BURST is sampled at 1, and the previous sample was 0. Counted from that edge (s), the outputs
move as follows.

=======  ===============================================================  ==========  ==========
Edge     Event                                                            40 MHz      55 MHz
=======  ===============================================================  ==========  ==========
s        FAST rises and SLOW falls                                        0           0
s + 8    FAST falls (FAST_CYCLES), and the loop tracks with FAST, SLOW    200 ns      145.5 ns
         and ACQ all 0
s + 12   SLOW rises, TRACK_CYCLES after FAST fell                         300 ns      218.2 ns
=======  ===============================================================  ==========  ==========

For example, a host that raises BURST just after edge 200 (counted from the release of PD) gets
FAST on edge 201 and SLOW back on edge 213. A new rising edge of BURST during FAST or during the
tracking window restarts the window from edge s. A BURST held at 1 gives one window only,
because only its first sample follows a 0, and BURST while READY is 0 does nothing. A window
runs exactly while READY is 1 and SLOW is 0, so it needs no flop of its own. The window count
times it and then stops.

Outputs
-------

ACQ, FAST, SLOW and READY drive analog switches directly. Each one is the Q output of a flop
with an asynchronous reset (dfrtp in the netlist), so it moves at most once per clock edge and
cannot glitch, and PD clears it at once, also in the middle of a FAST window. Where two outputs
change on the same edge (FAST and ACQ at edge 18, FAST and SLOW at a burst), they are two flops
on the same clock net, a clock-to-Q delay apart.

In the netlist every flop is clocked from one gate, the nor2b that forms CLK and not PD, which
``logic/synth.ys`` takes to nor2b_4 (synthesis stops if that gate is not found).

Testbench
---------

``logic/tb_cpr_wake_seq.sv`` drives CLK, PD and BURST and compares ACQ, FAST, SLOW and READY
with a reference model on every falling CLK edge. The model counts CLK edges since PD fell for
the wake-up, and keeps the age of the burst window from the samples of BURST. The same bench
runs on the RTL and on the synthesised netlist (define ``NETLIST``), with the kit's cell models
compiled with ``FUNCTIONAL`` and ``UNIT_DELAY=#1``. These give each flop 1 ns from clock or
reset to its output and no other delay, so the bench samples settled outputs on the falling
CLK edge without a race.

The bench follows the module's parameters. On the RTL it reads them from the instance and
prints them as plusargs (``window lengths: +WAKE_FAST_CYCLES=16 ...``). The netlist has lost its
parameters, so ``logic/run_bench.sh`` passes that line to the netlist run, which stops if any
length is missing. The script compiles and runs both views with Icarus and prints
``failures = N``, the sum of the failed checks of the two. It remakes the netlist first if the
RTL is newer. A compile or run error, or a log without its summary, stops it with a non-zero
exit.

The sequences below run at 50 MHz, then at 40 MHz and at 55 MHz.

- Power-up with CLK, PD and BURST unknown, then PD at 1. The outputs must be known 2 ns later,
  and from then on every change of an output is checked for x and z.
- PD held at 1 for 20 clocks with CLK running and BURST pulsing. The gated clock (net
  ``clock``, present in both views) and the outputs must not toggle, and all four outputs must
  read 0 on every clock.
- A whole wake-up, with FAST at edge 2, ACQ taking over from FAST, ACQ falling, and READY and
  SLOW rising together checked at their edges. READY is followed past the count's 7-bit range.
- PD raised during the wake-up FAST, during ACQ and between ACQ and READY with CLK stopped, so
  only the asynchronous reset can clear the outputs within 2 ns. A second whole count follows.
- PD raised after READY with CLK stopped high, then a 1.5 ns PD pulse while READY is high and
  CLK runs. Both must clear the outputs, and the next count must start from zero.
- Releases at five points of CLK low and at two of CLK high (one of them ends the short pulse).
  With CLK high the model takes whichever of the two counts the bench sees at edge 2, and holds
  the rest of the sequence to it.
- BURST pulses during the wake-up FAST, during ACQ, between ACQ and READY, and sampled at the
  READY edge itself, none of which may open a window. A pulse three edges after READY then
  opens one.
- BURST held from before READY to well after it (no window), then a pulse (one window).
- A one-clock pulse on the first edge after READY, then single one-clock pulses launched a fifth
  of a period after the edge, 5 % of a period after it and 5 % before the next.
- BURST held for 48 clocks with the default lengths, past the window count's range. It must
  give one window, and SLOW must stay 1 after it until BURST falls.
- A second rising edge two edges into FAST, on the edge where FAST would fall, on the first edge
  of tracking, and on the edge where SLOW would rise. Each must restart the window.
- PD during a burst's FAST with CLK stopped, and with CLK running and high.

Each burst window is checked at its start, its last FAST clock, its first and last tracking
clocks and the return of SLOW, besides the model's check on every clock. The restart cases need
FAST_CYCLES of at least 2 and TRACK_CYCLES of at least 1. With shorter windows the bench reports
a failed check instead of leaving them out.

Each run makes 15,337 checks with the default lengths. The bench was also run with other
defaults of WAKE_FAST_CYCLES, ACQ_CYCLES, WAKE_CYCLES, FAST_CYCLES and TRACK_CYCLES (5, 7, 20, 3
and 2; 4, 12, 16, 2 and 1, with no gap between ACQ and READY; 1, 1, 2, 2 and 1; 40, 60, 130, 9
and 7) and passed on both views. With a TRACK_CYCLES of 0 it fails on the restart cases, as it
should. It caught each of these mutants of the present RTL (the mutants are not kept):

- a window started on every sample of BURST at 1, or on a rising edge also before READY
- the BURST sample taken only while READY is 1
- no restart while a window runs, and a window count that is not cleared on a restart
- no tracking window, and FAST one clock long
- SLOW not rising with READY
- FAST ending one clock early, ACQ ending one clock late, and FAST rising with the first
  synchroniser flop
- READY one count early, and a count that wraps
- a single-flop synchroniser
- a synchronous reset of every flop, or of the FAST, ACQ and SLOW flops only, and READY left
  out of the reset
- an ungated clock (on the RTL; synthesis stops on it, because the clock gate is missing)

One run of ``signoff sim signoff/receiver.toml logic -j 1 --out build/signoff/logic``, on the
design as committed with this file, printed ``failures = 0``: 15,337 checks and none failed on
the RTL, and the same on the synthesised netlist. It took 1.75 s of user and 0.22 s of system
CPU time.

The logic bench and the flow below are command benches with ``no_corners``. ``signoff sim``
runs each of them once and files the result under the corner tt, where the rows logic_bench,
flow_setup, flow_hold and flow_route are judged.

``logic/figures.py`` reads the bench logs and the flow reports. Its tests are in
``tests/test_logic_figures.py``.

In the analog benches
---------------------

The transistor netlist of the sequencer is about 1,200 transistors, four fifths of a cpr_top
transient, so most benches that wake the receiver run its gate netlist in Icarus instead, inside
ngspice through d_cosim. ``make logic`` compiles ``build/logic/cpr_wake_seq.v`` with the kit's
``FUNCTIONAL`` cell models and ``UNIT_DELAY=#0.1`` into ``build/logic/cpr_wake_seq_cosim.vvp``,
under ``logic/cpr_wake_seq_cosim.v``, a top with scalar ports and a ``timescale`` (the bridge did
not take vector ports). ``benches/lib/cpr_top_cosim.sp`` is cpr_top with that image in place of
the transistors: CLK, PD and BURST go through adc bridges into it, and ACQ, FAST, SLOW and READY
come out through dac bridges and kit buf_2 drivers on VDDD into cpr_rx, with cpr_top's wire loads
and the gate netlist's input pin loads.

==============  ==========================================================================
Setting         Value and reason
==============  ==========================================================================
adc threshold   half the corner's supply for both levels; a value between two levels would
                reach Icarus as x, and x on CLK counts as an edge
adc delay       1 ps; the benches' kit buffers already shape CLK, PD and BURST
flop delay      0.1 ns, only so that the synchroniser's second flop does not race the first
d_cosim delay   0.25 ns
dac ramp        0.2 ns; with the buf_2, the outputs cross half the supply about 0.64 ns after
                CLK at tt, against 0.54 to 0.65 ns for the transistor netlist
==============  ==========================================================================

The function of the gate netlist is then simulated at every corner, while its timing is the
stock flow's. The ``wake_top`` bench keeps cpr_top with the sequencer on transistors at tt in CI,
and ``make run-cosim-compare`` checks that both put every edge of ACQ, FAST, SLOW and READY on the
same CLK edge (``doc/design_runs.rst``).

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
Inputs                          CLK, PD and BURST driven by ``sky130_fd_sc_hd__buf_2``
BURST                           3.64 ns of input delay at most (a fifth of the period), 0.3 ns at least
Outputs                         ACQ, FAST, SLOW and READY, 3.64 ns of output delay, 20 fF
PD                              false path (asynchronous, see below)
Die and core                    70 x 70 um and 50 x 50 um, PLACE_DENSITY 0.5
==============================  ===============================================================

The slow corner is the slower of the two 1.60 V slow libraries (``dfrtp_1`` clock to Q 0.594 ns
at -40 C against 0.572 ns at 100 C), and the fast one the faster of the two 1.95 V fast ones.
PD is asynchronous, so none of its paths is timed. Its release reaches every flop at once, but
only the synchroniser's first flop and the BURST sample can then have a D input other than
their reset values. The count waits for the second synchroniser flop, and the BURST sample is
not read before READY.

The gated clock is part of the clock tree. Clock tree synthesis finds the clock on the net
``clock`` behind the gate (nor2b_1 from ORFS synthesis), with 18 sinks, and builds a tree of
three clkbuf_8 there, with one clkinv_1 as a dummy load. The port net CLK has a single sink
(the gate) and gets no buffer.

After the run, ``logic/flow_report.tcl`` loads the final database with both Liberty corners,
the final SDC and the extracted SPEF, and reports the worst setup and hold slack at each
corner. The script prints the worst of each over both corners, and the routing violations:
the detailed router's DRC markers (its report and its metrics must agree) plus the antenna
nets that the router's last check found. The flow's own ``make lvs`` fails as installed and is
not run.

One run of ``signoff sim signoff/receiver.toml flow -j 1 --out build/signoff/flow``, on the
design as committed with this file, printed ``setup_slack_ns = 11.7039``,
``hold_slack_ns = 0.1229`` and ``route_violations = 0``, all three met. The figures are from the
routed layout with extracted parasitics. It took 59.3 s of user and 10.9 s of system CPU time,
and 69 s of wall time, on one core.

=======  ==============  =============
Corner   Setup slack ns  Hold slack ns
=======  ==============  =============
slow     11.7039         0.6512
fast     13.5979         0.1229
=======  ==============  =============

The tightest setup path ends at READY, which has the output budget. The tightest hold path is
the synchroniser's first flop to its second at the fast corner, just over the 0.1 ns margin.
BURST's own paths have 13.32 ns of setup slack at the slow corner. Their hold is timed with
a minimum input delay of 0.3 ns, the launch of BURST after CLK in every bench, so that the
co-simulated benches do not hide a hold race on the BURST sample. With it, a run of
``make flow`` on the committed SDC read 0.6052 ns of hold slack on BURST at the slow corner and
0.3722 ns at the fast one (``report_checks -from [get_ports BURST]`` on the final database),
12.26 and 13.83 ns of setup slack, and the same worst slacks as the table above
(11.7072 ns setup, 0.1229 ns hold). The flow reports 1032 um2 of cell area (42 % of the core), so the die stays as it
was.

Planted faults
--------------

Each patch in the table is applied to a copy of the project, and the logic bench must then
count failed checks. To try them, each patch was applied to a copy of the committed project,
``make logic`` was run there, and ``logic/run_bench.sh`` in the copy printed the figures below.
The faults check of ``signoff run`` itself was not run here, because it runs the whole
specification on the clean copy first.

==========================================  ==========================================  ========
Patch (``tests/faults/``)                   Slip                                        failures
==========================================  ==========================================  ========
``count_from_first_sync_stage.patch``       the count is enabled by the synchroniser's  360
                                            first flop, so FAST falls, ACQ rises and
                                            falls, and READY and SLOW rise one clock
                                            early
``fast_restarts_on_burst_level.patch``      a window restarts on every sample of BURST  1464
                                            at 1 after READY, so a held BURST holds
                                            FAST high
==========================================  ==========================================  ========

Both views fail alike (180 and 732 failed checks on each). The first patch has its [[fault]]
entry in ``signoff/receiver.toml``, with row logic_bench expected to fail. The second is caught
first by the BURST held across READY, which must give no window, and by the BURST held for many
clocks. In the copy with the second patch, ``signoff sim signoff/receiver.toml logic`` also
printed ``failures=1464`` and a missed logic_bench row.

Not run
-------

- The bench checks function only. The cell models have unit delays, so no gate-level timing is
  simulated, and the routed netlist of the flow (``6_final.v``) is not simulated.
- The flow's GDS goes through no DRC or LVS deck, and sign-off's block checks (kind block) do
  not apply to this configuration.
- The timing of the netlist that the transistor benches use is not analysed on its own. Its
  clock gate is a nor2b_4 with no clock tree, driving all 18 flops. A static check of that
  netlist alone with the ``ss_n40C_1v60`` library and no wire load gives a 0.46 ns rising edge
  on ``clock`` (0.31 ns for the eleven flops of the earlier sequencer) and positive hold slack.
  The wake bench runs it on transistors.

CLK in the co-simulated benches
-------------------------------

In the ``wake`` and ``burst_wake`` benches the image takes CLK as digital events, not through an
adc bridge. No analog block of cpr_rx takes CLK, yet its pulse source, kit buffer and bridge
forced small time steps at every edge, about a sixth of a wake run's Newton iterations.
``benches/lib/cosim_clock.sp`` holds a ``d_source`` that reads ``clock.txt``, which the deck's
control section writes before its ``tran``, one line for each edge up to the run's end.

The edges sit where the kit buffer of ``wake_top`` crosses half the supply at tt: 0.111 ns after
the source's rising mid-edge and 0.161 ns after its falling one, plus the bridge's 1 ps. At tt the
controls therefore move at the same times as before. At the other corners the buffer's own delay
is no longer followed, which moves every control edge by a few tens of ps against clock periods of
18 to 25 ns. The file holds six significant digits, so an edge is placed within 5 ps in a 3 us run.
``wake_top`` keeps its analog CLK through the kit buffer, since the sequencer's transistors need it.
For ``tools/cosim_compare.py`` the wake bench writes CLK into ``controls.txt`` as a level at its own
time points, high from each rising edge in ``clock.txt`` to the next falling one.
