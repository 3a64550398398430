* cpr_tia: fully differential shunt-feedback TIA with continuous-time CMFB
.subckt cpr_tia INP INN OUTP OUTN FBP FBN CMO CMG VMID AGC IB PDA PDB VDDA VSS

* tail bias, 50 uA in, 1.1 mA tail (x22), 100 uA CMFB tail (x2)
* nfet L=0.5 at gm/ID 12 (5.8 uA/um), so the tail keeps saturation below 150 mV at ss_cold
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8.6 l=0.5 nf=2 ad=2.494 as=2.494 pd=18.36 ps=18.36
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=189.2 l=0.5 nf=44 ad=54.87 as=54.87 pd=403.9 ps=403.9
XMTC CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=17.2 l=0.5 nf=4 ad=4.988 as=4.988 pd=36.72 ps=36.72

* input pair
* LVT L=0.3 at gm/ID 15 (about 4.6 uA/um), gm 8 mS per side; L=0.3 gives gm/gds near 65
* and a gate-source voltage that leaves the tail its headroom with the inputs at 0.81 V
XM1 OUTP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3 nf=24 ad=34.8 as=34.8 pd=253.9 ps=253.9
XM2 OUTN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3 nf=24 ad=34.8 as=34.8 pd=253.9 ps=253.9

* PMOS loads, 550 uA each, x11 of the CMFB diode
* pfet L=0.3 at gm/ID 6.5, so their gm and drain noise stay below the pair's
XM3 OUTP CMG VDDA VDDA sky130_fd_pr__pfet_01v8 w=60.5 l=0.3 nf=11 ad=17.54 as=17.54 pd=127.4 ps=127.4
XM4 OUTN CMG VDDA VDDA sky130_fd_pr__pfet_01v8 w=60.5 l=0.3 nf=11 ad=17.54 as=17.54 pd=127.4 ps=127.4

* centre-tapped common-mode sense, 2 x 10 kOhm
XRL1 OUTP CMS VSS sky130_fd_pr__res_high_po w=1.41 l=42
XRL2 OUTN CMS VSS sky130_fd_pr__res_high_po w=1.41 l=42

* CMFB amplifier, 50 uA per side at gm/ID 16
* The diode load sits on the reference side, so a rising output common mode raises CMO
* and turns the loads down.
XM5 VDDA CMS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XM6 CMO VMID CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XM7 CMO CMO VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.5 l=0.3 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* feedback resistors, 5 kOhm
XRF1 OUTP FBP VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRF2 OUTN FBN VSS sky130_fd_pr__res_high_po w=1.41 l=20.5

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
XMP3 CMG PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 OUTP PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 OUTN PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cpr_tia
