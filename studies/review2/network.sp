* review2 schematic probe: a five-pixel row after a VGH step, node sink against base drive
.include kit.spice
.include pixel.spice
.include drive.spice
.include design.spice
.include row.spice
.options gmin=1e-15 noinit

* supplies, first row held selected, VGH stepped by 122 mV at 1 us (Gh = Gv to Gh = 0.1 Gv)
.param dvgh = 0.122
Vdd avdd 0 {avdd}
Vgv vgv 0 {vgv}
Vgh vgh 0 dc {vgh - dvgh} pwl(0 {vgh} 1u {vgh} 1.01u {vgh - dvgh})
Vsel sel 0 {avdd}
Vrest rest 0 0

* uniform light at 1 pA and 10 nA, each driven both ways
Xs1p s1p qs1p os1p sel rest vgv vgh avdd sinkrow light=1p
Xb1p b1p qb1p ob1p sel rest vgv vgh avdd baserow drive={ib1p}
Xs10n s10n qs10n os10n sel rest vgv vgh avdd sinkrow light=10n
Xb10n b10n qb10n ob10n sel rest vgv vgh avdd baserow drive={ib10n}

.control
set num_threads=1

* final values at the second VGH
op
wrdata final.txt v(s1p) v(b1p) v(s10n) v(b10n) v(qs1p) v(qb1p) v(qs10n) v(qb10n) v(os1p) v(ob1p) v(os10n) v(ob10n)

tran 2n 100u 0 20n
wrdata short.txt v(s1p) v(b1p) v(s10n) v(b10n) v(qs1p) v(qb1p) v(qs10n) v(qb10n) v(os1p) v(ob1p) v(os10n) v(ob10n)
tran 1u 40m 0 10u
wrdata long.txt v(s1p) v(b1p) v(s10n) v(b10n) v(qs1p) v(qb1p) v(qs10n) v(qb10n) v(os1p) v(ob1p) v(os10n) v(ob10n)
.endc
.end
