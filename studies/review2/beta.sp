* review2 schematic probe: detector beta and the base drive for a given emitter current
.include kit.spice
.include pixel.spice
.include design.spice
.include detector.spice
.options gmin=1e-15 noinit

* supplies and column
Vdd avdd 0 {avdd}
Vgv vgv 0 {vgv}
Vgh vgh 0 {vgh}
Vsel sel 0 {avdd}
Icol1 out1 0 2u
Icol2 out2 0 2u

* reference pixel, light as a sink on the node
Isink ns 0 1p
Xsink ns ns ns sel out1 vgv vgh 0 avdd 0 bs pixel

* bare detector with the emitter held at the reference node
Vem em 0 2.2
Ibase b 0 0
Xdet 0 b em detector

* base-lit pixel
Ilit bl 0 0
Xlit nl nl nl sel out2 vgv vgh 0 avdd 0 bl pixel

.control
set num_threads=1
foreach name 1p 10p 100p 1n 10n
  alter isink dc = $name
  alter ibase dc = 0
  op
  set vnode = "$&v(ns)"
  alter vem dc = $vnode
  op
  let dark = -i(vem) * 1e15
  set dark = "$&dark"

  * bisection on log10 of the base sink, fixed count
  let x = log10($name)
  set hi = "$&x"
  let x = x - 4
  set lo = "$&x"
  repeat 36
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    let ib = 10^$mid
    alter ibase dc = $&ib
    op
    let ie = -i(vem)
    if ie > $name
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let ib = 10^(($lo + $hi) / 2)
  set ib = "$&ib"
  let gain = $name / $ib - 1
  set gain = "$&gain"

  alter ilit dc = $ib
  op
  let dv = (v(nl) - $vnode) * 1e6
  echo node_$name = $vnode
  echo dark_fa_$name = $dark
  echo ib_$name = $ib
  echo beta_$name = $gain
  echo lit_minus_sink_uv_$name = $&dv
end
.endc
.end
