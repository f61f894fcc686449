* case: two pixels on one row, the second with VKEEP on a bias net
Vavdd avdd 0 3.3
Vgv vgv 0 3
Vgh vgh 0 3
Vsel sel 0 0
Vkeep vkeep 0 0.8
Xp1 n1 n1 n1 sel column vgv vgh 0 avdd 0 base1 pixel
Xp2 n2 n1 n2 sel column vgv vgh
+ vkeep avdd 0 base2 pixel
.control
op
.endc
.end
