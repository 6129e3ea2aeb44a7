* m3_drain: M3 drain against node A and MA2 saturation from -40 to 125 C
.include $ROOT/netlist/sasket.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VSUP  SUP 0 {vdd}
VSMP  SMP 0 {vdd}
XB    SUP VOUT SMP SUP bench_top
.nodeset v(xb.xdut.vbp)={vdd-0.5}

.control
save v(xb.xdut.va) v(xb.xdut.xcore.c3) v(xb.xdut.xcore.gaux)
save @n.xb.xdut.xcore.xma2.nsg13_lv_nmos[vds] @n.xb.xdut.xcore.xma2.nsg13_lv_nmos[vdss]
dc temp -40 125 5

* drain of M3 minus node A
let gap = (v(xb.xdut.xcore.c3) - v(xb.xdut.va)) * 1000
let gap_min = minimum(gap)
let gap_max = maximum(gap)
echo "drain_minus_a_min_mv = $&gap_min"
echo "drain_minus_a_max_mv = $&gap_max"

* MA2 saturation margin
let margin = (@n.xb.xdut.xcore.xma2.nsg13_lv_nmos[vds] - @n.xb.xdut.xcore.xma2.nsg13_lv_nmos[vdss]) * 1000
let margin_min = minimum(margin)
let margin_cold = margin[0]
let margin_hot = margin[length(margin) - 1]
echo "ma2_margin_min_mv = $&margin_min"
echo "ma2_margin_cold_mv = $&margin_cold"
echo "ma2_margin_hot_mv = $&margin_hot"

* amplifier output range
let gaux_min = minimum(v(xb.xdut.xcore.gaux)) * 1000
let gaux_max = maximum(v(xb.xdut.xcore.gaux)) * 1000
echo "gaux_min_mv = $&gaux_min"
echo "gaux_max_mv = $&gaux_max"
.endc
.end
