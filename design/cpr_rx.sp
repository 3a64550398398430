* receiver analog chain, every analog leaf
.subckt cpr_rx INP INN DOUT READY ACQ FAST SLOW PD VDDA VDDD VSS
Xbias VDDA VSS PD PDA PDB VMID IB_TIA IB_LA1 IB_LA2 IB_LA3 IB_DSC IB_OCL cpr_bias
Xtia INP INN TIAP TIAN INP INN CMO CMO VMID AGC IB_TIA PDA PDB VDDA VSS cpr_tia
Xla TIAP TIAN LAP LAN IB_LA1 IB_LA2 IB_LA3 VDDA VSS cpr_la
Xdsc LAP LAN DATA IB_DSC PDA PDB VDDA VSS cpr_dsc
Xout DATA PD READY DOUT VDDD VSS cpr_outbuf
Xocl LAP LAN TIAP TIAN ACQ FAST SLOW IB_OCL PDA PDB INP INN AGC VDDA VSS cpr_ocl

* estimated wire loads
* Signal nets at about 0.1 fF/um of metal 2, bias lines run across the macro.
Cw_inp INP VSS 15f
Cw_inn INN VSS 15f
Cw_tiap TIAP VSS 10f
Cw_tian TIAN VSS 10f
Cw_lap LAP VSS 15f
Cw_lan LAN VSS 15f
Cw_data DATA VSS 10f
Cw_agc AGC VSS 20f
Cw_vmid VMID VSS 20f
Cw_ib1 IB_TIA VSS 30f
Cw_ib2 IB_LA1 VSS 30f
Cw_ib3 IB_LA2 VSS 30f
Cw_ib4 IB_LA3 VSS 30f
Cw_ib5 IB_DSC VSS 30f
Cw_ib6 IB_OCL VSS 30f
Cw_pda PDA VSS 30f
Cw_pdb PDB VSS 30f
.ends cpr_rx
