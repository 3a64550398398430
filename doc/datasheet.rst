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
                        +-----------+                  +--------------+--> ACQ to cpr_ocl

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
     - Clock for the wake-up count, 40 to 55 MHz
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
The bias settles to within 2 % in at most 116 ns (``bias_start``, ss_cold, in the sign-off run
of commit 86d1b62). ACQ (internal) is 1 until 80 clocks after the synchronised release, while the
fast acquisition path of the offset loop cancels the average light from the TIA output and sets
the AGC level. ACQ then falls, and
the slow tracking path trims what is left from the limiter output. READY rises 110 clocks after
the synchronised release, and DOUT follows the data from then on.

The diagram is not to scale, and its clocks count from the synchronised release.

::

    VDDA, VDDD  __/-------------------------------------------------------------------------
    PD          --------\___________________________________________________________/-------
    CLK         _/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\
    ACQ         ________________/---------------------\_____________________________________
    READY       ______________________________________________________/-------------\_______
    DOUT        000000000000000000000000000000000000000000000000000000<=== data ===>00000000
                        |     |                       |               |             |
                    PD falls                      clock 80                      PD rises
                            sync                                  clock 110

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - Time
     - Note
   * - PD falls to the synchronised release
     - 2 clocks
     - two-flop synchroniser
   * - ACQ at 1
     - from the release to 80 clocks after it
     - acquisition of the average light
   * - READY rises
     - 110 clocks after the release
     - 2.213 us after PD falls at 50 MHz at every corner in the sign-off run of commit 86d1b62
       (``wake`` row, limit 3 us). 2.778 us at 40 MHz and 2.026 us at 55 MHz at tt
       (``make run-clock``, ``doc/design_runs.rst``).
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
tracking and acquisition paths, and a white input current and voltage noise. Its parameters come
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
