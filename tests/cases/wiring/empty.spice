* a cell with no element
.subckt empty A B
.ends empty
