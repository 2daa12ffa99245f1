.subckt cmim_unit_2x2 TOP1 BOT1 TOP2 BOT2 TOP3 BOT3 TOP4 BOT4
X1 TOP1 BOT1 cmim_unit
X2 TOP2 BOT2 cmim_unit
X3 TOP3 BOT3 cmim_unit
X4 TOP4 BOT4 cmim_unit
.ends cmim_unit_2x2
