* receiver macro, analog chain and wake-up sequencer
.subckt cpr_top INP INN DOUT READY PD CLK BURST VDDA VDDD VSS
Xrx INP INN DOUT READY ACQ FAST SLOW PD VDDA VDDD VSS cpr_rx
Xseq CLK PD BURST ACQ FAST SLOW READY VDDD VSS cpr_wake_seq

* estimated wire loads
Cw_acq ACQ VSS 20f
Cw_fast FAST VSS 20f
Cw_slow SLOW VSS 20f
Cw_ready READY VSS 20f
.ends cpr_top
