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

RESULTS_TABLE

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
    make test     # measurement tests, then the whole sign-off run, then the open items

`make tables` writes the gm/ID and inverter-delay tables that the device comments cite into
`build/tables/`. `make run-overload`, `make run-wake-long` and `make run-clock` are design runs
at tt, recorded in `doc/design_runs.rst`.

## Tools

- ngspice 45, Yosys with `read_slang`, and the SKY130 kit (sky130A) under `$PDK_ROOT`
- Python 3 with NumPy and pytest
- `signoff`, the project's sign-off command: `signoff run signoff/receiver.toml` runs every bench at
  every corner and the mismatch samples, and holds each figure to the specification's limits. Only a
  last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
  in `signoff/pending`, which `make test` prints.

`.ci/run` installs what it needs and runs `make test`.

## Run time

CPU_TIMES

## Layout of the repository

| Folder | Holds |
|---|---|
| `design/` | one SPICE subcircuit a block, with the reason for each size beside the device |
| `logic/` | the wake-up sequencer in SystemVerilog, its synthesis script, the netlist converter |
| `benches/` | ngspice decks, the photodiode model and the PRBS7 light stimuli |
| `sizing/` | scripts that build the gm/ID and inverter-delay tables in ngspice |
| `tools/` | PRBS7 generator and the eye, PWD, bit-error and wake-up measurement |
| `tests/` | tests of the measurement code; inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits, and the open items in `pending` |
| `doc/` | design review table, design failures, design runs |

Not built yet: the drawn and extracted TIA core, the Verilog-A model, the sequencer's Icarus bench
and OpenROAD flow, and the planted faults. They stand in `signoff/pending`.
