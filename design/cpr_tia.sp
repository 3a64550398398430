* cpr_tia: fully differential shunt-feedback TIA with continuous-time CMFB
.subckt cpr_tia INP INN OUTP OUTN FBP FBN CMO CMG VMID AGC IB PDA PDB VDDA VSS

* tail bias, 50 uA in, 1.1 mA tail (x22), 100 uA CMFB tail (x2), 50 uA fixed-load reference
* nfet L=0.5 at gm/ID 16 (2.9 uA/um), so the tail stays saturated with 150 mV at ss_cold
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=17.2 l=0.5 nf=4 ad=4.988 as=4.988 pd=36.72 ps=36.72
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=378.4 l=0.5 nf=88 ad=109.7 as=109.7 pd=807.8 ps=807.8
XMTC CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=34.4 l=0.5 nf=8 ad=9.976 as=9.976 pd=73.44 ps=73.44

* input pair
* LVT L=0.3 at gm/ID 16 (about 3.4 uA/um), gm 8.5 mS per side; L=0.3 gives gm/gds near 65
* and a gate-source voltage that leaves the tail its headroom with the inputs at 0.81 V
XM1 OUTP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.3 nf=32 ad=46.4 as=46.4 pd=338.6 ps=338.6
XM2 OUTN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.3 nf=32 ad=46.4 as=46.4 pd=338.6 ps=338.6

* PMOS loads, 550 uA each
* Only 200 uA of each load follows CMG. The fixed 350 uA part keeps the gate capacitance
* on CMO small, so the CMO pole stays well above the common-mode crossover.
* pfet L=0.3 at gm/ID 6.5, so their gm and drain noise stay below the pair's
XMF PF IB VSS VSS sky130_fd_pr__nfet_01v8 w=17.2 l=0.5 nf=4 ad=4.988 as=4.988 pd=36.72 ps=36.72
XMPF PF PF VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.5 l=0.3 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XM3F OUTP PF VDDA VDDA sky130_fd_pr__pfet_01v8 w=38.5 l=0.3 nf=7 ad=11.16 as=11.16 pd=81.06 ps=81.06
XM4F OUTN PF VDDA VDDA sky130_fd_pr__pfet_01v8 w=38.5 l=0.3 nf=7 ad=11.16 as=11.16 pd=81.06 ps=81.06
XM3 OUTP CMG VDDA VDDA sky130_fd_pr__pfet_01v8 w=22 l=0.3 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32
XM4 OUTN CMG VDDA VDDA sky130_fd_pr__pfet_01v8 w=22 l=0.3 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32

* centre-tapped common-mode sense, 2 x 10 kOhm
XRL1 OUTP CMS VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRL2 OUTN CMS VSS sky130_fd_pr__res_high_po w=1.41 l=42

* CMFB amplifier, 50 uA per side at gm/ID 16
* The diode load sits on the reference side, so a rising output common mode raises CMO
* and turns the loads down.
XM5 VDDA CMS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XM6 CMO VMID CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XM7 CMO CMO VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.5 l=0.3 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* feedback resistors, 4.4 kOhm
* 5 kOhm left ss_hot at 237 MHz; 4.4 kOhm trades 1.1 dB of Zt (ff_hot keeps 1.3 dB of margin)
* for the bandwidth.
XRF1 OUTP FBP VSS sky130_fd_pr__res_high_po w=1.41 l=18
XRF2 OUTN FBN VSS sky130_fd_pr__res_high_po w=1.41 l=18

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
