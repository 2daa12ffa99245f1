* Stand-in leaf cells whose NMOS finger names a device the kit does not have
.subckt hvn_finger D G S B
XM1 D G S B sg13_hv_nmosx w=2u l=0.6u
.ends hvn_finger
.subckt hvp_finger D G S B
XM1 D G S B sg13_hv_pmos w=2u l=0.5u
.ends hvp_finger
.subckt cmim_unit TOP BOT
XC1 TOP BOT cap_cmim w=10u l=10u
.ends cmim_unit
