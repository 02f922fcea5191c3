* inner without its .ends
.subckt inner A B C
r1 A C 10.1k
r2 C B 10.2k
