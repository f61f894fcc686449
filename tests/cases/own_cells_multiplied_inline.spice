* case: an own instance inside a subcircuit multiplied on its own line, spaced and in capitals

.subckt unit a b
R1 a b 1k
.ends unit

.subckt pair a b c
X1 a b unit M = 2
X2 b c unit
.ends pair

Xtop in mid out pair
.end
