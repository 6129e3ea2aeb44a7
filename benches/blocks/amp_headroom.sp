* amp_headroom: loop amplifier pair VDS - VDSAT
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
let m1 = (@n.xb.xdut.xcore.xml1.nsg13_lv_nmos[vds] - @n.xb.xdut.xcore.xml1.nsg13_lv_nmos[vdss]) * 1000
let m2 = (@n.xb.xdut.xcore.xml2.nsg13_lv_nmos[vds] - @n.xb.xdut.xcore.xml2.nsg13_lv_nmos[vdss]) * 1000
echo "ml1_vds_margin_mv = $&m1"
echo "ml2_vds_margin_mv = $&m2"
.endc
.end
