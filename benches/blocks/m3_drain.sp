* m3_drain: VDS(M3) - VDS(M1) from -40 to 125 C
.include $ROOT/netlist/sasket.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VSUP  SUP 0 {vdd}
VSMP  SMP 0 {vdd}
XB    SUP VOUT SMP bench_top
.nodeset v(xb.xdut.vbp)={vdd-0.5}

.control
dc temp -40 125 5
let gap = (v(xb.xdut.va) - v(xb.xdut.xcore.c3)) * 1000
let low = minimum(gap)
let high = maximum(gap)
let span = high - low
echo "vds_gap_min_mv = $&low"
echo "vds_gap_max_mv = $&high"
echo "vds_gap_span_mv = $&span"
.endc
.end
