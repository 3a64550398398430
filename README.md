# cabled-photo-receiver

A hard macro for the receive lane of a short-reach optical link, in SKY130 at 1.8 V. Two identical
lit photodiodes, one returning to ground and one to the supply, drive the two inputs of a fully
differential resistive-feedback TIA with equal and opposite currents, so the TIA sees twice the
single-beam signal with matched input poles. A three-stage limiter, a differential-to-single-ended
stage and a squelched output driver turn the TIA output into 400 Mb/s NRZ CMOS data on DOUT. An
offset-cancellation loop removes the average photocurrent and the amplifier offsets, and its measure
of the average light turns the TIA gain down at high light. A bias block and a wake-up sequencer
handle power-down: after PD falls, DOUT stays low until READY rises. Awake, the macro receives
bursts: BURST at the start of a burst's preamble gives the offset loop a short fast-acquisition
window, after which a slow tracking mode holds the decision threshold through the payload.

## Block diagram

```
        supply                       tracking (limiter output)
          |                        +--------------------------------------+
          D2                       |            cpr_ocl                   |
          |                        | integrator, V-to-I, AGC level        |
  INN ----+-----+                  +--+-------------------+------------^--+
                |   correction pair   |   acquisition     | AGC        |
  INP ----+-----+---------------------+   (TIA output)    |            |
          |     |                                          v            |
          D1    |   +-----------+     +---------+     +---------+     +------------+
          |     +-->| cpr_tia   |---->| cpr_la  |---->| cpr_dsc |---->| cpr_outbuf |--> DOUT
         VSS        | Rf, CMFB, |     | 3 x     |     | diff to |     | squelch    |
                    | AGC shunt |     | cpr_la_ |     | single  |     | driver     |
                    +-----------+     | stage   |     +---------+     +-----^------+
                          ^ VMID, IB  +---------+                           |
                    +-----------+                  +--------------+   READY |
           PD ----->| cpr_bias  |        PD, CLK ->| cpr_wake_seq |--------+--> READY
                    +-----------+          BURST ->|              |--> ACQ, FAST, SLOW
                                                   +--------------+    to cpr_ocl
```

`cpr_rx` holds every analog leaf; `cpr_top` is `cpr_rx` with the sequencer.

## Pins of cpr_top

| Pin | Direction | Function |
|---|---|---|
| INP | analog | Photodiode D1 from INP to VSS, held near VDDA/2 |
| INN | analog | Photodiode D2 from the diode supply to INN, held near VDDA/2 |
| DOUT | output | NRZ CMOS data on VDDD, 1 for a one on the fibre; 0 while PD is 1 or READY is 0 |
| READY | output | 1 once the wake-up count after PD release has ended; stays 1 through bursts; 0 while PD is 1 |
| PD | input | 1 puts the macro to sleep with every node parked; the sequencer's only reset, asynchronous |
| CLK | input | Sequencer clock, 40 to 55 MHz |
| BURST | input | VDDD domain, synchronous to CLK. A rising edge sampled on CLK while READY is 1 starts a burst window (fast acquisition for 8 clocks, tracking for 4, then slow tracking); a level held at 1 gives one window only; ignored while READY is 0 |
| VDDA | supply | Analog 1.8 V |
| VDDD | supply | 1.8 V of the output driver and the sequencer |
| VSS | ground | Common ground and the macro's only substrate tie |

`cpr_rx` has the same analog pins and takes ACQ, FAST and SLOW from the sequencer in place of
CLK and BURST.

## Results

Figures from the whole sign-off run that `.ci/run` made on a clean clone of commit a928784
(`make test`: `signoff run` of `signoff/receiver.toml` and of `signoff/tia_core.toml`). The
core ends SIGNOFF PASS with its planted layout fault caught, and the receiver ends SIGNOFF PASS
with its four planted faults caught.
The TIA core is simulated from its extracted layout (capacitance only) in every row; every other
block from its SPICE netlist with junction areas and estimated wire loads. The wake and burst_wake
benches run the sequencer's gate netlist in Icarus beside the analog chain on transistors;
wake_top runs cpr_top with the sequencer on transistors.
The corners are tt, ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C) and
ff_lowv (ff, 1.62 V, 85 C, high passives), with mismatch samples at tt where a row asks for them.
"on the schematic" marks every row that signoff judges in a configuration of kind models, though
the core in them is the extracted one; the model rows are figures of the Verilog-A model, whose
parameters the `model` bench took from block runs at the same corner, and the sequencer's bench and
flow rows are run once. The rows after the specification's are the project's own: the eye right
after READY at both clock ends, the plan's budget at the offset loop's sense point, the offset
loop's margins under constant light and in its fast mode, DOUT when PD rises, the burst rows, the
first burst after a wake-up and the model's PRBS15 PWD in slow tracking. The table is the run's
`spec/table.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance at 10 MHz, per photodiode, TIA core extracted | at least 76 | 78.646 | dBohm | ff_hot | 78.646 | 80.993 | met on the schematic |
| -3 dB bandwidth of the transimpedance, TIA core extracted | at least 250 | 262.26 | MHz | ff_lowv | 262.26 | 329.03 | met on the schematic |
| Output noise 1-400 MHz over midband transimpedance (.noise estimate) | at most 0.2 | 0.072108 | uA | ff_hot | 0.056491 | 0.072108 | met on the schematic |
| Horizontal eye opening at DOUT, PRBS7 400 Mb/s, 10 uA pp | at least 0.6 | 0.92752 | UI | ss_cold ipp=1e-05 | 0.92752 | 0.98728 | met on the schematic |
| Pulse-width distortion at DOUT, 10 uA pp | at most 0.15 | 0.05873 | UI | ss_cold ipp=1e-05 | 0.0033841 | 0.05873 | met on the schematic |
| Horizontal eye opening at DOUT, 200 uA pp | at least 0.6 | 0.93564 | UI | ss_cold ipp=0.0002 | 0.93564 | 0.9967 | met on the schematic |
| Pulse-width distortion at DOUT, 200 uA pp | at most 0.15 | 0.056312 | UI | ss_cold ipp=0.0002 | 0.0010207 | 0.056312 | met on the schematic |
| Horizontal eye opening, 10 uA pp, every mismatch sample, untrimmed | at least 0.6 | 0.97497 | UI | tt ipp=1e-05 sample 1 | 0.97497 | 0.99122 | met on the schematic |
| Pulse-width distortion, 10 uA pp, every mismatch sample, untrimmed | at most 0.15 | 0.017739 | UI | tt ipp=1e-05 sample 1 | 0.0001676 | 0.017739 | met on the schematic |
| Supply current with PD high, photodiodes dark, clock running (worst at ff_hot) | at most 2 | 1.4063 | uA | ff_hot | 0.49879 | 1.4063 | met on the schematic |
| PD release, light applied, to READY with an open eye | at most 3 | 1.6333 | us | ff_hot ipp=1e-05 | 1.6333 | 1.6333 | met on the schematic |
| Supply current, receiving PRBS7 at 200 uA pp | at most 12 | 3.9726 | mA | tt ipp=0.0002 | 3.9726 | 3.9726 | met on the schematic |
| Sensitivity per photodiode, OMA at BER 1e-12, from the model (stretch) | at most -12 | -13.279 | dBm | ff_hot | -15.734 | -13.279 | met on the schematic (stretch) |
| Bit errors after READY, whole circuit from PD release, typical corner | at most 0 | 0 | bits | tt ipp=1e-05 | 0 | 0 | met on the schematic |
| Bit errors after READY, whole circuit from PD release, every corner | at most 0 | 0 | bits | tt ipp=1e-05 | 0 | 0 | met on the schematic |
| Phase margin of the TIA's differential feedback loop | at least 45 | 64.265 | deg | ss_cold | 64.265 | 70.682 | met on the schematic |
| Phase margin of the TIA's common-mode feedback loop | at least 45 | 64.098 | deg | ff_hot | 64.098 | 80.76 | met on the schematic |
| Phase margin of the offset-cancellation loop at its highest loop gain (dark) | at least 45 | 67.491 | deg | ff_hot | 67.491 | 75.121 | met on the schematic |
| Bias start-up to within 2% of final, after PD release and after a supply ramp | at most 500 | 116.02 | ns | ss_cold | 81.688 | 116.02 | met on the schematic |
| \|model -3 dB bandwidth / transistor -3 dB bandwidth - 1\|, same corner | at most 15 | 4.1724 | % | ss_cold | 0.42467 | 4.1724 | met on the schematic |
| Failed checks of the sequencer bench, including any unknown output after reset | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 11.707 | ns | tt | 11.707 | 11.707 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1229 | ns | tt | 0.1229 | 0.1229 | met |
| Violations left after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Horizontal eye opening at DOUT from READY to the end of the wake run, CLK at 40 MHz | at least 0.6 | 0.90719 | UI | ff_hot ipp=1e-05 | 0.90719 | 0.98359 | met on the schematic |
| Pulse-width distortion at DOUT from READY to the end of the wake run, CLK at 40 MHz | at most 0.15 | 0.061367 | UI | ff_hot ipp=1e-05 | 0.0064548 | 0.061367 | met on the schematic |
| PD release, light applied, to READY with an open eye, CLK at 55 MHz | at most 3 | 1.1856 | us | ff_hot ipp=1e-05 tclk=1.8182e-08 | 1.1855 | 1.1856 | met on the schematic |
| Bit errors after READY, whole circuit from PD release, every corner, CLK at 55 MHz | at most 0 | 0 | bits | tt ipp=1e-05 tclk=1.8182e-08 | 0 | 0 | met on the schematic |
| Horizontal eye opening at DOUT from READY to the end of the wake run, CLK at 55 MHz | at least 0.6 | 0.89773 | UI | ff_hot ipp=1e-05 tclk=1.8182e-08 | 0.89773 | 0.98949 | met on the schematic |
| Pulse-width distortion at DOUT from READY to the end of the wake run, CLK at 55 MHz | at most 0.15 | 0.073005 | UI | ff_hot ipp=1e-05 tclk=1.8182e-08 | 0.00048148 | 0.073005 | met on the schematic |
| Pulse-width distortion right after READY, 10 uA pp, CLK at 55 MHz, mismatch samples, untrimmed | at most 0.15 | 0.12019 | UI | tt ipp=1e-05 tclk=1.8182e-08 sample 9 | 0.0074455 | 0.12019 | met on the schematic |
| Bit errors after READY, cpr_top with the sequencer on transistors, from PD release, typical corner | at most 0 | 0 | bits | tt ipp=1e-05 | 0 | 0 | met on the schematic |
| PD release to READY, cpr_top with the sequencer on transistors, typical corner | at most 3 | 1.6283 | us | tt ipp=1e-05 | 1.6283 | 1.6283 | met on the schematic |
| Offset at the tracking sense point, limiter output, every mismatch sample (budget of the plan) | at most 6 | 4.4982 | mV | tt sample 20 | 0.010538 | 4.4982 | met on the schematic |
| Phase margin of the offset-cancellation loop, lower of both paths, constant light of 30 and 100 uA per photodiode | at least 45 | 45.971 | deg | ff_hot ipp=0.0002 path=1 | 45.971 | 82.452 | met on the schematic |
| Highest DOUT after PD crosses half the supply, where DOUT was low then, data edge at 61 offsets | at most 0.1 | 0.047336 | VDDD | ff_lowv | 0.023205 | 0.047336 | met on the schematic |
| PD at half the supply to DOUT under a tenth of VDDD, where DOUT was high or rising then | at most 0.25 | 0.15394 | ns | ss_cold | 0.06011 | 0.15394 | met on the schematic |
| Phase margin of the offset loop's fast path while FAST is 1, dark | at least 45 | 74.254 | deg | ff_hot | 74.254 | 79.516 | met on the schematic |
| Phase margin of the offset loop's fast path while FAST is 1, constant light of 100 uA per photodiode | at least 45 | 54.77 | deg | ff_hot ipp=0.0002 path=2 | 54.77 | 72.33 | met on the schematic |
| Payload bit errors of a burst at 10 uA pp after dark or 200 uA pp, every corner | at most 0 | 0 | bits | tt ipp=1e-05 ipp_prev=0 | 0 | 0 | met on the schematic |
| Horizontal eye opening, first 127 payload bits, burst at 10 uA pp after dark or 200 uA pp, every corner | at least 0.6 | 0.9307 | UI | ss_cold ipp=1e-05 ipp_prev=0.0002 | 0.9307 | 0.99051 | met on the schematic |
| Pulse-width distortion, first 127 payload bits, burst at 10 uA pp after dark or 200 uA pp, every corner | at most 0.15 | 0.054651 | UI | ss_cold ipp=1e-05 ipp_prev=0.0002 | 0.00016934 | 0.054651 | met on the schematic |
| Payload bit errors of a burst at 10 uA pp after dark or 200 uA pp, typical corner | at most 0 | 0 | bits | tt ipp=1e-05 ipp_prev=0 | 0 | 0 | met on the schematic |
| Payload bit errors of a burst at 200 uA pp after dark or 10 uA pp, typical corner | at most 0 | 0 | bits | tt ipp=0.0002 ipp_prev=0 | 0 | 0 | met on the schematic |
| Horizontal eye opening, first 127 payload bits, burst at 10 uA pp after dark or 200 uA pp, typical corner | at least 0.6 | 0.99002 | UI | tt ipp=1e-05 ipp_prev=0.0002 | 0.99002 | 0.99051 | met on the schematic |
| Horizontal eye opening, first 127 payload bits, burst at 200 uA pp after dark or 10 uA pp, typical corner | at least 0.6 | 0.99676 | UI | tt ipp=0.0002 ipp_prev=1e-05 | 0.99676 | 0.99677 | met on the schematic |
| Pulse-width distortion, first 127 payload bits, burst at 10 uA pp after dark or 200 uA pp, typical corner | at most 0.15 | 0.0021366 | UI | tt ipp=1e-05 ipp_prev=0 | 0.00016934 | 0.0021366 | met on the schematic |
| Pulse-width distortion, first 127 payload bits, burst at 200 uA pp after dark or 10 uA pp, typical corner | at most 0.15 | 0.00035266 | UI | tt ipp=0.0002 ipp_prev=0 | 0.00034307 | 0.00035266 | met on the schematic |
| Horizontal eye opening, first 127 payload bits, burst at 10 uA pp after dark, mismatch samples, untrimmed | at least 0.6 | 0.95433 | UI | tt ipp=1e-05 ipp_prev=0 sample 5 | 0.95433 | 0.97256 | met on the schematic |
| Pulse-width distortion, first 127 payload bits, burst at 10 uA pp after dark, mismatch samples, untrimmed | at most 0.15 | 0.038156 | UI | tt ipp=1e-05 ipp_prev=0 sample 5 | 0.019915 | 0.038156 | met on the schematic |
| Payload bit errors of the first burst after a wake-up in the dark, 10 uA pp, CLK at 40 and 55 MHz, every corner | at most 0 | 0 | bits | tt ipp=1e-05 ipp_prev=0 tclk=2.5e-08 | 0 | 0 | met on the schematic |
| Horizontal eye opening, first 127 payload bits, first burst after a wake-up in the dark, 10 uA pp, 40 and 55 MHz, every corner | at least 0.6 | 0.91928 | UI | ss_cold ipp=1e-05 ipp_prev=0 tclk=2.5e-08 | 0.91928 | 0.9913 | met on the schematic |
| Pulse-width distortion, first 127 payload bits, first burst after a wake-up in the dark, 10 uA pp, 40 and 55 MHz, every corner | at most 0.15 | 0.051033 | UI | ss_cold ipp=1e-05 ipp_prev=0 tclk=1.8182e-08 | 9.5689e-05 | 0.051033 | met on the schematic |
| Payload bit errors of a 10 uA pp burst after a wake-up at 200 uA pp, two release phases, 55 MHz, typical corner | at most 0 | 0 | bits | tt ipp=1e-05 ipp_prev=0.0002 tclk=1.8182e-08 trel=5e-08 | 0 | 0 | met on the schematic |
| Horizontal eye opening, first 127 payload bits, 10 uA pp burst after a wake-up at 200 uA pp, two release phases, 55 MHz, typical corner | at least 0.6 | 0.9855 | UI | tt ipp=1e-05 ipp_prev=0.0002 tclk=1.8182e-08 trel=2.2e-07 | 0.9855 | 0.99056 | met on the schematic |
| Pulse-width distortion, first 127 payload bits, 10 uA pp burst after a wake-up at 200 uA pp, two release phases, 55 MHz, typical corner | at most 0.15 | 0.0046879 | UI | tt ipp=1e-05 ipp_prev=0.0002 tclk=1.8182e-08 trel=2.2e-07 | 0.0015524 | 0.0046879 | met on the schematic |
| Payload bit errors of a 10 uA pp burst after a wake-up at 10 uA pp, 55 MHz, mismatch samples, untrimmed | at most 0 | 0 | bits | tt ipp=1e-05 ipp_prev=1e-05 tclk=1.8182e-08 sample 1 | 0 | 0 | met on the schematic |
| Horizontal eye opening, first 127 payload bits, 10 uA pp burst after a wake-up at 10 uA pp, 55 MHz, mismatch samples, untrimmed | at least 0.6 | 0.91032 | UI | tt ipp=1e-05 ipp_prev=1e-05 tclk=1.8182e-08 sample 3 | 0.91032 | 0.97965 | met on the schematic |
| Pulse-width distortion, first 127 payload bits, 10 uA pp burst after a wake-up at 10 uA pp, 55 MHz, mismatch samples, untrimmed | at most 0.15 | 0.080497 | UI | tt ipp=1e-05 ipp_prev=1e-05 tclk=1.8182e-08 sample 3 | 0.011602 | 0.080497 | met on the schematic |
| Pulse-width distortion of the model, first 1400 bits of PRBS15, slow tracking, 10 uA pp | at most 0.15 | 0.047977 | UI | ff_hot | 0.017116 | 0.047977 | met on the schematic |
| Pulse-width distortion of the model, first 1400 bits of PRBS15, slow tracking, 200 uA pp | at most 0.15 | 0.0031664 | UI | ss_cold | 0.00032481 | 0.0031664 | met on the schematic |

The drawn core alone (`signoff/tia_core.toml`: DRC and LVS clean, extracted, four corners), same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth of the transimpedance of the drawn TIA core alone, both photodiode models attached, extracted | at least 250 | 293.75 | MHz | ss_hot | 293.75 | 365.7 | met, extracted |
| Supply rejection at 100 MHz of the extracted core, VDDA ripple over the differential output, both photodiodes dark | at least 20 | 53.477 | dB | ss_hot | 53.477 | 54.831 | met, extracted |

Every row is met. `signoff/pending` holds one figure that is not a row: the offset loop's
uncancelled current when FAST ends, against the budget of design review R24, missed in 12 of 20
runs of `make run-burst-settle` with every payload error-free.

The eye right after READY has a target of a third of the eye rows' limits as margin: at most
0.10 UI of PWD and at least 0.8 UI of opening in every corner run and every mismatch sample. It
is met in every corner run above at both clock ends and both light levels (the worst is ff_hot at
55 MHz and 10 uA pp, 0.073 UI and 0.898 UI), and missed in three of the 10 mismatch samples at
55 MHz, which read 0.109, 0.110 and 0.120 UI of PWD (lowest opening 0.848 UI). Four designs are
recorded in `doc/design_runs.rst` (run-wake-rx and "Charge returns in the offset loop"). What is
left is the difference between the acquisition null, at the TIA output, and the tracking null,
after the limiter, which the limiter's offset and the acquisition OTA's own offset set in each
sample.

The schematic-against-extracted comparison of the core that stood here (commit d731c07) was not
made again on this design and is left out.

![eye at tt, 10 uA pp](doc/eye_tt_10u.png) ![eye at tt, 200 uA pp](doc/eye_tt_200u.png)

DOUT eyes of the eye bench at tt with the TIA core extracted, drawn by `tools/plot_eye.py` from
the eye runs of `make plots` on commit b71558a. They were not drawn again on the burst repairs.

![first burst after a wake-up](doc/burst_wake_ss_cold.png)

The first burst after a wake-up in the dark at ss_cold and 40 MHz: the store's common mode,
VINT and DOUT, drawn by `tools/plot_burst_wake.py` from a burst_wake run on commit 2c78b5a's
circuit (the target of `make plots`), TIA core extracted.

![TIA core layout](doc/cpr_tia_layout.png)

The TIA core as drawn (`tools/plot_layout.py`), 109.9 x 126.1 um; see `doc/layout.rst`.

## Using the macro

- PD must be 1 while VDDA and VDDD ramp, and until both are within 1.62 to 1.98 V. PD is the
  sequencer's only reset: released early, its flops may start anywhere, READY could rise before the
  bias has settled and acquisition would not run.
- CLK runs at 40 to 55 MHz. After the release of PD is synchronised (two clocks), the offset
  loop runs fast acquisition for 16 clocks and acquisition (ACQ) for 32, and READY rises 64
  clocks after the synchronised release, 66 clocks after PD falls: about 1.65 us at 40 MHz and
  1.2 us at 55 MHz.
  Slow tracking (SLOW) starts with READY. While ACQ is 1 the fast path's store is charged to
  the TIA output's common mode with its two sides joined, so the first burst after a wake-up
  finds it at its working level; after ACQ the acquisition gain fades over about 180 ns, so the
  correction does not keep the PRBS7 pattern that ACQ stopped on.
- Bursts: with READY at 1, the host raises BURST at the start of a burst's preamble, 128 bits
  of 1010 (320 ns at 400 Mb/s), driven from the same clock as CLK and held for at least one
  clock. The sequencer samples BURST on the rising edge of CLK; on the first edge that sees it
  at 1 after a 0, FAST rises and SLOW falls. FAST lasts 8 clocks, the loop then tracks for 4, and
  SLOW returns 12 clocks after the edge and holds the threshold through the payload:

  | Event, from the edge that samples BURST at 1 | 40 MHz | 55 MHz |
  |---|---|---|
  | FAST rises, SLOW falls | 0 | 0 |
  | FAST falls | 200 ns | 145.5 ns |
  | SLOW rises | 300 ns | 218.2 ns |

  BURST may fall after one clock or stay high: only a rising edge starts a window, and a new
  rising edge during a window starts it again. BURST while READY is 0 does nothing, and PD
  ends a window at once. The burst rows raise BURST with the preamble's first bit, so that
  FAST rises one clock later and ends inside the preamble at either clock end; a BURST raised
  later was not run. Between bursts the
  light may be dark or at any level from 10 to 200 uA pp; READY stays 1, and DOUT follows
  whatever light there is, also during the preamble. The fast path returns to the null of the
  last light at which the loop had settled: its store follows in slow tracking only while the
  limiter output's mean is near its null, so a dark gap after a bright burst, where the
  correction stays on, does not move it.
- When PD rises, DOUT falls within 0.25 ns and shows no pulse, whatever the data is doing: the
  output driver's last stage takes PD itself.
- `doc/datasheet.rst` is the datasheet for an integrator.
- DOUT is 0 while PD is 1 or READY is 0.
- Each input carries one photodiode of 1.483 pF: D1 from INP to VSS, D2 from the diode supply to
  INN. With the light on while PD is 1, PD parks both inputs at VSS.

## Commands

    make demo     # the whole receiver from PD release at tt, 10 uA pp, 40 MHz, sequencer co-simulated: wake-up time, bit errors, eye after READY
    make test     # measurement tests, then the whole sign-off run of every configuration in signoff/, then the open items

`make` builds the sequencer netlist and its Icarus image for ngspice's d_cosim
(`build/logic/cpr_wake_seq_cosim.vvp`), the TIA core layout (`build/layout/cpr_tia.gds`) and the
Verilog-A model (`build/model/cpr_rx.osdi`). `make logic-bench` runs the sequencer's testbench on
its RTL and netlist, and `make flow` the stock OpenROAD flow on it (`doc/logic.rst`).
`make tables` writes the gm/ID and inverter-delay tables that the device comments cite into
`build/tables/`. The design runs (`make run-crossings`, `run-dsc-trip`, `run-pd-glitch`,
`run-overload`, `run-wake-long`, `run-clock`, `run-powerup`, `run-offset-wake`, `run-acq-phase`, `run-wake-rx`,
`run-model-prbs15`, `run-model-burst`, `run-burst-top`, `run-burst-cid`, `run-burst-settle`,
`run-prbs15`, `run-cosim-compare`, `run-ceilings`, `run-burst-wake`, `run-ocl-window`) use `runs/receiver_runs.toml` and are recorded in `doc/design_runs.rst`.
`make plots` draws the plots in `doc/` again from fresh runs: the layout, Zt against frequency at
the five corners, the eyes, the wake-up, a burst and the model's eyes and BER (it needs matplotlib, which
CI does not install). `make datasheet RUN_NAME="..."` writes the tables of the datasheet
(`doc/datasheet.rst`) from a whole sign-off run in `build/signoff`, and the model's two fixed
parameters from `model/cpr_rx.va`.

## Tools

- ngspice 45 with the Icarus bridge of d_cosim (`ivlng.so` and `libvvp.so`), OpenVAF, Yosys with `read_slang`, Icarus Verilog, Magic and netgen, OpenROAD with
  its flow scripts in `$FLOW_HOME`, KLayout, GNU time, and the SKY130 kit (sky130A) under
  `$PDK_ROOT`
- Python 3 with NumPy, pytest and gdstk
- `signoff`, the project's sign-off command: `signoff run signoff/receiver.toml` runs every bench at
  every corner and the mismatch samples, and holds each figure to the specification's limits;
  `signoff run signoff/tia_core.toml` adds DRC, LVS and extraction of the drawn core. Only a last
  line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
  `signoff/pending`, which `make test` prints.

`.ci/run` installs what it needs and runs `make test`.

## Run time

The whole `.ci/run` of commit cfdc8d9 on a clean clone took 19.4 minutes of wall time and 143.4 CPU
minutes (141.1 user, 2.3 system) on 8 cores, as `/usr/bin/time` printed them for `.ci/run`, within
the 25 minutes and 180 CPU minutes that the plan allows. The same commit on a clean clone pinned to
two cores (`taskset -c 0,1 .ci/run`) took 72.4 minutes and 141.8 CPU minutes, within the 90 minutes
that the plan allows, with the same verdicts (SIGNOFF PASS for the receiver and the core). A run
pinned to two cores of commit 5b18815, before the charge returns of the offset loop, took 77.4
minutes and 151.9 CPU minutes. Commit 368bd0c, which renames a vector that the wake bench writes for
the co-simulation comparison only, ran on the six cores left free beside the pinned run: 27.7
minutes, 151.1 CPU minutes, and the same verdicts. The final clean-clone run, of commit 4a55364 (README and pending
changed since 368bd0c), took 21.3 minutes and 156.7 CPU minutes (154.2 user, 2.5 system) on 8
cores, with the same verdicts.

The runs before it, for comparison: commit 2c78b5a took 25.1 minutes and 183.8 CPU minutes on
8 cores, and a second run of the same circuit 26.6 minutes and 195.2 CPU minutes, so the run time
varies by several percent from run to run on this machine. The run of commit a928784, whose code
is that of cfdc8d9, took 144.8 CPU minutes on the six cores left beside a pinned run (27.0 minutes).

Per bench, the minutes below are the sums over a bench's runs of the time from the creation of
each run's deck to its last write, read from the files of those runs (one ngspice thread a run, at
most eight runs at once on 8 cores, so they stand for CPU minutes).

| Bench | Runs | Minutes before (2c78b5a) | Minutes now (cfdc8d9) |
|---|---|---|---|
| ac | 25 | 1.4 | 1.0 |
| burst | 17 | 24.4 | 22.1 |
| burst_wake | 17 | 26.4 | 24.7 |
| cmfb_loop | 5 | 0.1 | 0.1 |
| eye | 30 | 44.9 | 23.8 |
| flow | 1 | 1.2 | 1.2 |
| logic | 1 | 0 | 0 |
| model | 5 | 16.6 | 13.9 |
| noise | 5 | 0.3 | 0.2 |
| ocl_light | 25 | 1.2 | 1.1 |
| ocl_loop | 5 | 0.6 | 0.7 |
| outbuf_pd | 5 | 2.6 | 2.0 |
| pd | 5 | 2.7 | 2.2 |
| start | 5 | 1.6 | 1.3 |
| tia_loop | 5 | 0.1 | 0.1 |
| wake | 30 | 52.8 | 40.3 |
| wake_top | 1 | 6.4 | 5.7 |

The savings are the eye bench's settling (it reads its 132 bits after 50 ns of a 380 ns run in
place of 330 ns of a 660 ns run), CLK given to the co-simulated sequencer as digital events in the
wake and burst_wake benches, and the DC trip sweep of the model bench without the plain Newton
attempt. Each was checked against the runs before it (`doc/design_runs.rst`, "CPU time of the
sign-off run"). No row, corner or sample was dropped. Before that, the co-simulated sequencer and
the 30 ps ceiling of the eye and burst benches had taken the run from 285.4 CPU minutes and 38.3
minutes (commit d25340c) to the figures of 2c78b5a.

## Layout of the repository

| Folder | Holds |
|---|---|
| `design/` | one SPICE subcircuit a block, with the reason for each size beside the device |
| `layout/` | the gdstk script of the TIA core and the Magic script that writes its kit devices |
| `logic/` | the wake-up sequencer in SystemVerilog, its synthesis script, the netlist converter, its testbench, the flow script and constraints |
| `model/` | the Verilog-A model, its command bench, decks, fitting and BER code |
| `benches/` | ngspice decks, the photodiode model and the light stimuli (PRBS7, PRBS15, bursts) |
| `sizing/` | scripts that build the gm/ID and inverter-delay tables in ngspice |
| `tools/` | light pattern generator, the eye, PWD, bit-error, burst, wake-up and PD-glitch measurement, plots, datasheet tables |
| `tests/` | tests of the measurement, fitting and table code; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (receiver and drawn core), the locked limits, `pending` |
| `runs/` | the configuration of the design runs, which CI does not run |
| `doc/` | datasheet and its generated tables, model and sequencer notes, layout note, design review table, design failures, design runs, plots |

Five planted faults are in `tests/faults/`: one in the TIA layout (`signoff/tia_core.toml`, caught
by LVS), the AGC replica of cpr_ocl on the wrong mirror node (caught by zt_10meg), a bias start-up
that can no longer start (bias_start), a sequencer count taken from the synchroniser's first
flop and a burst window that restarts on every sample of BURST at 1 (both caught by
logic_bench), the last four in `signoff/receiver.toml`.
