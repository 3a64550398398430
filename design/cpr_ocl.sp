* cpr_ocl: offset-cancellation loop, one integrator fed by a tracking and an acquisition path
.subckt cpr_ocl LAP LAN TIAP TIAN ACQ IB PDA PDB INP INN AGC VDDA VSS

* bias, 20 uA in
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:1, acquisition tail 20 uA
XMTA TAILA0 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:40, tracking tail 0.5 uA, pair in weak inversion
XMTT TAILT IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tracking pre-filter
* The differential divider takes the limited swing down by 20, so that the dark crossover
* stays near 0.5 MHz with a 10 pF integrator. It is also the 2 MHz pre-filter with CT.
XRT1 LAP SP VSS sky130_fd_pr__res_high_po w=0.35 l=410
XRT2 SP SN VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRT3 LAN SN VSS sky130_fd_pr__res_high_po w=0.35 l=410
* The taps also go to VSS, so that their common mode sits near 0.8 V: the pair's tail then
* stays near 0.4 V and VINT can fall below the V-to-I threshold (zero correction).
* Their foot opens while asleep, when the limiter outputs sit at VDDA.
XRG1 SP RGB VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRG2 SN RGB VSS sky130_fd_pr__res_high_po w=0.35 l=530
XMG RGB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT SP SN sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* acquisition pre-filter, 2 x 20 kOhm and 0.5 pF, 8 MHz
XRA1 TIAP AP VSS sky130_fd_pr__res_high_po w=0.35 l=21.5
XRA2 TIAN AN VSS sky130_fd_pr__res_high_po w=0.35 l=21.5
XCA AP AN sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* tracking pair, nfet L=1 at gm/ID 25
XM1 MIR SP TAILT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 VINT SN TAILT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* acquisition pair, LVT at gm/ID 12 for the 0.81 V common mode at ss_cold
XMSA TAILA AQ_GB TAILA0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 MIR AP TAILA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 VINT AN TAILA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ACQ buffer
XMAG1 AQ_G ACQ VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAG2 AQ_G ACQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAG3 AQ_GB AQ_G VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMAG4 AQ_GB AQ_G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* shared mirror load, pfet L=1 for 20 uA at gm/ID 10
* The head switch opens while asleep: the pair's gates then sit near VDDA and VINT at VSS,
* and the mirror must not feed that short.
XMH VDT PDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 MIR MIR VDT VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 VINT MIR VDT VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrator, 10 pF
XCI VINT VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* V-to-I, 4 kOhm degeneration, 130 uA at VINT of about 1.3 V, 100 uA still reached at ss_cold
XMV CD VINT SV VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XRV SV VSS VSS sky130_fd_pr__res_high_po w=1.41 l=16.4
XMD CD CD VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* correction outputs, long devices keep their noise low
XMOP INP CD VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMCP ND CD VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMND ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMON INN ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* opposite pre-bias, 3 uA, so that offsets of either sign are reached
XMQN INP IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMQR QP IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMQD QP QP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP INN QP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* AGC level
* A quarter of the correction flows into 80 kOhm against a 5 uA sink, so AGC leaves VSS
* at 20 uA of correction and reaches about 1.6 V at 100 uA.
XMAR AGC CD VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAS AGC IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAG AGC VSS VSS sky130_fd_pr__res_high_po w=0.35 l=86

* power-down parking
XMP1 VINT PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 IB PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 CD PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 ND PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 QP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6 MIR PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cpr_ocl
