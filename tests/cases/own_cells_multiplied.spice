* case: the same netlist with one own instance multiplied on a continuation line

.subckt unit a b
R1 a b 1k
.ends unit

.subckt pair a b c
X1 a b unit
X2 b c unit
.ends pair

Xtop in mid out pair
Xside out 0 unit
+ extra=1 m=2
.end
