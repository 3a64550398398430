Design failures
===============

Each failure met while designing the receiver, with its cause and the fix that is in the design
now. Figures are from schematic runs of ``signoff sim`` at the corner named.

DSC trip point with a plain mirror load
---------------------------------------
The differential-to-single-ended stage with a minimum-length pair and a small mirror load moved
its input-referred trip point by up to 43 mV over the corners. Cause: the mirror's drain voltages
differ by about half a volt at the trip point, and short devices turn that into current error.
Fix: a pair at L = 0.3 um and a wide mirror in weak inversion (80/0.3); the trip error is now
-27.7 mV at ss_cold and within 7 mV elsewhere (stage bench at each corner).

Replica-inverter load on the DSC
--------------------------------
A half-size copy of the output inverter, input tied to output, was put on the DSC output so that
its rest level would follow the inverter's trip point. It did not remove the trip error above:
the copy tracks the supply but not the mirror's own drain mismatch. It stays as a diode load
that limits the swing, and its comment says only that.

DSC edges left the ones short
-----------------------------
With the loop holding the limiter output centred, DOUT still read -0.05 UI of PWD at tt and
10 uA pp, and the eye bench traced it to the DSC (limiter output +0.004 UI, DSC output
-0.048 UI). Cause: the mirror pulls the DSC output up more slowly than the pair pulls it down,
and the inverter tripped at the rest level. Fix: the inverter's pfet is 6/1 of its nfet, which
moves the trip point up by the right amount; the PWD is now within 0.021 UI at the four corners
(eye bench at a 100 ps step ceiling).

Offset loop could not reach zero correction
-------------------------------------------
The first receiver eye at tt showed DOUT stuck at 0. The tracking pair's tail sat at 0.72 V, and
VINT could not go below it, while the V-to-I converter already gave 12 uA there against the
8 uA needed; the loop sat on its rail with the limiter saturated. Fix: resistor ladders from the
limiter outputs to VSS put the pair's input common mode near 0.8 V, so VINT reaches below the
V-to-I threshold at every corner.

Offset loop drew 39 uA while asleep
-----------------------------------
The pd bench read 39 uA at tt against the 2 uA limit. Cause: with the limiter outputs at VDDA the
tracking pair was on, and current ran from the mirror (parked at VDDA) through both devices into
VINT (parked at VSS); the new ladders also ran from VDDA to VSS. Fix: a head switch on the
tracking mirror, its diode node parked low, and the ladders' foot opened by PD. Now 0.18 uA at
tt and 0.92 uA at ff_hot.

Lit photodiodes while asleep
----------------------------
The wake bench, which holds the light on during power-down, stopped with "timestep too small".
Cause: with the TIA off, 10 to 200 uA of photocurrent pulled INP below VSS until its diode
conducted, and pushed INN above VDDA. Fix: PD parks INP and INN at VSS through switches sized for
200 uA.

Offset loop out of range at ss_cold
-----------------------------------
At ss_cold and 200 uA pp the eye closed (0.49 UI, PWD 0.37 UI, 479 bit errors in wake). Cause:
the V-to-I stack (pfet diode, nfet follower, 4 kOhm) ran out of headroom at 1.62 V and -40 C: the
pfet diode needed 1.3 V of Vsg, and the loop stopped at about 85 uA of the 100 uA average. Fix:
2.5 kOhm degeneration, a wider follower and 60/0.5 mirrors; at ss_cold the correction now
reaches 100 uA with VINT at 1.26 V, and the eye there is 0.93 UI.

Idle acquisition pair leaked into the integrator
------------------------------------------------
At ff_hot and 10 uA pp the limiter output stood 0.29 V off zero. Cause: with ACQ at 0 and its
tail switched off, the LVT acquisition pair leaked from the mirror to VINT through its floating
tail, several times the tracking current. Fix: a transmission gate between the acquisition output
and VINT.

Tracking divider multiplied the pair's offset
---------------------------------------------
The tracking pre-filter first divided the limited swing by 20 to hold the dark crossover down.
That multiplied the tracking pair's input offset by 21 at the sense point, so the mirror's
systematic error alone left 0.1 V at the limiter output at ff_hot, far past the 6 mV budget at
the sense point. Fix: the divider was removed (the ladders keep 0.56 of the swing), and the
crossover is held down by a long pair at gm/ID near 10 and a 25 pF integrator.

Operating point failed at ss_cold
---------------------------------
With a switched acquisition tail, and with a 0.1 uA tracking tail, ngspice found no operating
point at ss_cold: nodes held only by leakage at -40 C. Fix: the acquisition tail stays on while
awake (its output is switched instead), and the tracking tail is 0.5 uA.

Offset at the tracking sense point over mismatch
------------------------------------------------
A row was added to the ac bench for the plan's 6 mV budget at the sense point. Over 20 mismatch
samples at tt it read up to 11.5 mV (sigma 2.8 mV). Cause: the tracking pair and its mirror were
small (16 um2) and the ladders 0.35 um wide. Fix: pair 1.5/20, mirror 4/16, ladders 1.41 um wide;
now at most 4.75 mV (sigma 1.4 mV). The ladders' own capacitance then took the tracking margin
at ff_hot from 72 to 57 degrees; CT shrank from 0.19 pF to 33 fF, which gives 62 degrees back.

Sequencer counter bit flipped at ss_cold
----------------------------------------
In the whole-receiver wake run at ss_cold and 10 uA pp, READY rose 78 clocks after the release,
fell again 60 ns later, and the run read 204 bit errors; the sequencer alone at ss_cold counted
correctly. Cause: synthesis gave the gated clock a nor2b_1 that drives all eleven flops, and its
rising edge took 840 ps at 1.62 V and -40 C, so that count[5] was disturbed on one edge. Fix:
the synthesis script takes that gate to nor2b_4 and stops if it cannot find it; the wake run at
ss_cold then reads READY at 2.214 us and no bit errors.

Bandwidth at the slow corners
-----------------------------
With 5 kOhm feedback resistors the ac bench read 237 MHz at ss_hot and 249.8 MHz at ss_cold,
against at least 250 MHz. Cause: the input node carries the 1.48 pF photodiode, the wide input
pair and the correction devices, and Rf set too low a pole. Fix: Rf of 4.4 kOhm; the bandwidth
is now 261 MHz at ss_hot, and the transimpedance at ff_hot is 77.4 dBohm against 76.

Bandwidth at the fast, low-supply crossing
------------------------------------------
With the core's wiring budgets in ``cpr_rx`` (25 fF on each input, 30 fF on each output) the ac
bench read 244.5 MHz at ff, 1.62 V, 85 C with high passives, and 76.69 dBohm at ss, 1.62 V,
-40 C with low passives. Scaling the whole TIA up made it worse (1.5 times: 224 MHz, twice:
199 MHz). Cause: the pair's Cgs adds to the diode's 1.48 pF and its Cgd sits across Rf, so a
wider pair costs more than its gm gives. Fix: half the pair width at 1.8 times the current, Rf
of 4.7 kOhm, and a tail twice as wide for its reference current so that it still saturates; the
bandwidth is now at least 285.7 MHz and Zt at least 77.28 dBohm at the six corners and crossings
(``signoff sim`` of the ac bench, schematic with the budgets).

CMFB margin with larger loads
-----------------------------
When the CMG-driven loads grew with the tail current, cmfb_loop read 46.2 degrees at tt and 47.8
at ff_hot. Cause: their gate capacitance sits on CMO, whose only conductance is the diode M7, and
that pole came down to the common-mode crossover. Fix: the CMG-driven part stays at 250 uA per
side and the fixed part carries the rest; the margin is now 64 to 84 degrees over the six corners
and crossings, with the output common mode within 26 mV of VMID.

Offset loop short of its range at ss_cold
-----------------------------------------
An operating point with 130 uA of average light per photodiode at ss_cold gave only 115 uA into
INP and 112 uA from INN, with VINT at the rail and the limiter output 536 mV off zero. Cause: the
60 um pfet diode of the V-to-I converter needed 1.24 V of Vsg there, and with 2.9 kOhm of
degeneration at that corner the follower left saturation. Fix: 80 um mirrors, a 30 um follower
and 2 kOhm; the loop now holds at 140 uA (143.7 and 139.3 uA).

Tracking margin under constant light
------------------------------------
With the light held at its average and no data, the tracking path crossed at 0.96 MHz with 31.8
degrees at ff_hot, because the V-to-I converter is four to six times steeper at the full
correction than at the dark bias. A tracking tail lowered by a copy of the correction current
gained only 6 degrees, since it also slowed the OTA's mirror, and a lead capacitor from VT to VSS
took the acquisition margin to 33 degrees. Fix: the tracking OTA reaches the integrator through
4 kOhm in parallel with 3.3 pF (a lead from about 1.4 to 12 MHz that the acquisition path does
not see); the lowest margin of both paths under light is now 49.6 degrees.

Lead resistor raised Zt at 10 MHz
---------------------------------
The 4 kOhm lead resistor alone raised Zt at 10 MHz by 0.2 to 0.3 dB, and since the ac bench
takes its -3 dB point from that figure, ss_hot read 248.6 MHz. Fix: the 3.3 pF across the
resistor, which bounds the lead below 12 MHz.

Operating point of the constant-light bench
-------------------------------------------
A constant-light loop deck with two or four receiver chains failed its operating point at
ss_cold, or settled with VINT near VSS and the limiter at a rail. Fix: one chain per run, with
the path under test as a parameter, and a nodeset on VINT and VT.

DSC mirror threshold at sf, low supply, cold
--------------------------------------------
The first trip sweep read -169 mV at sf, 1.62 V, -40 C: the standard pfet's threshold near 1.1 V
put the mirror node at 0.45 V and the pair in triode. Fix: an LVT mirror and a diode load near the
inverter's ratio. The error then ran from +12 to +36 mV (35.8 mV at fs, 1.98 V, 85 C, over the
30 mV budget), from the drain-voltage difference between the two mirror devices; at L = 0.7 the
mirror keeps it within 9 mV at every corner and crossing.

Extraction took the core's bandwidth below its limit
----------------------------------------------------
The first drawn core read 247 MHz at ss_hot in ``core_ac`` against at least 250. Long trunks and
risers at the edge put about 90 fF on each output and 35 fF between FBP and FBN, and the split
Rf adds one more resistor head per segment (6 % more resistance). Fix: risers beside the rows,
with P and N on opposite sides, the pair rows and the PMOS loads facing one channel, and thinner
trunks. With the resized TIA the core now reads at least 293 MHz.

Acquisition margin under light on the extracted core
----------------------------------------------------
With the resized TIA extracted, the constant-light row read 45.0 degrees at tt and 45.8 at
ff_hot for the acquisition path at 100 uA of average light, where the steep V-to-I converter
puts its crossover near 7 MHz. Fix: the acquisition pair went from 10 to 6 um, about 12 % less
gm; the row now reads at least 49.1 degrees, the dark acquisition crossover is 575 kHz at ss_cold
and the wake run there still reads 0.020 UI of PWD after READY at 10 uA pp and 0.068 UI at
200 uA pp.

Sign-off run time with the extracted core
-----------------------------------------
The first whole sign-off run with the core extracted took 288.6 CPU minutes and 42 minutes on 8
cores, against 131 CPU minutes before the core was drawn. Cause: Magic extracts every finger as
a transistor of its own, and the tail's 158 fingers of 8.6 um made the core 270 transistors in
place of 24. Fix: the tail and its mirrors at 17.2 um fingers (80 in the tail), the longest that
keeps every N-diffusion within the 15 um latch-up distance of the tap ring; 34.4 um fingers
failed that rule (LU.2) in Magic's DRC. The core now has 184 transistors.

DOUT pulse after PD at the slow crossing
----------------------------------------
At ss, 1.62 V, -40 C with low passives, PD rising three eighths of a bit into an isolated one cut
that bit to a 0.30 ns full-swing pulse after PD (``make run-crossings``). Cause: the squelch
reached the NOR in cpr_outbuf two gates after PD, and a data edge that had passed the NOR in that
time still went through the two driver stages. The bench ``outbuf_pd`` (cpr_outbuf alone, PD
against a data edge at 61 offsets 10 ps apart) found a window of full-swing pulses 230 ps wide at
that crossing and 100 ps wide at ff_hot, so every corner had one. Fix: the last stage is a NOR
with PD itself, and its PD nfet (10 um) holds DOUT low while PD is still at half the supply. The
highest DOUT after PD is now 0.087 V (fs, 1.98 V, 85 C) over nine corners and crossings, and
DOUT falls within 0.16 ns where it was high.

Eye bench run time
------------------
The eye bench took 4.4 CPU minutes a run and 133 of the 221 CPU minutes of the whole sign-off
run. Cause: ``tran 5p`` without a step ceiling caps the step at 5 ps. Fix: a 15 ps ceiling,
which reads within 0.00018 UI of 5 ps at every corner and sample in a third of the time. The
first try, 20 ps, stopped with a timestep too small.

Start bench could pass a dead reference
---------------------------------------
The start bench judged only the last time the bias left a 2 % band around its own final value.
A reference that never starts sits at picoamperes, and a steady dead state would have read 0 ns.
The planted start-up fault was caught only because its leakage drifted until the run ended.
Fix: a bias still under 10 uA at the end of either case (36 to 72 uA when started) counts as
never settling, 2900 ns. With the fault the bench now reads exactly that, and 93.2 ns without it
at tt.

Model bandwidth from the bare TIA core
--------------------------------------
The first cut of the model took its TIA from the core with its photodiodes and one limiter stage
only, plus the capacitance of cpr_ocl's correction outputs (22 fF a side) from a run of the
offset loop. It read 349.9 MHz against the receiver's 314.1 MHz at tt, an error of 11.4 % against
the row's 15 %. Cause: cpr_ocl's acquisition pre-filter (20 kOhm a side into 0.5 pF) loads each
TIA output with about 50 uS above 8 MHz, which lowers the amplifier's gain near the band edge. The
core alone with those loads read 319 MHz. Fix: the model's core run carries cpr_ocl as a load,
its tracking path closed through the one limiter stage, and the fit starts at 10 MHz. The error
is now 2.3 % at tt, 2.7 % at ss_cold and 0.1 % at ff_lowv.

Tracking gain of the model taken in the dark
--------------------------------------------
The model's tracking gain first came from the offset loop's correction per volt in the dark,
which put the crossover with data at 15.6 kHz (tt) and read 0.060 UI of PWD on the first 1400
bits of PRBS15 at 10 uA pp, against 0.093 UI on the transistors. Cause: the V-to-I converter is
about twice as steep at the 5 uA of correction that this light needs. Taken there, the crossover
became 34.0 kHz and the model overshot (0.118 UI), because its integrator was linear while the
tracking OTA saturates and its pre-filter averages about 44 bits. Fix: the model's tracking path
has the pre-filter pole and a tanh saturation, both from a run of the tracking path alone, and it
now reads 0.107 UI.

OpenVAF and ngspice with the model
----------------------------------
Three numerical faults were met while writing the model, and each has a workaround in it.

* With a white noise current and a capacitor-coupled noise voltage both contributed to the input
  node, OpenVAF dropped the input's own coupling, and .ac and .tran read no signal. The current
  noise now sits on a node of its own, and the voltage noise enters as a flicker_noise current
  with exponent -2 (a density rising as f^2), which gives the same spectrum.
* Written as a 1 F node with k_trk (about 7e4) in its currents, the integrator stopped the time
  step at the first edge of the 200 uA pp run. Its equation is now divided by k_trk.
* At the 100 ps step ceiling of the PRBS15 runs the trapezoidal rule rang on the two-pole TIA and
  read the vertical margins 30 % low against a 25 ps run. Those runs use gear, which reads within
  0.3 % of the 25 ps figures in a third of the time.

Datasheet tables against a real model run
-----------------------------------------
``make datasheet`` on the sign-off run of commit 86d1b62 stopped with "no value for v_sharp,
g_vi". Cause: the table generator listed every parameter of ``model/cpr_rx.va`` as taken per
corner, and its test cases printed them too, while the model bench takes neither from a run and
leaves both at the model's defaults. Fix: the generator's per-corner table holds the parameters
that the bench prints, it reads the two fixed ones from ``model/cpr_rx.va`` and states them once,
and its test cases no longer print them; a model source without one of them fails.

Burst mode: the fast and slow modes of cpr_ocl
----------------------------------------------
The failures below were met while building FAST and SLOW into ``design/cpr_ocl.sp``. Unless an
item says otherwise, each figure comes from a schematic run of the burst bench (``benches/burst.sp``
with a 0 V source in each correction output, as ``burst_settle.sp`` has it) or of ``ocl_loop`` and
``ocl_light``, with ``signoff sim`` at the corner named, on the design of that step.

* **A store with one differential capacitor kicked its own common mode.** The stored pair's
  sources fall by about 0.5 V when its tail starts, and through its gate capacitance that edge
  pulled a store made of one capacitor between STOREP and STOREN down by a common-mode step that
  left the pair near cut-off at ss_cold. Fix: each side has its own 9.8 pF to VSS.
* **A plain cascode window left the fast OTA a systematic offset.** With the NMOS cascodes' gate
  at a fixed fraction of VDDA, the pair's drains left saturation at ff_hot and 1.98 V and the
  fast loop settled away from the tracking null by a systematic offset of its own. Fix: CASN sits at VDDA/2 plus half an
  LVT diode drop, so it follows the pairs' common mode, and the mirror has LVT cascodes biased
  from a diode at five times their density.
* **VINT ran out of range at ff_hot.** At 1.98 V the fast pairs sit near 0.5 V, and in the dark
  VINT fell close to them, where the output switch and the stored pair's tail lost
  their headroom. Fix: the lift of VT (a diode and 10 kOhm from VDDA into RV), which raises VT and
  VINT by up to 0.18 V at high supply and by almost nothing at 1.62 V.
* **Cutting the tails at the end of the window froze charge into VINT.** The large mirror node
  lagged the tails' turn-off and fed up to 0.5 pC into the 25 pF integrator, about 6 uA of
  correction at 100 uA. Fix: FADE steers each tail into two devices that feed both sides of the
  mirror alike, so the gain fades over about 10 ns at constant mirror current, and only then do
  the output switch and the tail switches open.
* **CA came back with the wrong charge.** The acquisition pre-filter's 0.5 pF is switched out
  during FAST. Put back while the fast gain faded, it shared its old charge with AP and AN and
  kicked the correction by 6 uA. Fix: CA is shorted while out and reconnected only at SWOPEN,
  after the fast OTA has let go of VINT.
* **The bypass devices stayed in triode at ff_hot.** With FADE switched at half the supply, the
  steering devices were not yet fully on when the output switch opened, and the fade ended with
  a step in the correction. Fix: the inverter on FADE has a high trip point (pfet 10/0.5 over nfet
  0.5/0.5), so SWCLOSE and SWOPEN change only once the tails feed the mirror alone.
* **Tails switched at their gates started late at ss_cold.** A gate switch on the fast tails
  needed about 20 ns to charge the 85 um gates, a seventh of the window at 55 MHz. Fix: the gates
  stay at FREF, and switches at the tails' drains (XMFSA, XMFSB) start them at full current.
* **Minimum-length logic leaked the PD current away.** The FAST and SLOW buffers, the switch
  logic and the output switch at L = 0.15 leaked about 37 nA each at ff, 1.98 V and 85 C while
  PD is 1, and the output switch's leakage moved VINT in the payload: the sense offset read
  22 mV at ff_hot in the ac bench. Fix: those devices are at L = 0.5, and the output switch is
  8/0.5 and 16/0.5; the sense offset then read 1.4 mV there.
* **SLOW only halved the tracking crossover.** A second, weaker tail switched from IB gave a
  SLOW crossover only 2 times below the tracking one, because IB's density held the tail current
  too high for a tail of reasonable length. Fix: the slow part of the tail runs from its own
  10 uA reference at half IB's density, and the model bench's crossovers with data now read 3.5
  to 4.5 times lower in SLOW (``doc/model.rst``).
* **A 40 um stack lost the operating point at ss_cold.** A tail stack about 40 um long for the
  slow current from IB left the operating point of the ocl_loop bench wrong at ss_cold.
  Fix: the own reference above, so that no device of the tail is longer than 17 um.
* **The ocl_light bench found two operating points for the fast path.** With FAST at 1 and
  100 uA of constant light, the operating point sometimes settled with VINT at the rail and the
  fast OTA saturated, and the margin row read a loop that was not there. Fix: the bench runs an
  explicit ``op`` before ``ac``, with node sets for VINT, VT and the TIA and limiter outputs near
  the lit operating point (``0.7 + 2200 * ipp`` for VINT and VT).
* **The fast loop slewed too slowly at the slow corners.** The whole-corner burst_settle runs of
  commit 805f874 (``make run-burst-settle``, ``doc/design_runs.rst``) left 24.7 uA uncancelled at
  ss_cold and 7.3 uA at ss_hot when FAST had faded after dark to 200 uA pp, and 7.6 uA at
  ss_cold still in the payload. Probed at ss_cold, VINT rose at about 3 V/us, not at the tails'
  rate: the output switch (an 8 um nfet and a 16 um pfet of standard threshold) dropped 0.3 to
  0.6 V, because at 1.62 V and -40 C a VINT near 1.1 V leaves the nfet off and the pfet with
  little overdrive, and the mirror ran out of headroom above it. Fix: an LVT nfet of 16 um and a
  standard pfet of 48 um, and a tail on each side of each pair with the degeneration between the
  sources, so that the pairs keep their tails' headroom near 0.2 V of source voltage. The same
  run now leaves 4.2 uA at 190 ns, 1.4 uA at 215 ns and 0.5 uA at the payload at ss_cold.
* **An LVT pfet in the output switch leaked VINT to its top.** With the switch open, FOUT floats
  up near VDDA, so the pfet's source sits near its gate. At ff_lowv an LVT pfet of 32 um then
  leaked more than the slow tracking tail (about 54 nA) can take, and the burst bench's operating
  point had VINT at 1.31 V in the dark, 100 uA of correction and DOUT low. Fix: the pfet is of
  standard threshold, three times wider than before.
* **Wider tails brought an offset at ss_hot.** With 170 uA a side instead of 120 uA, the fast loop
  reached ss_cold's target sooner (0.6 uA at 190 ns) but stopped 2.6 uA short at ss_hot and
  2.1 uA at ff_lowv after dark to 200 uA pp, with 25 mV left at the pre-filter; widening the
  NMOS cascodes did not remove it. Fix: 120 uA a side, with the wider cascodes kept; the offset
  is then 1.4 uA at ss_hot, and it is listed in ``signoff/pending`` with the other budget figures
  that are not met.
* **The mirror's turn-off reached VINT through the output switch.** With the faster switch, the
  tails were cut on SWCLOSE while the switch was still closing, and VINT stepped by 9 mV at
  ss_cold (about 2 uA at 100 uA of correction). Fix: the tail switches take SWTAIL, SWOPEN
  inverted once more, so they open after the output switch.
* **A floating FOUT made the loop bench's operating point ambiguous.** With the wider switch,
  ``ocl_loop`` at ff_hot read a tracking loop gain that crossed 1 at 66 MHz, while an explicit
  ``op`` before the same ``ac`` read 412 kHz and 69.2 degrees: FOUT, held only by leakage while
  the switch is open, let the solver settle elsewhere. Fix: a long nfet parks FOUT at CASN while
  the switch is open; the bench then reads 444.6 kHz and 68.1 degrees at ff_hot without the
  explicit ``op``.
* **The ocl_light bench lost its operating point at ss_cold.** On commit 9d90f61 the sign-off
  run's ``ocl_light`` at ss_cold, 100 uA and path 1 stopped with "Transient op failed, timestep
  too small": with FAST at 0 the fast OTA's tail sources have no DC path but leakage, and FOUT is
  held only by the park device, which is off when FOUT sits above CASN at ss_cold. A pfet park
  instead cured that run but lost the crossover at 30 uA, path 2. Fix in the bench: node sets
  for FOUT and the four tail sources, with which all 20 runs converge (a run of the bench at the
  five corners); the circuit keeps the nfet park.

Co-simulated sequencer and the first burst after a wake-up
----------------------------------------------------------
These were met while moving the wake benches onto the sequencer's gate netlist in Icarus
(``benches/lib/cpr_top_cosim.sp``) and adding ``benches/burst_wake.sp``, in schematic runs with
the TIA core extracted.

* **The wake eye took the squelch release for a data edge.** At 55 MHz and tt, READY rose inside
  a one, so DOUT rose with READY, half a bit off the grid, and ``tools/eye.py`` read an opening of
  0.467 UI after READY for cpr_top with the sequencer on transistors (PWD 0.068 UI, no bit
  error). Fix: the eye after READY is read from one bit after READY, where the bit sampling
  already started. The same run then reads 0.902 UI and 0.078 UI.
* **The first burst after a wake-up is lost at ss_cold (design review R25).** ``burst_wake``
  woken in the dark at 40 MHz, with BURST on the first clock after READY, read 32 payload bit
  errors, 0.512 UI and 0.446 UI of PWD at ss_cold (50 ps ceiling, commit 4ae29f7). The fast OTA's
  store sat at 0.054 V of common mode at READY and 0.058 V when FAST ended, because it is parked
  at VSS while PD is 1 and follows only through 1 MOhm and 9.8 pF a side. Fix: a store whose
  common mode is at its working level at READY, which is being designed apart from this work;
  until then the failing ``burst_wake`` rows are listed in ``signoff/pending``.
* **cpr_top needed the finer step.** With the wake benches at a 200 ps step ceiling, ``wake_top``
  (the sequencer on transistors) read 0.886 UI and 0.088 UI of PWD after READY at tt and 40 MHz,
  against 0.909 UI and 0.072 UI at 100 ps, and 0.864 against 0.902 UI at 55 MHz, so the
  comparison with the co-simulated bench missed its 0.02 UI. The co-simulated wake bench moved by
  at most 0.0016 UI between 50, 100, 200 and 400 ps. Fix: ``wake_top`` keeps 100 ps.
* **The eye after READY at ss_cold and 55 MHz.** With the wake rows now at both clock ends, the
  co-simulated wake bench at ss_cold, 55 MHz and 10 uA pp read 0.533 UI and 0.437 UI of PWD after
  READY, every bit right (commit 18e2dad), and cpr_top with the sequencer on transistors read
  0.531 and 0.433 UI; 40 MHz reads 0.936 and 0.047 UI there. The probable cause is the same
  store: the wake-up's FAST window nulls against a store near VSS, and 32 clocks of ACQ at
  55 MHz do not undo it. Fix: with the redesigned store; the rows
  wake_eye_h_55m and wake_pwd_55m are in ``signoff/pending`` until then.
The store and the first burst after a wake-up
---------------------------------------------
The failures below were met while making the first burst after a wake-up work (design review
R25 to R28). The cpr_top figures come from schematic runs of ``benches/burst_top.sp`` with the
TIA core extracted (a wake-up in the dark, then BURST on the clock edge at 2003 ns and a burst at
10 uA pp), some of them with cpr_ocl's nodes saved as well; the others from the benches named.

* **The store sat near VSS at the first burst.** The fast OTA's store (1 MOhm and 9.8 pF a side)
  is parked at VSS while PD is 1 and followed the pre-filter only while ACQ or SLOW, with a 10 us
  time constant. At ss_cold and 40 MHz its common mode was 0.077 V at the burst against the
  pre-filter's 0.78 V, so the stored pair was off (R25). Closing a switch across the 1 MOhm
  resistors would have loaded the acquisition pre-filter with 9.8 pF a side (R27), and a store
  sampled at the end of ACQ would hold the pattern and the acquisition null (R28). Fix: while ACQ
  is 1 both sides are joined at STORECM, which two 10 kOhm resistors on TIAP and TIAN charge to
  the TIA output's common mode, so the difference starts from zero when ACQ falls and SLOW
  then lets it follow. At READY the store's common mode is now 0.800 V against the pre-filter's
  0.803 V at ss_cold and 40 MHz, and 0.792 V against 0.803 V at 55 MHz.
* **The store's ACQ branches carried some of the acquisition margin.** With the switches that
  connect the 1 MOhm branches to the store while ACQ removed, ``ocl_light`` at ff_hot, 100 uA,
  path 1 read 46.5 degrees instead of 47.4: the branches load AP and AN with 1 MOhm at the
  crossover. Fix: they stay, and with both sides of the store joined they set no difference.
* **The ocl_light bench lost its operating point at ss_cold again.** With the precharge in
  place, the run at ss_cold, 100 uA, path 1 failed its ``ac`` operating point ("Transient op
  failed") after the explicit ``op`` had converged. Fix in the bench: node sets of VDDA/2 for
  STOREP, STOREN and STORECM. The floor below made the same run fail once more, both ``op``
  attempts this time, since its comparator node and the node between its two pfets are held by
  leakage only while FAST is 0; node sets of VDDA for both cured it, and every run at tt, ff_hot
  and ss_cold converges.
* **VINT stayed below the V-to-I threshold after a wake-up in the dark.** With the store fixed,
  the burst at ss_cold still read 0.59 UI and 0.375 UI of PWD at 40 MHz, and DOUT stayed high
  through the payload at 55 MHz. Probed, VINT was 0.44 V at READY at 40 MHz and 0.37 V at 55 MHz,
  against a dark null near 0.68 V. Cause: VINT is parked at VSS while PD is 1, and below the
  V-to-I threshold no correction flows, so every loop sees only the pre-bias error (about 15 mV
  at the TIA) and moved VINT at 0.2 to 0.6 V/us; the burst's fast loop then started 0.24 V
  low and ended FAST with 52 to 61 mV left at the pre-filter. At tt VINT reached 0.67 V in time.
  Fix: a floor of the correction while FAST. A pfet lifts VINT until a 1:8 mirror of the V-to-I's
  diode carries more than a 0.1 uA sink, that is until the correction passes about 1 uA, and is
  off above that. A first version with 4 um pfets and an unparked comparator node started late
  (the 0.1 uA sink took about 300 ns to pull the node down) and read 0.153 UI of PWD at ss_cold
  and 55 MHz. With 10 um pfets and the node parked at VSS while PD is 1, VINT reaches the
  threshold within the wake-up's FAST at both clock ends.
* **The correction moved the wrong way when FAST rose after 200 uA pp.** In the burst bench the
  5 ns mean of the correction first rose by 5.7 uA at tt and by up to 9.0 uA at ff_hot before the
  fast loop took it down. Probed at tt, FOUT sat at 1.77 V while the output switch was open, and
  VINT rose by 27 mV when the switch closed. Cause: the nfet that parks FOUT at CASN has CASN
  (about 1.1 V) on its source and VDDA on its gate, which leaves it no overdrive, so the leakage
  of the mirror's LVT pfets held FOUT near VDDA, and about 1.1 pF of FOUT shared its charge with
  the 25 pF integrator. Fix: a 1 um pfet on SWCLOSE parks FOUT at CASN as well. The same run then
  moves the wrong way by 0.17 uA at tt and 0.42 uA at ff_hot.
The wake eye counted the edge of READY
--------------------------------------
``tools/eye.py wake`` took its crossings from the moment READY rose. A one that is under way then
reaches DOUT with an edge at READY, at an arbitrary phase of the bit, and the opening took that
edge as jitter. With CLK at 50 MHz a clock is 8 bits, so READY came at the same phase of the bit
in every run and the error was constant; at 55 MHz it is not. At tt, 10 uA pp and 55 MHz with PD
released at 50 ns the ``wake_rx`` bench read 0.485 UI of opening, and 0.911 UI without that edge.
Fix: the eye starts one bit after READY, as the bit comparison already did, and a test holds a
one cut by READY.

ACQ froze the PRBS7 ripple into the correction
----------------------------------------------
The acquisition loop crosses near 1.2 MHz, so it follows the low lines of PRBS7 (3.15 MHz and
up). At tt and 10 uA pp VINT moved by 22 mV peak to peak with the pattern during ACQ, and the
value that ACQ left when it fell was up to 5 mV (about 1 uA of correction) off the mean.
Tracking removes under a tenth of that before READY. The PWD after READY then read 0.010 to
0.078 UI at 55 MHz and 0.003 to 0.070 UI at 40 MHz over four release phases (``run-wake-rx`` on
the design of commit 54b6fb5). Fix: the acquisition gain fades after ACQ falls, so that the loop
averages the pattern as it lets go (``design/cpr_ocl.sp``, acquisition fade).

A fade at the pair's drains left no headroom at ss_cold
-------------------------------------------------------
The first fade steered each drain current of the acquisition pair between the mirror and VDDA
through a pair of LVT cascodes, with their gate on a ramp from 0.62 VDDA (commit 3838f3d). At tt
it cut the pattern term (0.013 to 0.050 UI over four phases at 55 MHz). At ss_cold the cascodes
left the pair about 0.1 V while it slewed, and the acquisition, already slow there, slowed
further: 0.340 UI of PWD after READY at 55 MHz and 10 uA pp, against 0.218 UI without the fade
(PD released at 210 ns). A higher cascode gate does not help, because on the AOUT side the
cascode then sits in triode at VINT and steers unlike the MIRA side. Its 10 mismatch samples at
tt read up to 0.144 UI. Fix: the fade acts on the tail's reference instead.

A copy of FASTPM had no room for the fade
-----------------------------------------
The tail's reference was first a pfet copy of FASTPM, steered by two standard pfets. The copy
needs about 0.6 V across it, and the steering pfets about 1.2 V of gate drive at ss_cold, so the
copy sat in triode: the tail gave 13 uA at ss_cold and 36 uA at tt, and the wake at ss_cold and
55 MHz ended with no eye at all. Fix: the reference has its own pfet diode at 0.63 uA per square,
and the steering pair is LVT; the tail then gives 45 uA at tt and 28 uA at ss_cold, as it did
from IB.

A larger acquisition pair took the fast loop's margin
-----------------------------------------------------
With the pair at 12/1 (four times the area of 6/0.5, for half its offset) the fast loop's margin
under 100 uA of constant light fell from 54.7 to 45.9 degrees at ff_hot and from 59.9 to 53.8
degrees at tt (``ocl_light``, path 2), because the pair's gates load the pre-filter that the
fast OTA senses. Its 10 mismatch samples read up to 0.117 UI after READY, against 0.106 UI with
6/0.5 (commit 34d04cb against b353225, ``run-wake-rx``). Fix: the pair is 6/0.5 again.

The fading tail moves the mirror's charge into VINT
---------------------------------------------------
When the tail current fades, MIRA rises, and the charge that leaves the gates of XMA5 and XMA6
(about 0.5 pF at 40/1) comes out of XMA6 into VINT while the switch is still closed. With both
sense inputs frozen (``ocl_steps.sp``, commit 34d04cb), VINT moved by 4.0 mV at tt and 2.2 mV at
ss_cold from the fall of ACQ to the rise of SLOW. In the wake it shows as a PWD after READY of
one sign, short ones (-0.059 UI on average over 10 mismatch samples at tt). Fix: XCAR, 0.3 pF
from AFADE to MIRA, puts most of that charge on MIRA as AFADE rises, so XMA5 need not supply it
and XMA6 does not copy it (``design/cpr_ocl.sp``, commit d3a1404). With the tracking OTA's input
held at zero (``ocl_kicks.sp``), VINT now moves by -0.47 to +2.11 mV over the fade at the five
corners, against 1.67 to 5.17 mV before. A capacitor from TAREF to AOUT came first (below).

ACQ was slew-bound at ss_cold and 55 MHz
----------------------------------------
IB of cpr_ocl is low at ss_cold, and the acquisition tail carries 28 to 31 uA there. At 10 uA pp
only 5 uA of average light is to be acquired, so the pair sees about 65 mV and gives about
10 uA, and VINT climbs at 0.3 to 0.5 V/us from where the wake's FAST left it (about 0.25 V).
The fast OTA does not help at wake-up, since its store sits at VSS until ACQ (design review
R25). At 55 MHz ACQ then ended 50 to 100 mV short of the null, and the PWD after READY read
0.435 UI at ss_cold and 10 uA pp with PD released at 50 ns, and 0.218 UI at 210 ns (design of
commit 54b6fb5). Fix: the fade keeps the acquisition loop closed, at falling gain, until READY,
so it has 16 clocks more; at 55 MHz the four phases then read at most 0.035 UI there (commit
34d04cb).

SLOW moves the tracking null
----------------------------
With both sense inputs frozen at the normal tracking null, VINT keeps moving after SLOW rises
(``ocl_steps.sp``: 4.1 mV at ss_cold and -1.2 mV at ff_hot in the 0.8 us after, on the design of
commit 54b6fb5): the tracking OTA at its 0.07 uA tail does not balance where the 0.4 uA one did. The
eye after READY therefore drifts towards short ones by about 0.02 to 0.035 UI over its first 300 ns
at tt. Fix: the move is not a new null (``ocl_nulls``: 0.02 mV at the TIA output) but the charge of
the tracking mirror's gates, which XM6 copies into VT as MIR rises by about 0.15 V at the lower tail
current. XCSK, 52 fF from SL_G to MIR, puts that charge on MIR when SLOW rises, so MIR steps to its
new level and the mirror carries no transient. With the tracking OTA's input held at zero
(``ocl_kicks.sp``), VINT moves by -0.35 to +0.28 mV in the 0.8 us after SLOW at the five corners,
against 1.6 to 3.4 mV before (commit f297d87), and the PWD after READY no longer drifts (within
0.004 UI from the first to the third 70 bits in every wake run of commit f297d87). Figures of commit
d3a1404: -0.30 to +0.36 mV in the 0.8 us after SLOW.

KLU lost the eye bench's operating point
----------------------------------------
With ``.options klu`` the eye bench at tt and 200 uA pp failed its operating point through gmin
and source stepping, and the transient's own operating point left DOUT at 1 for the whole run
(no eye). Cause: the sparse solver's pivoting finds the receiver's operating point here and KLU's
does not. Fix: the eye and burst benches keep the default solver and save their time with a
30 ps step ceiling instead; KLU stays in the co-simulated wake benches, where it converged.

Node sets of two repairs together lost ocl_light at ss_cold
-----------------------------------------------------------
Each of the store's precharge and the acquisition fade came with node sets that its own runs of
``ocl_light`` needed. With both sets in the deck, ss_cold at 100 uA and path 1 failed its
operating point and gave no margin. Cause: the hints for the floor's comparator node and the
node between its pfets put Newton's start where the acquisition tail's new reference does not
converge. Fix: the floor has no hints; all 25 runs of ``ocl_light`` and the 5 of ``ocl_loop``
then converge, with the same margins as with the store's hints taken out instead.

KLU moved the eye bench's figures
---------------------------------
With ``.options klu`` the 380 ns eye deck found its operating point in all 30 runs of the bench,
but ff_hot at 10 uA pp read 0.0052 UI less opening and 0.0049 UI more PWD than with the default
solver, and 10 of the 30 runs moved by more than 0.002 UI. Cause: the 30 ps ceiling leaves the
crossings of DOUT a few ps of numerical freedom, and the other solver's rounding takes a different
path through it, as a change of ceiling does. Fix: the eye bench keeps the default solver; its
run was shortened instead (``doc/design_runs.rst``).

The slow-tracking gain of the model's fit depends on the solver's path
----------------------------------------------------------------------
With ``.option noopiter`` in ``model/decks/ocl.sp`` the model bench at ss_cold fitted a slow
tracking crossover of 4.58 kHz against 3.40 kHz before (``k_slow`` 12071 against 8959), while tt
and every other fitted parameter stayed the same. The option only skips the plain Newton attempt,
which had failed there, so both runs found their operating point by gmin stepping, and found
different ones. Cause: most likely the slow path, broken at its sense input, leaves an integrator
whose DC level the solver can settle on either side. Fix: the deck keeps its default start, and
``noopiter`` is used only in ``benches/dsc_trip.sp``, whose figures did not move at any corner.
The operating point of the broken slow path in that deck has not been pinned.

ocl_steps read the tracking OTA's drift as steps
------------------------------------------------
``ocl_steps.sp`` freezes the tracking inputs at the operating point with ACQ at 1, where the
tracking OTA sits at the acquisition null's distance from its own null. Once the fade has ended,
VINT ramps from that at 3.1 mV/us at tt, 8.8 at ss_cold and -11.7 at ff_hot (0.85, 1.46 and
-1.84 in SLOW), and the deck's two steps carry that ramp: the -1.2 mV at ff_hot after SLOW was a
ramp of about -1.5 mV on a charge of +2.0 mV. Fix: ``ocl_kicks.sp`` feeds LAP to both tracking
inputs, so the tracking OTA sees no input, and reads the steps and the node moves that carry
them. On the design of commit de4b39a it reads 3.65, 1.67 and 5.17 mV over the fade and 2.55,
1.72 and 3.39 mV in the 0.8 us after SLOW at tt, ss_cold and ff_hot.

A capacitor from TAREF to AOUT cost the acquisition loop its margin
-------------------------------------------------------------------
The first return of the fading mirror's charge was 0.86 pF from TAREF to AOUT: TAREF falls with
the faded current by 0.78 to 0.84 of MIRA's move, and the fade's step in ``ocl_kicks.sp`` fell to
-0.08 to +0.41 mV at the five corners (commit f297d87). But the acquisition loop under constant
light lost its margin (``ocl_light``, path 1): 39.3 degrees at ss_cold and 30 uA, against 78.0,
and 43.9 degrees at ff_hot and 100 uA, against 46.1. The capacitor ties VINT to the tail's gate
while ACQ is 1; without it, with the SLOW return alone, every margin came back. Fix: the charge
goes onto MIRA from AFADE (0.3 pF), and XCAF is cut to 0.17 pF so that the fade keeps its speed,
since MIRA follows a third of AFADE and the new capacitor counts as about half its value.

A filtered SLOW edge into VINT returned the charge too late
-----------------------------------------------------------
The first return of the tracking mirror's charge was 46 fF into VINT from SL_B through 1 MOhm and
0.8 pF. MIR does not settle as one time constant, and VINT still rose by 0.66 mV within a
microsecond of SLOW at tt and by 1.4 mV at ff_hot before the filter caught up. Fix: 52 fF from
SL_G to MIR itself. MIR then steps to its new level at once, and what is left of the charge
settles with the mirror's own response.

The default solver stopped ocl_kicks at the first step at ss_cold
-----------------------------------------------------------------
Once the charge returns were in cpr_ocl, the frozen-input decks stopped with a time step too small
at t below 1e-13 s at ss_cold, with Gear or the trapezoidal rule and a smaller first step alike
(``ocl_steps.sp`` at ff_lowv stops there on the earlier design as well). Fix: ``ocl_kicks.sp``
runs with KLU, which converges at all five corners; ``ocl_steps.sp`` is left as it was and
``ocl_kicks.sp`` takes its place for these steps.

XCAR lost ocl_light's operating point at ss_cold
------------------------------------------------
With XCAR from AFADE to MIRA, ``ocl_light`` at ss_cold, 100 uA, path 1 found an operating point
with no crossover in its loop gain. Fix: a node set for AFADE at AFULL (a quarter of the supply);
all 25 runs then converge. Against the design of commit de4b39a the acquisition and fast
margins are at most 0.45 degrees lower and the tracking margins up to 1.1 degrees higher (the
52 fF on MIR).

The wake bench wrote CLK's events in place of its level
-------------------------------------------------------
With CLK given to the sequencer as events, the wake bench computed CLK's level at its own time
points into a vector named ``clk`` for ``controls.txt``. The top level also has the event node
``clk``, and ``wrdata`` wrote that node's 370 events instead, so the columns of the file had
unequal lengths and ``tools/cosim_compare.py`` refused it ("8 columns, expected 10") in ``make
run-cosim-compare`` on commit cfdc8d9. The wake rows read ``wake.txt`` and were not touched. Fix:
the vector is named ``clock_level``.

The fast path's store followed a railed TIA output through a dark gap
---------------------------------------------------------------------
A burst at 10 uA pp after 200 uA pp and a dark gap of 1 or 3 us was lost at every corner: DOUT
stayed low through the payload in 9 of the 10 runs, and ff_lowv after 1 us read 32 bit errors,
0.810 UI and 0.152 UI of PWD (burst rows after a dark gap, commit 5d03719). Cause: the store
followed the pre-filtered TIA output whenever SLOW was 1. In the gap the correction of the bright
light stays on, the TIA output is railed, and the tracking loop slews VINT by a few millivolts a
microsecond, so the store drifted towards the railed output and read -49 to -231 mV when FAST
rose. The fast path then nulled the weak burst to that. The burst rows had always started from an
operating point, so the store held the last null. Fix: the store follows while SLOW only as long
as a null window finds the limiter output's mean within about 0.4 of its pinned level; it then
takes about 2 mV at the start of a gap and holds.

A null window on the tracking pre-filter was late at ss_cold
------------------------------------------------------------
The first window compared SP and SN, the tracking path's own pre-filtered sense. At ss_cold it
closed the store 60 to 80 ns after the light fell, by when the store had taken 3 mV, and the burst
after a 1 us gap read 0.907 UI and 0.079 UI of PWD. Cause: that pre-filter is made slow for the
tracking loop. Fix: ladders and a filter of the window's own. At 0.3 pF (about 35 ns) PRBS7 at the
null reached 143 mV at the window's input against a 123 mV window at tt, and only the
comparator's own delay kept the store following; 0.5 pF (about 60 ns) keeps PRBS7 within a third
of the pinned level.

The window's pfet mirror squeezed its pair at 1.62 V
----------------------------------------------------
With a standard pfet mirror of 1/1 on the window pair, ``make run-ocl-window`` read a window of
64 mV at ss_hot against 116 mV at tt. Cause: the standard pfet's threshold is near 1 V, so at
1.62 V the pair's drains sat about 0.3 V above its sources, and with the inputs near 0.7 V the
pair and its tails left saturation. Fix: an LVT mirror of 4/1 and ladders that put the inputs
near 0.9 V; the window is then 0.38 to 0.44 of the pinned level at every corner.

The fast-loop benches lost the store's operating point
------------------------------------------------------
Once the null window gated the store, ``ocl_loop`` at ff_hot read a fast-loop margin of 367
degrees. Cause: the fast-loop decks hold FAST and SLOW at 1 and join the store's sides at DC. At
the fast loop's own null the limiter sat at the edge of the window (the store's difference is
forced to zero there, not to the tracking null), the follow switches half opened, and the store's
common mode fell to 0.63 V on leakage. Chokes across the follow switches mended that, but in
``ocl_light``, whose one chain serves every path, the acquisition path at ss_cold and 100 uA then
found no operating point (sign-off run of commit 507cb24). Fix: 1 Ohm across each follow switch
in the fast-loop decks (``ocl_loop.sp``, the model's ``ocl.sp`` and ``ocl_fast.sp``), and in
``ocl_light.sp`` 1 Ohm in the fast path and 1 TOhm in the others, which closes the switches as
SLOW did before; ff_hot reads 74.3 degrees, as it did before the window.
