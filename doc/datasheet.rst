cabled-photo-receiver datasheet
===============================

cabled-photo-receiver is a hard macro in SKY130 at 1.8 V that receives one lane of a short-reach
optical link at 400 Mb/s NRZ. Two identical photodiodes, lit from the same fibre, sit on its two
inputs. D1 returns to VSS and D2 to the diode supply, so their photocurrents are equal and
opposite and the fully differential TIA sees twice the single-beam signal with matched input
poles. A three-stage limiter, a differential-to-single-ended stage and a squelched driver turn
the TIA output into CMOS data on DOUT. An offset-cancellation loop removes the average
photocurrent and the amplifier offsets, and at high light it turns the TIA gain down so that
the TIA stays linear. The macro sleeps with PD at 1, and a wake-up sequencer clocked by CLK
holds DOUT at 0 until READY rises.

Block diagram
-------------

::

          diode supply                 tracking (limiter output)
              |                      +--------------------------------------+
              D2                     |            cpr_ocl                   |
              |                      | integrator, V-to-I, AGC level        |
      INN ----+-----+                +--+-------------------+------------^--+
                    |  correction pair  |   acquisition     | AGC        |
      INP ----+-----+-------------------+   (TIA output)    |            |
              |     |                                       v            |
              D1    |   +-----------+     +---------+     +---------+     +------------+
              |     +-->| cpr_tia   |---->| cpr_la  |---->| cpr_dsc |---->| cpr_outbuf |--> DOUT
             VSS        | Rf, CMFB, |     | 3       |     | diff to |     | squelch    |
                        | AGC shunt |     | stages  |     | single  |     | driver     |
                        +-----------+     +---------+     +---------+     +-----^------+
                              ^ VMID, IB                                        |
                        +-----------+                  +--------------+  READY |
               PD ----->| cpr_bias  |       PD, CLK -->| cpr_wake_seq |--------+--> READY
                        +-----------+         BURST -->|              |--> ACQ, FAST, SLOW
                                                       +--------------+    to cpr_ocl

``cpr_tia`` is the drawn core (``doc/layout.rst``). The other blocks are SPICE schematics, and
``cpr_wake_seq`` is synthesised from SystemVerilog to sky130_fd_sc_hd cells.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 60

   * - Pin
     - Direction
     - Function
   * - INP
     - analog
     - Photodiode D1 from INP to VSS. Held near VDDA/2.
   * - INN
     - analog
     - Photodiode D2 from the diode supply to INN. Held near VDDA/2.
   * - DOUT
     - output
     - NRZ CMOS data on VDDD, 0 while PD is 1 or READY is 0
   * - READY
     - output
     - 1 once the wake-up count after PD release has ended, 0 while PD is 1
   * - PD
     - input
     - 1 puts the macro to sleep with every node parked. It is also the sequencer's only reset.
   * - CLK
     - input
     - Clock of the sequencer, 40 to 55 MHz
   * - BURST
     - input
     - VDDD domain, synchronous to CLK. A rising edge sampled on CLK while READY is 1 starts a
       burst window (see Bursts); a level held at 1 gives one window only. Ignored while READY
       is 0.
   * - VDDA
     - supply
     - Analog supply
   * - VDDD
     - supply
     - Supply of the output driver and the sequencer
   * - VSS
     - ground
     - Common ground and the macro's only substrate tie

DOUT is 1 for a one on the fibre, that is while the light is above its average.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - Condition
     - Range
     - Note
   * - VDDA, VDDD and the diode supply
     - 1.62 to 1.98 V
     - 1.8 V nominal. The testbenches feed each through 0.5 ohm.
   * - Temperature
     - -40 to 85 C
     -
   * - CLK
     - 40 to 55 MHz
     - 50 MHz nominal
   * - BURST
     - launched from the rising edge of CLK, at most 3.6 ns after it
     - The sequencer's constraints give BURST an input delay of a fifth of the 55 MHz period
       (``logic/cpr_wake_seq.sdc``), and its setup and hold are met there in the flow rows.
   * - Data
     - 400 Mb/s NRZ
     - Judged with PRBS7, and in the model with PRBS15
   * - Photodiodes
     - 1.483 pF, 0.0378 A/W
     - One on each input, both lit from the same fibre
   * - Light, per photodiode
     - 10 to 200 uA pp
     - The rows are judged at 10 and 200 uA pp. The average light (up to 100 uA) is cancelled
       inside, and the offset loop is sized for 130 uA per input.
   * - DOUT load
     - one sky130_fd_sc_hd inv_2 input and 30 fF
     -

The sign-off corners are the following. In the first four the passives (res_high_po and the MIM
capacitors) follow the transistors. ff_lowv pairs fast transistors with high passives at the low
supply, where the bandwidth is lowest. Mismatch samples are drawn at tt with fixed seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low
   * - ff_lowv
     - ff
     - 1.62 V
     - 85 C
     - high

Electrical characteristics
--------------------------

Each row below is a row of the sign-off configuration. Transimpedance is the differential TIA
output per photocurrent of one photodiode, and ipp is the peak-to-peak photocurrent of each
photodiode (``ocl_pm_light`` holds a constant light of ipp/2). "Typical" is the tt run, or the
one nearest the limit where a row has several runs at tt, and "Worst corner" is the figure nearest
its limit over every corner, with the corner and the light level that gave it. Rows with mismatch
samples run at tt only. Every transistor row simulates the extracted TIA core with every other
block from its schematic. The noise row is a .noise estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The sequencer's own bench and flow rows
(``logic_bench``, ``flow_setup``, ``flow_hold``, ``flow_route``) are left out here, since they judge
the implementation and not the pins.

.. include:: datasheet_tables.rst

Power-down and wake-up
----------------------

PD must be 1 while VDDA and VDDD ramp, and until both are within 1.62 to 1.98 V. PD resets the
sequencer asynchronously, so released early, its flops could start anywhere and READY could rise
before the bias has settled.

While PD is 1, the bias and its start-up are off, the TIA, limiter and DSC tails are off, the
VMID divider is cut and the offset loop's integrator is shorted. CLK is gated inside, so it may
keep running. DOUT and READY are 0, and with light on, both inputs are parked at VSS.

When PD falls, the sequencer synchronises the release to CLK with two flops and starts a count.
The bias settles to within 2 % in at most 116 ns (``bias_start``, ss_cold, in the sign-off run of commit a928784).
For the first 16 clocks after the synchronised release FAST (internal) is 1, and the offset
loop's fast path cancels most of the average light from the TIA output. ACQ (internal) then
takes over for 32 clocks: the acquisition path, slower, averages whatever data pattern is
already on the fibre and sets the AGC level, and the fast path's store is charged to the TIA
output's common mode with its two sides joined. ACQ falls, the acquisition gain fades over about
180 ns so that the pattern it followed is not frozen into the correction, the tracking path trims
what is left from the limiter output, and 64 clocks after the synchronised release READY and
SLOW (internal) rise.
DOUT follows the data from then on, and the offset loop tracks slowly, with a crossover about
four times lower than before READY.

The diagram is not to scale, and its clocks count from the synchronised release.

::

    VDDA, VDDD  __/-------------------------------------------------------------------------
    PD          --------\___________________________________________________________/-------
    CLK         _/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\
    FAST        _____________/-------\_____________________________________________________
    ACQ         _____________________/--------------\______________________________________
    READY, SLOW ______________________________________________________/-------------\_______
    DOUT        000000000000000000000000000000000000000000000000000000<=== data ===>00000000
                        |    |       |              |                 |             |
                    PD falls      clock 16       clock 48                       PD rises
                           sync                                   clock 64

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - Time
     - Note
   * - PD falls to the synchronised release
     - 2 clocks
     - two-flop synchroniser
   * - FAST at 1
     - from the release to 16 clocks after it
     - fast acquisition of the average light
   * - ACQ at 1
     - from 16 to 48 clocks after the release
     - acquisition of the average light and the AGC level
   * - READY and SLOW rise
     - 64 clocks after the release
     - 1.633 us after PD falls at 40 MHz and 1.186 us at 55 MHz (worst over the corners,
       ``wake`` and ``wake_55m`` rows, limit 3 us, in the sign-off run of commit a928784).
   * - PD rises to DOUT at 0
     - at most 0.25 ns
     - The last stage of the output driver is a NOR with PD, and READY falls through the reset.

DOUT shows no pulse when PD rises, at any phase of the data. A data edge that has already
started at DOUT is cut short, and one that has not is stopped at the last gate. The rows
``dout_pulse_after_pd`` and ``dout_low_after_pd`` hold this for a data edge at 61 offsets 10 ps
apart around PD at every corner, and ``make run-pd-glitch`` and ``make run-crossings`` show it in
the whole receiver (``doc/design_runs.rst``).

.. image:: wake_tt_10u.png

The wake bench at tt and 10 uA pp with the TIA core extracted, drawn by ``make plots`` from a
fresh run on the design as committed with the plot.

Bursts
------

Awake, the macro receives bursts from different transmitters with dark gaps between them. The
host raises BURST at the start of each burst's preamble, 128 bits of 1010 (320 ns), driven from
the same clock as CLK. The sequencer samples BURST on the rising edge of CLK, and the first edge
that sees it at 1 after a 0, with READY at 1, starts a burst window: FAST rises and SLOW falls,
the offset loop's fast path cancels the new average light against the TIA output held from
before the burst, and the AGC level settles. After 8 clocks FAST falls and the loop tracks for
4 clocks; then SLOW returns for the payload. READY stays 1 throughout, and DOUT follows the
light during the preamble as well.

::

    CLK         _/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_
    BURST       ___/-----\_____________________________________________________
    FAST        _______/-------------------------------\______________________
    SLOW        -------\___________________________________________/----------
    READY       -----------------------------------------------------------------
    light       dark  |<---------- preamble, 128 bits of 1010 --------->|payload
                      |     |                          |            |
                 preamble   edge s                   s + 8        s + 12
                 starts     (BURST sampled at 1)

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event, from the edge s that samples BURST at 1
     - Clocks
     - 40 MHz
     - 55 MHz
   * - FAST rises, SLOW falls
     - 0
     - 0
     - 0
   * - FAST falls
     - 8
     - 200 ns
     - 145.5 ns
   * - SLOW rises
     - 12
     - 300 ns
     - 218.2 ns

BURST may fall after one clock or stay at 1: only a rising edge starts a window, and a new
rising edge during a window starts it again from s. BURST while READY is 0 does nothing, and PD
ends a window at once. The burst rows raise BURST with the preamble's first bit, and the
windows come from the sequencer at 55 MHz, where FAST is shortest; a BURST raised later in the
preamble was not run.

The burst rows (``burst`` bench: ``cpr_rx`` from the operating point at the previous light
level, READY at 1, FAST and SLOW driven through kit buffers as the sequencer drives them) hold
the first 127 bits of PRBS7 after the preamble to the limits of the eye rows, for a burst at
10 uA pp after dark and after 200 uA pp at every corner, for the other two changes of level at
tt, and over 5 mismatch samples at tt; they are in the tables above. In the sign-off run of
commit a928784 (schematic, TIA core extracted) the worst opening was 0.931 UI and the worst PWD
0.055 UI (both ss_cold, 200 to 10 uA pp), with no payload bit error. The
fast path keeps at least 74.2 degrees of margin in the dark and 54.7 degrees at 100 uA of
constant light a photodiode (``fast_pm``, ``fast_pm_light``).

The first burst after a wake-up is held to the same limits (``burst_wake`` bench, the sequencer
co-simulated, BURST on the first clock after READY): after a wake-up in the dark at every corner
at 40 and 55 MHz, the worst was 0.919 UI (ss_cold, 40 MHz) and 0.051 UI of PWD (ss_cold,
55 MHz); after a wake-up at 200 uA pp at two release phases, 0.985 UI and 0.005 UI at tt; after a
wake-up at 10 uA pp over 5 mismatch samples, 0.910 UI and 0.080 UI. No payload has a bit error
(sign-off run of commit a928784).

.. image:: burst_wake_ss_cold.png

The first burst after a wake-up in the dark at ss_cold, 40 MHz: the store's common mode, VINT
(which sets the correction) and DOUT, from the ``burst_wake`` bench on commit 2c78b5a's circuit
(schematic, TIA core extracted). Dotted: FAST at the wake-up and in the burst; dashed: READY.

.. image:: burst_tt_200to10u.png

A burst at 10 uA pp after 200 uA pp at tt, 55 MHz: the uncancelled current per photodiode (5 ns
mean), the AGC level and DOUT, from the ``burst_settle`` bench in ``make plots`` on commit
b71558a (schematic, TIA core extracted). Dotted: FAST rises and falls; dashed: SLOW rises;
solid: the payload starts. The dip when FAST rises is a wrong-way step of the correction that
the FOUT park of the later design takes from 5.7 uA to at most 0.43 uA; the plot was not drawn
again.

The payload's slow tracking keeps the threshold through long runs of unequal ones density: on
the first 1400 bits of PRBS15 the model reads at most 0.048 UI of PWD over the corners
(``model_prbs15_pwd_slow_10u``, ff_hot, in the sign-off run of commit a928784),
and the transistors read at most 0.055 UI on the design before the burst repairs (``make
run-prbs15`` on commit b71558a, schematic with the TIA core extracted, ``doc/design_runs.rst``),
a run that was not made again.

Curves
------

.. image:: zt_corners.png

Transimpedance of ``cpr_rx`` against frequency at the five corners (ac bench, offset loop closed,
5 uA average per photodiode, TIA core extracted), drawn by ``make plots`` from fresh runs on the
design as committed with the plot. The legend gives the -3 dB point from the value at 10 MHz.

.. image:: eye_tt_10u.png

.. image:: eye_tt_200u.png

DOUT eyes of the eye bench at tt, 10 and 200 uA pp, TIA core extracted, from the same
``make plots``.

Model
-----

The receiver's Verilog-A model (``model/cpr_rx.va``, for OpenVAF) has two TIA poles, a tanh
limiter with one pole, a decision with its offset, the offset loop's single integrator fed by the
tracking and acquisition paths and, while FAST is 1, by the fast path against a store of the TIA
output, with the slow tracking gain while SLOW is 1, and a white input current and voltage
noise. Its parameters come
from block runs at each corner (the TIA core with its photodiodes and its loads, one limiter
stage, the DSC's trip point, the offset loop with data), and its input noise is fitted to the
receiver's .noise spectrum. Its -3 dB bandwidth is compared with the whole receiver's ac bench at
the same corner (``model_bw``). The
model carries the PRBS15 eyes and the sensitivity. The noise enters the BER through the .noise
figure of the transistors, since their devices are silent in transient, so the sensitivity is an
estimate in the same sense as ``noise_in``. The model's parameters per corner are in the last
table above.

.. image:: model_eye_tt_10u.png

.. image:: model_eye_tt_200u.png

The model's eyes at the decision point over the first 1400 bits of PRBS15 at tt, 10 and
200 uA pp, leaving out the first 20 bits of the start from the average light, from the model
bench's run at tt in ``make plots``. The PWD at 10 uA pp is the threshold wander of the offset
loop on this segment, whose ones density departs from one half (design review R17).

.. image:: model_ber_tt.png

BER against OMA per photodiode at tt, from the model's eye margins and the transistors' .noise
figure (same run). ``doc/model.rst`` explains the model and its fits.
