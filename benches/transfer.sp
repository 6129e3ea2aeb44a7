* transfer: VOUT over -40 to 125 C at mid trim code
.include $ROOT/netlist/sasket.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VSUP  SUP 0 {vdd}
VSMP  SMP 0 {vdd}
XB    SUP VOUT SMP bench_top

* live state: VBP held near its operating point for the first solution
.nodeset v(xb.xdut.vbp)={vdd-0.5}

* Every point runs at reltol 1e-6, not the configuration's 1e-4, because the
* looser solution steps VOUT by tens of uV between temperatures.  Each
* temperature is an operating point from the live nodeset, because the first
* point of a DC sweep does not start from the nodeset and failed at this
* tolerance.  The post script reads the option line from the run deck.
.control
set wr_singlescale
set wr_vecnames
option reltol=1e-6 vntol=1e-9 noopiter

* collecting plot
setplot new
set sweep = $curplot
let temp_sweep = vector(34)
let points = vector(34)
let index = 0

* one operating point per temperature
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$celsius
  op
  set point = $curplot
  setplot $sweep
  let temp_sweep[index] = $celsius
  let points[index] = {$point}.v(vout)
  destroy $point
  let index = index + 1
end

setplot $sweep
let v(vout) = points
wrdata transfer.txt v(vout)
.endc
.end
