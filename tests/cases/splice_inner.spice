* inner, extracted
.subckt inner A B C
r1 A C 10.1k
r2 C B 10.2k
c9 C 0 1f
.ends inner
