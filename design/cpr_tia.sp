* cpr_tia: fully differential shunt-feedback TIA with continuous-time CMFB
.subckt cpr_tia INP INN OUTP OUTN FBP FBN CMO CMG VMID AGC IB PDA PDB VDDA VSS

* tail bias, 50 uA in, 2 mA tail (x40), 100 uA CMFB tail (x2), 50 uA fixed-load reference
* nfet L=0.5 at 1.45 uA/um (gm/ID about 18), so the tail keeps saturating with the 80 mV that
* the faster pair leaves it at ss, 1.62 V, -40 C. Fingers of 17.2 um in every mirrored device:
* the extracted core carries one transistor a finger, and narrow fingers slowed every run.
* Longer fingers break the 15 um latch-up rule between N-diffusion and the tap ring.
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=34.4 l=0.5 nf=2 ad=9.976 as=9.976 pd=69.96 ps=69.96
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1376 l=0.5 nf=80 ad=399.04 as=399.04 pd=2798.4 ps=2798.4
XMTC CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=68.8 l=0.5 nf=4 ad=19.952 as=19.952 pd=139.92 ps=139.92

* input pair
* LVT L=0.3 at 12 uA/um (gm/ID 11.5), gm 11 mS per side. Half the width of a gm/ID-16 pair: its Cgs
* adds to the diode's 1.48 pF and its Cgd sits across Rf, so a wider pair lost bandwidth.
* 5 um fingers keep the gate resistance low.
XM1 OUTP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
XM2 OUTN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28

* PMOS loads, 990 uA each
* Only 250 uA of each load follows CMG. The fixed 740 uA part keeps the gate capacitance
* on CMO small, so the CMO pole stays well above the common-mode crossover.
* pfet L=0.3 at gm/ID 6.5, so their gm and drain noise stay below the pair's
XMF PF IB VSS VSS sky130_fd_pr__nfet_01v8 w=34.4 l=0.5 nf=2 ad=9.976 as=9.976 pd=69.96 ps=69.96
XMPF PF PF VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.5 l=0.3 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XM3F OUTP PF VDDA VDDA sky130_fd_pr__pfet_01v8 w=81.1 l=0.3 nf=15 ad=23.519 as=23.519 pd=170.9 ps=170.9
XM4F OUTN PF VDDA VDDA sky130_fd_pr__pfet_01v8 w=81.1 l=0.3 nf=15 ad=23.519 as=23.519 pd=170.9 ps=170.9
XM3 OUTP CMG VDDA VDDA sky130_fd_pr__pfet_01v8 w=27.5 l=0.3 nf=5 ad=7.975 as=7.975 pd=57.9 ps=57.9
XM4 OUTN CMG VDDA VDDA sky130_fd_pr__pfet_01v8 w=27.5 l=0.3 nf=5 ad=7.975 as=7.975 pd=57.9 ps=57.9

* centre-tapped common-mode sense, 2 x 10 kOhm
XRL1 OUTP CMS VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRL2 OUTN CMS VSS sky130_fd_pr__res_high_po w=1.41 l=42

* CMFB amplifier, 50 uA per side at gm/ID 16
* The diode load sits on the reference side, so a rising output common mode raises CMO
* and turns the loads down.
XM5 VDDA CMS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XM6 CMO VMID CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XM7 CMO CMO VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.5 l=0.3 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* feedback resistors, 4.7 kOhm
* Zt is lowest with low resistors at ss, 1.62 V, -40 C; 4.7 kOhm leaves it 0.28 dB above 77 dBOhm.
XRF1 OUTP FBP VSS sky130_fd_pr__res_high_po w=1.41 l=19.3
XRF2 OUTN FBN VSS sky130_fd_pr__res_high_po w=1.41 l=19.3

* gain-reduction shunt
* The LVT switch sees about VMID on its channel, so it stays off until AGC passes about
* 1.2 V. The series resistor sets most of the 7.5 kOhm and keeps the on value steady.
XRS1 OUTP SHP VSS sky130_fd_pr__res_high_po w=1.41 l=29
XRS2 OUTN SHN VSS sky130_fd_pr__res_high_po w=1.41 l=29
XMS1 SHP AGC FBP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 SHN AGC FBN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down parking
XMP1 IB PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 CMO PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6 PF PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 CMG PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 OUTP PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 OUTN PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Lit photodiodes keep driving the inputs while asleep: these carry 200 uA with about 50 mV
* across them, so INP cannot forward-bias its diode and INN cannot rise above VDDA.
XMP7 INP PDA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP8 INN PDA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cpr_tia
