* case: a pixel instance that leaves out the BASE net
Vavdd avdd 0 3.3
Xp1 n1 n1 n1 sel column vgv vgh 0 avdd 0 pixel
.end
