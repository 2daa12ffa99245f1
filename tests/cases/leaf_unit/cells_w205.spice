* Stand-in leaf cells for the unit bench: fingers of W = 2.05 um, MIM unit of 10 x 10.95 um
.subckt hvn_finger D G S B
XM1 D G S B sg13_hv_nmos w=2.05u l=0.6u
.ends hvn_finger
.subckt hvp_finger D G S B
XM1 D G S B sg13_hv_pmos w=2.05u l=0.5u
.ends hvp_finger
.subckt cmim_unit TOP BOT
XC1 TOP BOT cap_cmim w=10u l=10.95u
.ends cmim_unit
