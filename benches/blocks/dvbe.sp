* dvbe: delta VBE of the clusters from -40 to 125 C in the whole macro
.include $ROOT/netlist/sasket.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VSUP  SUP 0 {vdd}
VSMP  SMP 0 {vdd}
XB    SUP VOUT SMP bench_top
.nodeset v(xb.xdut.vbp)={vdd-0.5}

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-6 vntol=1e-9
dc temp 25 125 5
let dvbe = v(xb.xdut.va) - v(xb.xdut.xcore.e2)
wrdata dvbe_hot.txt dvbe
dc temp 25 -40 -5
let dvbe = v(xb.xdut.va) - v(xb.xdut.xcore.e2)
wrdata dvbe_cold.txt dvbe
.endc
.end
