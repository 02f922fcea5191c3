R1 in mid 10k
* lower arm

R2 mid 0 10k
.end
