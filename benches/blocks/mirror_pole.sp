* mirror_pole: first-stage mirror pole of the buffer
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
let gm = @n.xb.xdut.xbuffer.xmn2.nsg13_lv_nmos[gm]
let cap = @n.xb.xdut.xbuffer.xmn1.nsg13_lv_nmos[cgg] + @n.xb.xdut.xbuffer.xmn2.nsg13_lv_nmos[cgg]
let pole = gm / (2 * pi * cap) / 1e6
echo "mirror_pole_mhz = $&pole"
.endc
.end
