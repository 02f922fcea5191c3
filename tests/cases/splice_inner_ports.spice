* inner with its ports in another order
.subckt inner A C B
r1 A C 10.1k
r2 C B 10.2k
.ends inner
