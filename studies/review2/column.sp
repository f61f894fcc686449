* review2 schematic probe: column settling after a row select, node sink against base drive
.include kit.spice
.include pixel.spice
.include drive.spice
.include design.spice
.options gmin=1e-15 noinit

* supplies and row selects
Vdd avdd 0 {avdd}
Vgv vgv 0 {vgv}
Vgh vgh 0 {vgh}
Vsela sela 0 dc 0 pwl(0 0)
Vselb selb 0 dc 0 pwl(0 0)

* A .param is out of reach in .control, so the select level is copied into a vector.
.csparam select_high = {avdd}

* column s, light as a sink on the node
Isa sa 0 1p
Isb sb 0 10n
Xsa sa sa sa sela os vgv vgh 0 avdd 0 qsa pixel
Xsb sb sb sb selb os vgv vgh 0 avdd 0 qsb pixel
Cos os 0 1p
Ios os 0 2u

* column b, light drawn from the floating base
Iba qba 0 {ib1p}
Ibb qbb 0 {ib10n}
Xba ba ba ba sela ob vgv vgh 0 avdd 0 qba pixel
Xbb bb bb bb selb ob vgv vgh 0 avdd 0 qbb pixel
Cob ob 0 1p
Iob ob 0 2u

.control
set num_threads=1

* final values, one row selected (plots op1 and op2)
alter vsela dc = select_high
alter vselb dc = 0
op
alter vsela dc = 0
alter vselb dc = select_high
op
echo out_1p_sink = $&op1.v(os)
echo out_1p_base = $&op1.v(ob)
echo out_10n_sink = $&op2.v(os)
echo out_10n_base = $&op2.v(ob)

* 1 pA row after a long rest
alter @vsela[pwl] = [ 0 0 1u 0 1.01u $&select_high ]
alter @vselb[pwl] = [ 0 $&select_high 1u $&select_high 1.01u 0 ]
tran 1n 3u 0 5n
let last = length(time) - 1
let es = (v(os)[last] - op1.v(os)) * 1e3
let eb = (v(ob)[last] - op1.v(ob)) * 1e3
let ks = (v(sa)[last] - v(sa)[0]) * 1e3
let kb = (v(ba)[last] - v(ba)[0]) * 1e3
echo err_mv_1p_rested_sink = $&es
echo err_mv_1p_rested_base = $&eb
echo node_mv_1p_rested_sink = $&ks
echo node_mv_1p_rested_base = $&kb

* 10 nA row after a long rest
alter @vsela[pwl] = [ 0 $&select_high 1u $&select_high 1.01u 0 ]
alter @vselb[pwl] = [ 0 0 1u 0 1.01u $&select_high ]
tran 1n 3u 0 5n
let last = length(time) - 1
let es = (v(os)[last] - op2.v(os)) * 1e3
let eb = (v(ob)[last] - op2.v(ob)) * 1e3
let ks = (v(sb)[last] - v(sb)[0]) * 1e3
let kb = (v(bb)[last] - v(bb)[0]) * 1e3
echo err_mv_10n_rested_sink = $&es
echo err_mv_10n_rested_base = $&eb
echo node_mv_10n_rested_sink = $&ks
echo node_mv_10n_rested_base = $&kb

* 1 pA row back after 3 us on the 10 nA row
alter @vsela[pwl] = [ 0 $&select_high 1u $&select_high 1.01u 0 4u 0 4.01u $&select_high ]
alter @vselb[pwl] = [ 0 0 1u 0 1.01u $&select_high 4u $&select_high 4.01u 0 ]
tran 1n 6u 0 5n
let last = length(time) - 1
let es = (v(os)[last] - op1.v(os)) * 1e3
let eb = (v(ob)[last] - op1.v(ob)) * 1e3
let ks = (v(sa)[last] - v(sa)[0]) * 1e3
let kb = (v(ba)[last] - v(ba)[0]) * 1e3
echo err_mv_1p_recent_sink = $&es
echo err_mv_1p_recent_base = $&eb
echo node_mv_1p_recent_sink = $&ks
echo node_mv_1p_recent_base = $&kb
.endc
.end
