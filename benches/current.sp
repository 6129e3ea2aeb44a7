* current: settled supply current, mid code, load connected
.include $ROOT/netlist/sasket.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VSUP  SUP 0 {vdd}
VSMP  SMP 0 {vdd}
XB    SUP VOUT SMP SUP bench_top

* live state: VBP held near its operating point for the first solution
.nodeset v(xb.xdut.vbp)={vdd-0.5}

.control
set wr_singlescale
set wr_vecnames
tran 20n 20u 0 20n
wrdata current.txt i(vsup) v(vout)
.endc
.end
