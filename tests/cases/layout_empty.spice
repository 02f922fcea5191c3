* subcircuit with no transistors
.subckt cell A B
.ends
