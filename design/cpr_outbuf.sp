* cpr_outbuf: squelch gate and DOUT driver on VDDD
.subckt cpr_outbuf DIN PD READY DOUT VDDD VSS

* squelch = PD or not READY
XMA1 AWAKE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA2 AWAKE PD VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMQ1 SQUELCH AWAKE STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMQ2 STACK READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMQ3 SQUELCH AWAKE VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMQ4 SQUELCH READY VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3

* data inversion
XMD1 DATAB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.9 ps=1.9
XMD2 DATAB DIN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.2 ps=3.2

* NOR of data and squelch
* PMOS stack doubled to balance the rise against the fall
XMN1 GATED DATAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.9 ps=1.9
XMN2 GATED SQUELCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.9 ps=1.9
XMN3 NORSTACK SQUELCH VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 ad=0.38 as=0.75 pd=3.5 ps=6.4
XMN4 GATED DATAB NORSTACK VDDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 ad=0.38 as=0.75 pd=3.5 ps=6.4

* driver
* two stages keep the polarity. About 40 fF load (inv_2 input and wire).
XMB1 DOUTB GATED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.6 ps=5.2
XMB2 DOUTB GATED VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.6 ps=9.2
* The last stage is a NOR with PD itself, so a data edge that passed the squelch gate just
* before PD is stopped here. XMB5 must hold DOUT under 10 % of VDDD while PD is still at half
* the supply and both pfets conduct; the pfet stack is doubled to keep the data edges.
XMB3 DOUT DOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.36 as=0.73 pd=3.4 ps=6.2
XMB5 DOUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=1.45 pd=11.6 ps=11.6
XMB4 DOUT DOUTB PDSTACK VDDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=1.45 pd=11.6 ps=11.6
XMB6 PDSTACK PD VDDD VDDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=1.45 pd=11.6 ps=11.6
.ends cpr_outbuf
