* receiver macro, analog chain and wake-up sequencer
.subckt cpr_top INP INN DOUT READY PD CLK BURST VDDA VDDD VSS
Xrx INP INN DOUT READY ACQ VSS READY PD VDDA VDDD VSS cpr_rx
Xseq CLK PD ACQ READY VDDD VSS cpr_wake_seq

* estimated wire loads
Cw_acq ACQ VSS 20f
Cw_ready READY VSS 20f
.ends cpr_top
