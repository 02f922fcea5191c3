* inner twice
.subckt inner A B C
r1 A C 10k
.ends
.subckt inner A B C
r1 A C 10k
.ends
