* kick: discharged 4 pF sampling capacitor connected at 5 us
.include $ROOT/netlist/sasket.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VSUP  SUP 0 {vdd}
VSMP  SMP 0 pulse(0 {vdd} 5u 1n 1n 100u 200u)
XB    SUP VOUT SMP SUP bench_top

* live state: VBP held near its operating point for the first solution
.nodeset v(xb.xdut.vbp)={vdd-0.5}

* VOUT must stay within 1 mV of the last sample over the final 5 us, so
* the record runs 15 us past the kick.
.control
set wr_singlescale
set wr_vecnames
tran 5n 20u 0 5n
wrdata kick.txt v(vout)
.endc
.end
