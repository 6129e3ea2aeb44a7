* line: VOUT over a supply sweep of 1.08 to 1.32 V
.include $ROOT/netlist/sasket.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VSUP  SUP 0 {vdd}
VSMP  SMP 0 {vdd}
XB    SUP VOUT SMP bench_top

* live state: VBP held near its operating point for the first solution
.nodeset v(xb.xdut.vbp)={vdd-0.5}

* One operating point per supply from the live nodeset, because the first
* point of a DC sweep does not start from the nodeset and stalled on the
* extracted core at slow_cold.
.control
set wr_singlescale
set wr_vecnames
option noopiter

* collecting plot
setplot new
set sweep = $curplot
let supply = vector(13)
let points = vector(13)
let index = 0

foreach volts 1.08 1.10 1.12 1.14 1.16 1.18 1.20 1.22 1.24 1.26 1.28 1.30 1.32
  alter VSUP dc=$volts
  op
  set point = $curplot
  setplot $sweep
  let supply[index] = $volts
  let points[index] = {$point}.v(vout)
  destroy $point
  let index = index + 1
end

setplot $sweep
setscale supply
let v(vout) = points
wrdata line.txt v(vout)
.endc
.end
