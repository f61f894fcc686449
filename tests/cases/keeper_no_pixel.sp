* case: a deck with no pixel in it
Vavdd avdd 0 3.3
R1 avdd 0 1k
* Xp1 n1 n1 n1 sel column vgv vgh 0 avdd 0 base pixel
.end
