* gain: VOUT at 25 C and mid code, and its gain error against 2.0 mV/K x T
.include $ROOT/netlist/sasket.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VSUP  SUP 0 {vdd}
VSMP  SMP 0 {vdd}
XB    SUP VOUT SMP SUP bench_top
.nodeset v(xb.xdut.vbp)={vdd-0.5}

.control
option reltol=1e-6 vntol=1e-9
op
let gain = (v(vout) / 0.5963 - 1) * 100
let millivolts = v(vout) * 1000
echo "vout_25c_mv = $&millivolts"
echo "gain_error_pct = $&gain"
.endc
.end
