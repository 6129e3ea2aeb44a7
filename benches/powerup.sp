* powerup: 10 us supply ramp from 0 V, read 20 us after its end
.include $ROOT/netlist/sasket.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VSUP  SUP 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
VSMP  SMP 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
XB    SUP VOUT SMP bench_top

* live state: VBP held near its operating point for the first solution
.nodeset v(xb.xdut.vbp)={vdd-0.5}

.control
set wr_singlescale
set wr_vecnames
op
let live = v(vout)
echo "live_v = $&live"
tran 20n 32u 0 20n
wrdata powerup.txt v(sup) v(vout) v(xb.xdut.vbp) v(xb.xdut.kick)
.endc
.end
