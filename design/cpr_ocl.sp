* cpr_ocl: offset-cancellation loop, one integrator fed by a tracking and an acquisition path
.subckt cpr_ocl LAP LAN TIAP TIAN ACQ FAST SLOW IB PDA PDB INP INN AGC VDDA VSS

* bias, 20 uA in
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* acquisition tail, 5:1, 45 uA at tt and 28 uA at ss_cold, where IB is low
* It runs from its own 10 uA reference, whose current the fade below steers away, at a fifth of
* the density of IB, so that it keeps 0.05 V of saturation at ss_cold, where TAILA is 0.16 V.
* The pfet side is at 0.63 uA per square, so that its source keeps 0.1 V of headroom below VDDA
* and the fade's pair above it fits at 1.62 V and -40 C; a copy of FASTPM needed 0.6 V.
XMAN APREF IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAPD APREF APREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMAQ TAREF0 APREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* fade: AFADE below AMID sends the reference to the tail's diode, above it to VSS (see below)
* Weak inversion (0.63 uA per square), so the split turns by e every 40 mV or so. Both sides of
* the OTA scale together, so these two add no offset.
XMAFS TAREF AFADE TAREF0 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMAFD VSS AMID TAREF0 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMAQD TAREF TAREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMTA TAILA TAREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
* tracking tail, 0.4 uA, or 0.07 uA while SLOW
* The slow part runs from its own 10 uA reference at half the density of IB, so that no device
* of the tail is longer than 17 um; a 40 um stack for the same current lost the operating
* point at ss_cold.
XMTQ TSREF FASTPM VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTD TSREF TSREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTT TAILT TSREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16.8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTU TAILU IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.6 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTS TAILT SL_B TAILU VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* SLOW's charge return
* When the tail falls, MIR rises by about 0.15 V, and XM5 would supply the charge of the mirror's
* gates, which XM6 then copies into VT and VINT. SL_G rises by VDDA at the same time and 52 fF
* from it puts that charge on MIR instead, so MIR steps to its new level at once.
XCSK SL_G MIR sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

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
* The fast OTA takes CA out, which moves the pole to about 40 MHz. CA is shorted meanwhile and
* comes back only after the fast OTA has let go of VINT: it held the level from the start of the
* window, and putting it back while the fast gain faded kicked the correction by 6 uA.
XCA CAP CAN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMCA1 AP SWOPEN CAP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCA2 AP SWCLOSE CAP VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCA3 AN SWOPEN CAN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCA4 AN SWCLOSE CAN VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCA5 CAP SWCLOSE CAN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
* It is also small: its gates load the pre-filter that the fast OTA senses, and a 12/1 pair took
* the fast loop's margin at ff_hot, 100 uA, from 55.0 to 45.9 degrees.
* Its tail is on while awake except during the fade after ACQ: a switched tail left TAILA, MIRA
* and AOUT held only by leakage, and the operating point then failed at ss_cold.
XM3 MIRA AP TAILA VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XM4 AOUT AN TAILA VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
* wide mirror at 0.63 uA/um, so that VINT still reaches 1.35 V at ss_cold
* L = 1 and 40 um2: at L = 0.5 the half-volt between MIRA and AOUT held the acquisition null
* 4.9 mV off the tracking null at the TIA output at ff_hot, dark.
XMA5 MIRA MIRA VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMA6 AOUT MIRA VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
* output switch, closed while ACQ and for the fade after it
XMSON VINT AW_GB AOUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOP VINT AW_G AOUT VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* acquisition fade
* A cut of the acquisition gain at the end of ACQ froze the PRBS7 ripple that its 1.2 MHz loop
* follows (about 1 uA at 10 uA pp). Once ACQ falls, AFADE rises from 0.14 VDDA below AMID to
* 0.14 VDDA above it through RF and CF, about 180 ns, so that the tail current, and with it the
* gain and every error current of the OTA, fades while the loop averages the pattern. When the
* output switch has opened, AFADE goes back to AFULL and the tail carries its full current, since a
* tail left off lost the operating point at ss_cold. Levels from a divider of 4 uA, cut while PD.
XMAVH AVTOP PDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAV1 AVTOP AOFF VSS sky130_fd_pr__res_high_po w=0.35 l=224
XRAV2 AOFF AMID VSS sky130_fd_pr__res_high_po w=0.35 l=67
XRAV3 AMID AFULL VSS sky130_fd_pr__res_high_po w=0.35 l=67
XRAV4 AFULL VSS VSS sky130_fd_pr__res_high_po w=0.35 l=119
* AFADE at AFULL while ACQ, and once the switch is open
XMAFN AFULL AQ_GB AFADE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAFR AFULL AW_G AFADE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* towards AOFF in between: 400 kOhm and the tap's 110 kOhm with 0.36 pF, of which XCAR below is
* about half, since MIRA follows a third of AFADE's move
XMAFL AOFFS AQ_G AOFFW VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAFW AOFFW AW_GB AOFF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAF AFADE AOFFS VSS sky130_fd_pr__res_high_po w=0.35 l=424
XCAF AFADE VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* mirror charge return
* As the tail fades, MIRA rises and XMA5 supplies the charge of the mirror's gates (about
* 0.67 pF), which XMA6 copies into VINT through the closed switch. AFADE rises by two to four
* times MIRA's move, and 0.3 pF from it puts most of that charge on MIRA instead. A capacitor from
* TAREF to AOUT returned it more exactly but took 39 degrees from the acquisition loop at ss_cold.
XCAR AFADE MIRA sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* AHOLD keeps the switch closed after ACQ until SLOW rises (READY), or about 0.7 us at most,
* 1 MOhm and 1 pF, so that it is open in every steady state with ACQ at 0.
XMAHP AHOLD AQ_G VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAH AHOLD VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1060
XCAH AHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMAHS AHOLD SL_G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch gates, L = 0.5 for low leakage while PD
XMAW1 AW_G AHOLD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAW2 AW_G AHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAW3 AW_GB AW_G VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAW4 AW_GB AW_G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ACQ buffer
XMAG1 AQ_G ACQ VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAG2 AQ_G ACQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAG3 AQ_GB AQ_G VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMAG4 AQ_GB AQ_G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- fast acquisition ----

* FAST and SLOW buffers
* Devices of L = 0.5 here and in the switch logic: at ff, 1.98 V and 85 C a minimum inverter
* leaks about 37 nA while PD is 1.
XMFG1 FA_B FAST VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFG2 FA_B FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFG3 FA_G FA_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFG4 FA_G FA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSG1 SL_B SLOW VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSG2 SL_B SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSG3 SL_G SL_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSG4 SL_G SL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* store of the pre-filtered TIA output, 1 MOhm and 9.8 pF a side, 10 us
* It follows while ACQ, and while SLOW only as long as the null window below finds the loop at its
* null, so that it holds the null of the light before a burst. In a dark gap after a bright burst
* the correction stays on and the TIA output is railed, and the store must not follow that. Each
* side has its own capacitor to VSS: the stored pair's sources fall by about 0.5 V when its tail
* starts, and a differential capacitor alone let that edge pull the store down through Cgs.
* The branches stay on AP and AN while ACQ as well, where the precharge below holds both sides
* together: the acquisition loop's margin at 100 uA (ocl_light, ff_hot) counts on their 1 MOhm,
* and read 0.8 degrees less without it.
XRS1 AP STOREPR VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRS2 AN STORENR VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* L = 0.5 for low leakage while the store holds, LVT for 0.8 V on the channel at ss_cold
XMS1 STOREPR FOLLOW STOREP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 STORENR FOLLOW STOREN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCS1 STOREP VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCS2 STOREN VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* null window
* Away from its null the limiter output sits at one rail, and the mean of its two sides leaves a
* window of about 0.4 of that pinned level; PRBS7 at the null stays within a third of it. The
* window has ladders of its own, 6 uA a side, that put DP and DN near 0.9 V, and a 0.5 pF filter
* of about 60 ns, so the store stops following within some 50 ns of a step and takes about 2 mV of
* the railed output on the way (burst rows after a dark gap). The tracking pre-filter (SP, SN) is
* two to three times slower at ss_cold.
XRD1 LAP DP VSS sky130_fd_pr__res_high_po w=0.35 l=87
XRD2 DP DGB VSS sky130_fd_pr__res_high_po w=0.35 l=163
XRD3 LAN DN VSS sky130_fd_pr__res_high_po w=0.35 l=87
XRD4 DN DGB VSS sky130_fd_pr__res_high_po w=0.35 l=163
XMDG DGB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD DP DN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* Degenerated pair, a 4.2 uA tail on each side and about 42 kOhm between the sources. Each side's
* current, copied by an LVT mirror, is held against a sink of half a tail, so both copies win
* within about 0.5 x 4.2 uA x 42 kOhm plus the pair's own split. The window scales with the
* limited swing, since both are a bias current times res_high_po (ocl_window: 131 to 238 mV against
* 346 to 549 mV pinned). The mirror is LVT because a standard pfet's threshold, near 1 V, leaves
* the pair out of saturation at 1.62 V.
XMWT1 WS1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMWT2 WS2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRW WS1 WS2 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XMW1 WDA DP WS1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW2 WDB DN WS2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWD1 WDA WDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWD2 WDB WDB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWC1 WXA WDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWC2 WXB WDB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWS1 WXA IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMWS2 WXB IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* FOLLOW = ACQ or (SLOW and WXA and WXB)
XMWN1 WZ SL_G WN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWN2 WN1 WXA WN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWN3 WN2 WXB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWP1 WZ SL_G VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWP2 WZ WXA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWP3 WZ WXB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWN4 FOLLOW WZ WN4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWN5 WN4 AQ_G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWP4 FOLLOW WZ VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWP5 FOLLOW AQ_G VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* store precharge while ACQ
* Both sides are joined at STORECM and charged to the TIA output's common mode, taken from two
* 10 kOhm resistors on TIAP and TIAN, so the stored pair is at its working level by READY and
* the stored difference starts from zero. The pre-filter stays unloaded, and no pattern or
* acquisition null is held. About 6 kOhm to 19.6 pF settles in 5 time constants within the
* 32 clocks of ACQ at 55 MHz; the 20 kOhm differential load while ACQ is under 2 % of the TIA's
* own. LVT nfets of 10 um keep under 0.5 kOhm each at 0.8 V on the channel at ss_cold.
XRCM1 TIAP CMTAPP VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRCM2 TIAN CMTAPN VSS sky130_fd_pr__res_high_po w=1.41 l=42
XMCM1 CMTAPP AQ_GB STORECM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
XMCM2 CMTAPN AQ_GB STORECM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
XMCM3 STORECM AQ_GB STOREP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
XMCM4 STORECM AQ_GB STOREN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16

* fast tail reference, 40 uA
XMFN FASTPM IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP FASTPM FASTPM VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFQ FREF FASTPM VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMFD FREF FREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* fade at the end of the window
* FADE falls at once with FAST and rises through RRAMP when FAST ends. Above the pairs' common
* mode it steers each tail from its pair to two devices that feed both sides of the mirror
* alike, so the fast gain fades over about 10 ns at constant mirror current and the preamble's
* ripple is not frozen into VINT. Cutting the tails instead left the large mirror node lagging,
* which fed up to 0.5 pC into VINT on the way out.
XMRD FADE FA_G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRU RAMPTOP FA_G VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRRAMP RAMPTOP FADE VSS sky130_fd_pr__res_high_po w=0.35 l=60
XCRAMP FADE VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* fast OTA: live pair on the acquisition pre-filter, stored pair against it
* Each pair has a tail on each side, 3 times the 40 uA reference, about 120 uA, and its
* degeneration is one resistor between the two sources, so no DC current flows in it and the
* pairs keep their tails' headroom at 1.62 V, where 0.8 V of common mode leaves the sources near
* 0.2 V. Fully steered, a pair gives its output one tail and what the resistor draws from the
* other; at ss_cold VINT then slews at about 4.4 V/us on the 25 pF integrator (burst, dark to
* 200 uA pp), and the degeneration, not the tail current, sets the gain. With one tail a pair
* and a resistor in each leg, the fast loop slewed at 3 V/us at ss_cold and left 25 uA uncancelled
* when FAST ended after dark to 200 uA pp; with 170 uA a side, the loop stopped 2.6 uA short at
* ss_hot, an offset that grows with the tail current. The live pair is small for the pre-filter, LVT
* for the common mode at ss_cold; the stored pair is twice as long and wide, four times the
* area, so half the offset.
* The tails' switches sit at their drains, so they start at full current when FAST rises; cut at
* the gate, they took 20 ns to start at ss_cold. When the fade has ended they open after the
* output switch, so their turn-off stays inside.
XMFTA1 TAILFA1 FREF VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=125.5 ps=125.5
XMFTA2 TAILFA2 FREF VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=125.5 ps=125.5
XMFSA1 SOURCEA1 SWTAIL TAILFA1 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=47.6 ps=47.6
XMFSA2 SOURCEA2 SWTAIL TAILFA2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=47.6 ps=47.6
* bypass: at the end of the window FADE steers each tail into both sides of the mirror alike
XMFBA11 DRAIN1 FADE SOURCEA1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
XMFBA12 DRAIN2 FADE SOURCEA1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
XMFBA21 DRAIN1 FADE SOURCEA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
XMFBA22 DRAIN2 FADE SOURCEA2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
* about 1.2 kOhm between the sources, with 1/gm of the pair about half the degeneration; the
* fast loop keeps 54.7 degrees at 100 uA of constant light at ff_hot (ocl_light)
XRDA SOURCEA1 SOURCEA2 VSS sky130_fd_pr__res_high_po w=5.73 l=21
XMFA1 DRAIN1 AP SOURCEA1 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.6 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5
XMFA2 DRAIN2 AN SOURCEA2 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.6 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5
XMFTB1 TAILFB1 FREF VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=125.5 ps=125.5
XMFTB2 TAILFB2 FREF VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=125.5 ps=125.5
XMFSB1 SOURCEB1 SWTAIL TAILFB1 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=47.6 ps=47.6
XMFSB2 SOURCEB2 SWTAIL TAILFB2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=47.6 ps=47.6
XMFBB11 DRAIN1 FADE SOURCEB1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
XMFBB12 DRAIN2 FADE SOURCEB1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
XMFBB21 DRAIN1 FADE SOURCEB2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
XMFBB22 DRAIN2 FADE SOURCEB2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
XRDB SOURCEB1 SOURCEB2 VSS sky130_fd_pr__res_high_po w=5.73 l=21
XMFB1 DRAIN2 STOREP SOURCEB1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1.2 nf=12 ad=17.4 as=17.4 pd=127 ps=127
XMFB2 DRAIN1 STOREN SOURCEB2 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1.2 nf=12 ad=17.4 as=17.4 pd=127 ps=127

* cascodes
* The NMOS cascodes are wide so that, with up to 360 uA a side, their gate-source drop leaves the
* pairs' drains about 0.2 V above their sources.
XMFC1 MIRF CASN DRAIN1 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=24 ad=34.8 as=34.8 pd=254 ps=254
XMFC2 FOUT CASN DRAIN2 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=24 ad=34.8 as=34.8 pd=254 ps=254
XMFM1 MIRFS MIRF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=20 ad=29 as=29 pd=211 ps=211
XMFM2 OUTFS MIRF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=20 ad=29 as=29 pd=211 ps=211
XMFP1 MIRF CASP MIRFS VDDA sky130_fd_pr__pfet_01v8_lvt w=150 l=2 nf=30 ad=43.5 as=43.5 pd=316 ps=316
XMFP2 FOUT CASP OUTFS VDDA sky130_fd_pr__pfet_01v8_lvt w=150 l=2 nf=30 ad=43.5 as=43.5 pd=316 ps=316

* output switch and tail switches
* An inverter with a high trip point on FADE opens the output switch once the tails feed the
* mirror alone. The tail switches take SWTAIL, one inverter later, so that the mirror's turn-off
* cannot reach VINT through a switch that is still closing; with both on SWCLOSE, VINT stepped
* by 9 mV at ss_cold.
XMOI1 SWCLOSE FADE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOI2 SWCLOSE FADE VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMOI3 SWOPEN SWCLOSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOI4 SWOPEN SWCLOSE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 um pfet: the four tail switches' gates must rise within a few ns when FAST starts
XMOI5 SWTAIL SWOPEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOI6 SWTAIL SWOPEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
* Output switch, L = 0.5 for low leakage. At 1.62 V and -40 C, VINT between 0.7 and 1.15 V
* leaves a standard nfet without overdrive near the top and a standard pfet without it near the
* bottom: an 8 um nfet and a 16 um pfet dropped 0.3 to 0.6 V and held the fast loop to 3 V/us.
* The nfet is LVT and the pfet three times wider. The pfet stays standard: an LVT pfet, whose
* source sits near VDDA while the switch is open, leaked enough at ff_lowv to lift VINT to its
* top in the operating point.
XMOS1 FOUT SWCLOSE VINT VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=20.32 ps=20.32
XMOS2 FOUT SWOPEN VINT VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=6.96 pd=60.9 ps=60.9
* FOUT parked at CASN, about 1.1 V, while the switch is open, so that it does not float:
* floating, it gave the ocl_loop bench's operating point at ff_hot a tracking loop gain with no
* crossover near 0.4 MHz. The nfet alone has no overdrive with CASN on its source, and the mirror's
* leakage then held FOUT near VDDA, whose charge lifted VINT by about 27 mV when the switch closed.
* The pfet holds FOUT at CASN; 1 um is plenty against that leakage.
XMFPK FOUT SWOPEN CASN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFPP FOUT SWCLOSE CASN VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floor of the correction while FAST
* After a wake-up in the dark VINT starts from VSS, below the V-to-I threshold, where no
* correction flows and the loops see only the pre-bias error, about 15 mV at the TIA. VINT then
* crept up at 0.2 to 0.6 V/us and was still 0.3 V short of its null at READY at ss_cold. While
* FAST, XMFLC lifts VINT at about 4 V/us until the correction passes about 1 uA, read by a 1:8
* mirror of the V-to-I's diode against a 0.1 uA sink from FREF, and it is off above that, so the
* fast loop's null is left alone.
XMFLM FLOORX CD VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
XMFLS FLOORX FREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFLE FLOORS FA_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
XMFLC VINT FLOORX FLOORS VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
* FLOORX parked at VSS while PD is 1: the 0.1 uA sink alone took some 300 ns to pull it down at
* the start of the wake-up's FAST.
XMFLP FLOORX PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias
* CASN sits at VDDA/2 plus half an LVT diode drop, about 0.25 V above the pair's common mode,
* which follows VDDA/2. CASP is a diode at five times the cascodes' current density, which
* leaves the mirror about 0.3 V.
XMCH CASNTOP PDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRCN1 CASNTOP CASN VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRCN2 CASN CASND VSS sky130_fd_pr__res_high_po w=0.35 l=100
XMCND CASND CASND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCCN CASN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMCPD CASP CASP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCPS CASP IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCCP CASP VDDA sky130_fd_pr__cap_mim_m3_1 w=15 l=15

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
* lift of VT at high supply
* A diode and 10 kOhm from VDDA push about 90 uA into RV at 1.98 V and almost none at 1.62 V,
* which lifts VT and VINT by up to 0.18 V without passing through the mirrors. At 1.98 V the
* fast OTA's pair sits near 0.5 V, and VINT must stay 0.2 V above it in the dark.
XMLH LIFTTOP PDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLD LIFTD LIFTD LIFTTOP VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XRL LIFTD SV VSS sky130_fd_pr__res_high_po w=1.41 l=33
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
XMP9 FADE PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP18 APREF PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP17 TAREF PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP15 FASTPM PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP16 TSREF PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP10 FREF PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP11 MIRF PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP12 CASN PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP13 STOREP PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP14 STOREN PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP19 WDA PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP20 WDB PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP21 WXA PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP22 WXB PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cpr_ocl
