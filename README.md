# cabled-photo-receiver

A hard macro for the receive lane of a short-reach optical link, in SKY130 at 1.8 V. Two identical
lit photodiodes, one returning to ground and one to the supply, drive the two inputs of a fully
differential resistive-feedback TIA with equal and opposite currents, so the TIA sees twice the
single-beam signal with matched input poles. A three-stage limiter, a differential-to-single-ended
stage and a squelched output driver turn the TIA output into 400 Mb/s NRZ CMOS data on DOUT. An
offset-cancellation loop removes the average photocurrent and the amplifier offsets, and its measure
of the average light turns the TIA gain down at high light. A bias block and a wake-up sequencer
handle power-down: after PD falls, DOUT stays low until READY rises.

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
                    +-----------+                  +--------------+--> ACQ to cpr_ocl
```

`cpr_rx` holds every analog leaf; `cpr_top` is `cpr_rx` with the sequencer, and its pins are
INP, INN, DOUT, READY, PD, CLK, VDDA, VDDD and VSS.

## Results

Schematic figures, from the whole sign-off run `signoff run signoff/receiver.toml` that `.ci/run`
made on a clean clone of commit 3a7c75f: every block simulated from its SPICE netlist with
junction areas and estimated wire loads, at tt, ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and
ff_hot (1.98 V, 85 C), with mismatch samples at tt where a row asks for them (20, or 5 for the
wake row). No figure comes from a layout or from the model yet: the rows that name the extracted
TIA core are judged on its schematic. The last four rows are the project's own, with the limits
of the specification's eye rows and the plan's 6 mV budget at the offset loop's sense point.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance at 10 MHz, per photodiode, TIA core extracted | at least 76 | 77.368 | dBohm | ff_hot | 77.368 | 79.674 | met on the schematic |
| -3 dB bandwidth of the transimpedance, TIA core extracted | at least 250 | 260.96 | MHz | ss_hot | 260.96 | 336.31 | met on the schematic |
| Output noise 1-400 MHz over midband transimpedance (.noise estimate) | at most 0.2 | 0.076079 | uA | ff_hot | 0.057174 | 0.076079 | met on the schematic |
| Horizontal eye opening at DOUT, PRBS7 400 Mb/s, 10 uA pp | at least 0.6 | 0.95055 | UI | ss_cold ipp=1e-05 | 0.95055 | 0.99691 | met on the schematic |
| Pulse-width distortion at DOUT, 10 uA pp | at most 0.15 | 0.045391 | UI | ss_cold ipp=1e-05 | 0.00023155 | 0.045391 | met on the schematic |
| Horizontal eye opening at DOUT, 200 uA pp | at least 0.6 | 0.95768 | UI | ss_cold ipp=0.0002 | 0.95768 | 0.99821 | met on the schematic |
| Pulse-width distortion at DOUT, 200 uA pp | at most 0.15 | 0.041307 | UI | ss_cold ipp=0.0002 | 0.00051282 | 0.041307 | met on the schematic |
| Horizontal eye opening, 10 uA pp, every mismatch sample, untrimmed | at least 0.6 | 0.98365 | UI | tt ipp=1e-05 sample 20 | 0.98365 | 0.99687 | met on the schematic |
| Pulse-width distortion, 10 uA pp, every mismatch sample, untrimmed | at most 0.15 | 0.013933 | UI | tt ipp=1e-05 sample 20 | 0.00070864 | 0.013933 | met on the schematic |
| Supply current with PD high, photodiodes dark, clock running (worst at ff_hot) | at most 2 | 1.4573 | uA | ff_hot | 0.4948 | 1.4573 | met on the schematic |
| PD release, light applied, to READY with an open eye | at most 3 | 2.2137 | us | ss_cold ipp=1e-05 | 2.2133 | 2.2137 | met on the schematic |
| Supply current, receiving PRBS7 at 200 uA pp | at most 12 | 3.0658 | mA | tt ipp=0.0002 | 3.0658 | 3.0658 | met on the schematic |
| Sensitivity per photodiode, OMA at BER 1e-12, from the model (stretch) | at most -12 |  | dBm |  |  |  | not measured (stretch) |
| Bit errors after READY, whole circuit from PD release, typical corner | at most 0 | 0 | bits | tt ipp=1e-05 | 0 | 0 | met on the schematic |
| Bit errors after READY, whole circuit from PD release, every corner | at most 0 | 0 | bits | tt ipp=1e-05 | 0 | 0 | met on the schematic |
| Phase margin of the TIA's differential feedback loop | at least 45 | 70.52 | deg | ss_cold | 70.52 | 74.051 | met on the schematic |
| Phase margin of the TIA's common-mode feedback loop | at least 45 | 53.721 | deg | ff_hot | 53.721 | 63.197 | met on the schematic |
| Phase margin of the offset-cancellation loop at its highest loop gain (dark) | at least 45 | 62.371 | deg | ff_hot | 62.371 | 71.557 | met on the schematic |
| Bias start-up to within 2% of final, after PD release and after a supply ramp | at most 500 | 128.8 | ns | ss_cold | 81.799 | 128.8 | met on the schematic |
| \|model -3 dB bandwidth / transistor -3 dB bandwidth - 1\|, same corner | at most 15 |  | % |  |  |  | not measured |
| Failed checks of the sequencer bench, including any unknown output after reset | at most 0 |  | checks |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations left after detailed routing | at most 0 |  | violations |  |  |  | not measured |
| Horizontal eye opening at DOUT from READY to the end of the wake run | at least 0.6 | 0.9106 | UI | ss_cold ipp=1e-05 | 0.9106 | 0.99286 | met on the schematic |
| Pulse-width distortion at DOUT from READY to the end of the wake run | at most 0.15 | 0.081772 | UI | ss_cold ipp=1e-05 | 0.0014714 | 0.081772 | met on the schematic |
| Pulse-width distortion right after READY, 10 uA pp, mismatch samples, untrimmed | at most 0.15 | 0.060273 | UI | tt ipp=1e-05 sample 4 | 0.0036604 | 0.060273 | met on the schematic |
| Offset at the tracking sense point, limiter output, every mismatch sample (budget of the plan) | at most 6 | 4.7451 | mV | tt sample 10 | 0.18546 | 4.7451 | met on the schematic |

Not met, and in `signoff/pending`: the model rows, the sequencer's bench and flow rows, the drawn
core and the planted faults, none of them built yet. The verdict of that run was SIGNOFF OPEN.

![eye at tt, 10 uA pp](doc/eye_tt_10u.png) ![eye at tt, 200 uA pp](doc/eye_tt_200u.png)

DOUT eyes of the eye bench at tt from the same run (`tools/plot_eye.py`; `make plots` draws them
again from fresh eye runs).

## Using the macro

- PD must be 1 while VDDA and VDDD ramp, and until both are within 1.62 to 1.98 V. PD is the
  sequencer's only reset: released early, its flops may start anywhere, READY could rise before the
  bias has settled and acquisition would not run.
- CLK runs at 40 to 55 MHz. READY rises 110 clocks after the release of PD is synchronised, and
  ACQ (inside the macro) is 1 for the first 80 of them.
- DOUT is 0 while PD is 1 or READY is 0.
- Each input carries one photodiode of 1.483 pF: D1 from INP to VSS, D2 from the diode supply to
  INN. With the light on while PD is 1, PD parks both inputs at VSS.

## Commands

    make demo     # the whole receiver from PD release at tt, 10 uA pp: wake-up time, bit errors, eye after READY
    make test     # measurement tests, then the whole sign-off run of every configuration in signoff/, then the open items

`make` builds the sequencer netlist and the TIA core layout (`build/layout/cpr_tia.gds`).
`make tables` writes the gm/ID and inverter-delay tables that the device comments cite into
`build/tables/`. The design runs (`make run-crossings`, `run-dsc-trip`, `run-pd-glitch`,
`run-overload`, `run-wake-long`, `run-clock`, `run-powerup`, `run-offset-wake`, `run-acq-phase`)
use `runs/receiver_runs.toml` and are recorded in `doc/design_runs.rst`. `make plots` draws the
eye diagrams and the layout plot in `doc/` again (it needs matplotlib, which CI does not install).

## Tools

- ngspice 45, Yosys with `read_slang`, Magic and netgen, and the SKY130 kit (sky130A) under
  `$PDK_ROOT`
- Python 3 with NumPy, pytest and gdstk
- `signoff`, the project's sign-off command: `signoff run signoff/receiver.toml` runs every bench at
  every corner and the mismatch samples, and holds each figure to the specification's limits;
  `signoff run signoff/tia_core.toml` adds DRC, LVS and extraction of the drawn core. Only a last
  line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
  `signoff/pending`, which `make test` prints.

`.ci/run` installs what it needs and runs `make test`.

## Run time

The sign-off run above took 16 min 33 s of wall time and 122 CPU minutes on 8 cores (`.ci/run`
prints both). One wake run of the whole receiver, 2.7 us at a 100 ps step ceiling with the
sequencer as transistors, took 3 min 55 s of CPU at tt and 10 uA pp (measured with `time` around
one `signoff sim` run).

## Layout of the repository

| Folder | Holds |
|---|---|
| `design/` | one SPICE subcircuit a block, with the reason for each size beside the device |
| `layout/` | the gdstk script of the TIA core and the Magic script that writes its kit devices |
| `logic/` | the wake-up sequencer in SystemVerilog, its synthesis script, the netlist converter |
| `benches/` | ngspice decks, the photodiode model and the PRBS7 light stimulus |
| `sizing/` | scripts that build the gm/ID and inverter-delay tables in ngspice |
| `tools/` | PRBS7 generator, the eye, PWD, bit-error, wake-up and PD-glitch measurement, plots |
| `tests/` | tests of the measurement code; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (receiver and drawn core), the locked limits, `pending` |
| `runs/` | the configuration of the design runs, which CI does not run |
| `doc/` | layout note, design review table, design failures, design runs, plots |

Not built yet: the Verilog-A model, the sequencer's Icarus bench and OpenROAD flow, and the
circuit and logic faults. They stand in `signoff/pending`.
