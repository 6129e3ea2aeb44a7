* dvbe: delta VBE of the clusters from -40 to 125 C in the whole macro
.include $ROOT/netlist/sasket.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VSUP  SUP 0 {vdd}
VSMP  SMP 0 {vdd}
XB    SUP VOUT SMP bench_top
.nodeset v(xb.xdut.vbp)={vdd-0.5}

* One operating point per temperature from the live nodeset, as in the
* transfer bench: the first point of a DC sweep ignores the nodeset and
* fell back to a transient with leakage devices on node A.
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

foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$celsius
  op
  set point = $curplot
  setplot $sweep
  let temp_sweep[index] = $celsius
  let points[index] = {$point}.v(xb.xdut.va) - {$point}.v(xb.xdut.xcore.e2)
  destroy $point
  let index = index + 1
end

setplot $sweep
let dvbe = points
wrdata dvbe.txt dvbe
.endc
.end
