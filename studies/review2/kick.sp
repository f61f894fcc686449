* review2 schematic probe: select kick of a five-pixel row, node sink against base drive
.include kit.spice
.include pixel.spice
.include drive.spice
.include design.spice
.include row.spice
.options gmin=1e-15 noinit

* supplies, and the row select rises at 1 us after a long rest on the second row
Vdd avdd 0 {avdd}
Vgv vgv 0 {vgv}
Vgh vgh 0 {vgh}
Vsel sel 0 dc {avdd} pwl(0 0 1u 0 1.01u {avdd})
Vrest rest 0 dc 0 pwl(0 {avdd} 1u {avdd} 1.01u 0)

* uniform light at 1 pA and 10 nA, each driven both ways
Xs1p s1p qs1p os1p sel rest vgv vgh avdd sinkrow light=1p
Xb1p b1p qb1p ob1p sel rest vgv vgh avdd baserow drive={ib1p}
Xs10n s10n qs10n os10n sel rest vgv vgh avdd sinkrow light=10n
Xb10n b10n qb10n ob10n sel rest vgv vgh avdd baserow drive={ib10n}

.control
set num_threads=1

* final values, row selected
op
wrdata final.txt v(s1p) v(b1p) v(s10n) v(b10n) v(qs1p) v(qb1p) v(qs10n) v(qb10n) v(os1p) v(ob1p) v(os10n) v(ob10n)

* the edge and the 2 us sample on a fine step, then the tail
tran 2n 100u 0 20n
wrdata short.txt v(s1p) v(b1p) v(s10n) v(b10n) v(qs1p) v(qb1p) v(qs10n) v(qb10n) v(os1p) v(ob1p) v(os10n) v(ob10n)
tran 1u 40m 0 10u
wrdata long.txt v(s1p) v(b1p) v(s10n) v(b10n) v(qs1p) v(qb1p) v(qs10n) v(qb10n) v(os1p) v(ob1p) v(os10n) v(ob10n)
.endc
.end
