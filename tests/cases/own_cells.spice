* case: a netlist of own subcircuits, each instance repeated and none multiplied

.subckt unit a b
R1 a b 1k
.ends unit

.subckt pair a b c
X1 a b unit
X2 b c unit
.ends pair

Xtop in mid out pair
Xside out 0 unit
+ extra=1
.end
