* cpr_ocl: offset-cancellation loop, one integrator fed by a tracking and an acquisition path
.subckt cpr_ocl LAP LAN TIAP TIAN ACQ FAST SLOW IB PDA PDB INP INN AGC VDDA VSS

* bias, 20 uA in
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2.5:1, acquisition tail 50 uA, enough to slew 25 pF at 2 V/us
XMTA TAILA IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 1:40, tracking tail 0.5 uA
* Below about 0.3 uA the operating point fails to converge at ss_cold.
XMTT TAILT IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tracking pre-filter
* The ladders only shift the common mode to about 0.8 V, where VINT can fall below the V-to-I
* threshold; the differential signal keeps 0.56 of the limited swing, so the pair's offset counts
* only 1.8 times at the sense point. 211 kOhm per side, the ladders' own capacitance, the pair's
* gates and CT put the pole near 2 MHz. The ladders are 1.41 um wide because their mismatch
* moves the sense point: at 0.35 um, 20 mismatch samples reached 6.3 mV against the 6 mV budget.
XRT1 LAP SP VSS sky130_fd_pr__res_high_po w=1.41 l=1652
XRT3 LAN SN VSS sky130_fd_pr__res_high_po w=1.41 l=1652
* Their foot opens while asleep, when the limiter outputs sit at VDDA.
XRG1 SP RGB VSS sky130_fd_pr__res_high_po w=1.41 l=2135
XRG2 SN RGB VSS sky130_fd_pr__res_high_po w=1.41 l=2135
XMG RGB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT SP SN sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* acquisition pre-filter, 2 x 20 kOhm and 0.5 pF, 8 MHz
XRA1 TIAP AP VSS sky130_fd_pr__res_high_po w=0.35 l=21.5
XRA2 TIAN AN VSS sky130_fd_pr__res_high_po w=0.35 l=21.5
XCA AP AN sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* tracking OTA, 0.25 uA a side
* The pair is long and narrow, at gm/ID 11 (L=2 table at the same current per square, 2 uA/um),
* so that its gm and the 25 pF integrator hold the dark crossover near 0.3 MHz. 30 um2 of gate
* in the pair and 64 um2 in each mirror device keep the offset at the sense point within
* 4.8 mV over 20 mismatch samples (ac bench, tt).
XM1 MIR SP TAILT VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XM2 VT SN TAILT VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
* The head switch opens while asleep: the pair's gates then sit near VDDA and VINT at VSS,
* and the mirror must not feed that short.
XMH VDT PDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 MIR MIR VDT VDDA sky130_fd_pr__pfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 VT MIR VDT VDDA sky130_fd_pr__pfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* acquisition OTA, LVT pair at 25 uA a side, gm/ID 14 (L=0.5 table, 4.2 uA/um), for the 0.78 V
* common mode at ss_cold
* The pair is narrow on purpose: at 100 uA of constant light the V-to-I converter is steep and
* the acquisition loop crosses near 7 MHz, where a 10 um pair left 45.0 degrees at tt (ocl_light).
* Its tail stays on while awake: a switched tail leaves TAILA, MIRA and AOUT held only by
* leakage, and the operating point then fails at ss_cold.
XM3 MIRA AP TAILA VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XM4 AOUT AN TAILA VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
* wide short mirror at gm/ID 12 (pfet L=0.5, 1.25 uA/um), so that VINT still reaches 1.35 V at ss_cold
XMA5 MIRA MIRA VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMA6 AOUT MIRA VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* output switch
XMSON VINT AQ_GB AOUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOP VINT AQ_G AOUT VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ACQ buffer
XMAG1 AQ_G ACQ VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAG2 AQ_G ACQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAG3 AQ_GB AQ_G VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMAG4 AQ_GB AQ_G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* integrator, 25 pF
XCI VINT VSS sky130_fd_pr__cap_mim_m3_1 w=110 l=110
* tracking lead, 4 kOhm and 3.3 pF: zero near 1.4 MHz with CI, pole near 12 MHz
* Under constant light the V-to-I converter is four to six times steeper than at the dark bias,
* and the tracking crossover rises to about 1 MHz, where the pre-filter and the slow mirror of
* the tracking OTA cost about 60 degrees. Only the tracking current passes this branch, so the
* acquisition loop keeps its plain integrator, and no DC current flows in it. XCP holds the lead
* below about 12 MHz: 4 kOhm alone raised Zt at 10 MHz by 0.2 dB, which the ac bench reads as
* 9 MHz less bandwidth at ss_hot.
XRZ VT VINT VSS sky130_fd_pr__res_high_po w=1.41 l=16
XCP VT VINT sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* V-to-I, 2 kOhm degeneration, gate at VT
* The stack VDDA, diode, follower, resistor must carry 130 uA at ss_cold and 1.62 V. With 60 um
* mirrors and 2.5 kOhm the follower left saturation near 112 uA there. The mirrors are now 80 um
* (1.6 uA/um at 130 uA, gm/ID 13 and Vsg 1.23 V in the ss -40 C table for L=0.5) and the follower
* 30 um (4.5 uA/um at 140 uA, gm/ID 11.5, L=1), which leaves about 0.3 V for the resistor.
XMV CD VT SV VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
XRV SV VSS VSS sky130_fd_pr__res_high_po w=1.41 l=8
XMD CD CD VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28

* correction outputs, 1:1 with the diode, 1.6 uA/um at 130 uA
XMOP INP CD VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
XMCP ND CD VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
XMND ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMON INN ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* opposite pre-bias, 3 uA, so that offsets of either sign are reached
XMQN INP IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMQR QP IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMQD QP QP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP INN QP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* AGC level
* A quarter of the correction (20 um against the 80 um diode) flows into 80 kOhm against a
* 5 uA sink, so AGC leaves VSS at 20 uA of correction and reaches about 1.6 V at 100 uA.
XMAR AGC CD VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMAS AGC IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAG AGC VSS VSS sky130_fd_pr__res_high_po w=0.35 l=86

* power-down parking
XMP1 VINT PDA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 IB PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 CD PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 ND PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 QP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6 MIR PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 MIRA PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP8 AOUT PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cpr_ocl
