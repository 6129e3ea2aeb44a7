* offsets: offset terms of one mismatch sample
.include $ROOT/netlist/sasket.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VSUP  SUP 0 {vdd}
VSMP  SMP 0 {vdd}
XB    SUP VOUT SMP SUP bench_top
.nodeset v(xb.xdut.vbp)={vdd-0.5}

.control
op
let amp = (v(xb.xdut.vb) - v(xb.xdut.va)) * 1000
let buffer = (v(xb.xdut.fb) - v(xb.xdut.vptat)) * 1000
let dvbe = (v(xb.xdut.va) - v(xb.xdut.xcore.e2)) * 1000
let m1 = @n.xb.xdut.xcore.xm1a.nsg13_lv_pmos[ids] + @n.xb.xdut.xcore.xm1b.nsg13_lv_pmos[ids]
let m2 = ((@n.xb.xdut.xcore.xm2a.nsg13_lv_pmos[ids] + @n.xb.xdut.xcore.xm2b.nsg13_lv_pmos[ids]) / m1 - 1) * 100
let m3 = (2 * @n.xb.xdut.xcore.xm3.nsg13_lv_pmos[ids] / m1 - 1) * 100
let vout = v(vout) * 1000
echo "loop_amp_offset_mv = $&amp"
echo "buffer_offset_mv = $&buffer"
echo "dvbe_mv = $&dvbe"
echo "m2_ratio_error_pct = $&m2"
echo "m3_ratio_error_pct = $&m3"
echo "vout_mv = $&vout"
.endc
.end
