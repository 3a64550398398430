* cpr_dsc: differential to single-ended stage and its inverter
.subckt cpr_dsc INP INN OUT IB PDA PDB VDDA VSS

* mirror load
* LVT, because the standard pfet's threshold of about 1.1 V at sf, 1.62 V and -40 C left MIRROR at
* 0.45 V, with the pair in triode and a trip error of -169 mV (dsc_trip bench).
* L=0.7: SWING rests near the inverter's trip, well above MIRROR, and at L=0.35 that drain
* difference alone gave +12 to +36 mV of trip error; now within 9 mV at every corner and crossing.
XMP1 MIRROR MIRROR VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=0.7 nf=8 ad=5.9 as=6.6 pd=45 ps=47
XMP2 SWING MIRROR VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=0.7 nf=8 ad=5.9 as=6.6 pd=45 ps=47

* input pair
* INP on the output side, so that SWING falls and OUT rises when INP is above INN
XM1 MIRROR INN TAIL VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=4 ad=2.6 as=3.5 pd=17 ps=21
XM2 SWING INP TAIL VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=4 ad=2.6 as=3.5 pd=17 ps=21

* tail mirror, 1:14
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=14 ad=8.7 as=9.7 pd=68 ps=75

* output inverter
* The pfet is six times the nfet, so the inverter trips high, near the rest level of SWING. That
* makes up for the mirror's slow pull-up of SWING, which at 2/1 left DOUT's ones 0.05 UI short
* (eye bench, tt, 10 uA pp). With the LVT mirror the PWD stays within 0.037 UI at the four
* corners (eye bench at a 100 ps step ceiling).
XMIN OUT SWING FOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMIF FOOT PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMIP OUT SWING VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* diode load
* A small inverter with its input tied to its output sits on SWING as a diode load. Its pfet is
* 4.4 times its nfet, near the output inverter's ratio, so the rest level of SWING follows the
* trip point over the skewed corners. A full 6:1 copy left up to 44 mV of trip error at fs,
* 1.98 V, 85 C, since the mirror's drain voltage mismatch then lifts SWING above the trip.
XMRN SWING SWING RFOOT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XMRF RFOOT PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMRP SWING SWING VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.64 as=0.64 pd=5 ps=5

* power-down parking
* SWING goes to VDDA, so OUT rests low, and the feet cut both inverters
XMS1 SWING PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMS2 MIRROR PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMS3 IB PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends cpr_dsc
