* cpr_bias: constant-gm reference, bias mirrors, VMID divider and power-down buffers
.subckt cpr_bias VDDA VSS PD PDA PDB VMID IB_TIA IB_LA1 IB_LA2 IB_LA3 IB_DSC IB_OCL

* power-down buffers
XIN1 PDI PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 PDI PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 PDA PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 PDA PDI VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN3 PDB PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3 PDB PDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta multiplier, 10 uA per branch, K = 4
* nfet L=1 near gm/ID 14, pfet L=1 in 5 um units of 5 uA
XMN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 VP VN RSN VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XRS RSN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=29
XMP1 VN VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMP2 VP VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* start-up
* The long pull-up keeps X high until VN rises, and XMSU then pulls VP down to start
* the loop. In power-down the pull-up is off and X is held at VSS.
XMSP X PDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSX X VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD X PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU VP X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output mirrors
XMO1 IB_TIA VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=50 l=1 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
XMO2 IB_LA1 VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMO3 IB_LA2 VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMO4 IB_LA3 VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMO5 IB_DSC VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMO6 IB_OCL VP VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* VMID divider, 2 x 40 kOhm
XMDP DTOP PDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD1 DTOP VMID VSS sky130_fd_pr__res_high_po w=0.69 l=86
XRD2 VMID DBOT VSS sky130_fd_pr__res_high_po w=0.69 l=86
XMDN DBOT PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down parking
XMPP VP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN VN PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPV VMID PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cpr_bias
