* operating point reached only by ngspice's transient fallback: node mid lies between two capacitors with no DC path
V1 top 0 1
R1 top upper 1k
C1 upper mid 1p
C2 mid 0 1p

.control
op
echo figure = $&v(mid)
.endc

.end
