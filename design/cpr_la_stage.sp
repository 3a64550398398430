* cpr_la_stage: resistor-loaded NMOS pair of the limiting amplifier
.subckt cpr_la_stage INP INN OUTP OUTN IB VDDA VSS

* loads
* 2.2 kOhm each, 300 uA tail gives 0.66 V per side when limited. Area 51 um2 keeps the
* load mismatch near 0.4 % (1 sigma), about 1.3 mV at the output.
XRN VDDA OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=18
XRP VDDA OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=18

* input pair
* LVT for headroom with the first stage at VMID, gm/ID about 17 at 150 uA (L 0.15 table)
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=4.1 as=4.9 pd=33 ps=41
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=4.1 as=4.9 pd=33 ps=41

* tail mirror, 1:15
* diode at 5 uA/um (L 0.5 table, vov about 0.13 V) so the tail saturates near 0.15 V
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=15 ad=9.3 as=10.4 pd=72 ps=80
.ends cpr_la_stage
