* cpr_la: three-stage limiting amplifier
.subckt cpr_la INP INN OUTP OUTN IB1 IB2 IB3 VDDA VSS
X1 INP INN MIDP1 MIDN1 IB1 VDDA VSS cpr_la_stage
X2 MIDP1 MIDN1 MIDP2 MIDN2 IB2 VDDA VSS cpr_la_stage
X3 MIDP2 MIDN2 OUTP OUTN IB3 VDDA VSS cpr_la_stage
.ends cpr_la
