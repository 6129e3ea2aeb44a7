* trim_drift: feedback network gain drift at codes 0, 32 and 63, -40 to 125 C
VSUP  VDD 0 {vdd}
VOUT  OUT 0 0.6
VT0   TRIM0 0 0
VT1   TRIM1 0 0
VT2   TRIM2 0 0
VT3   TRIM3 0 0
VT4   TRIM4 0 0
VT5   TRIM5 0 0
XNET  VDD 0 OUT FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_network

* FB is a gate, so the gain is OUT over FB with no load; the drift is
* the gain's change from -40 to 125 C over its value at 25 C.
.control
option reltol=1e-6 vntol=1e-9
op
let supply = v(vdd)
set supply = "$&supply"

* each analysis opens a plot of its own, so values cross over as variables
foreach code 0 32 63
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level = $supply * (rest - 2 * floor(rest / 2))
    alter vt$bit dc=$&level
    let rest = floor(rest / 2)
  end
  dc temp -40 125 165
  let cold = 0.6 / v(fb)[0]
  let hot = 0.6 / v(fb)[1]
  set cold = "$&cold"
  set hot = "$&hot"
  option temp=25
  op
  let mid = 0.6 / v(fb)
  let drift = ($hot - $cold) / mid / 165 * 1e6
  echo "gain_code$code = $&mid"
  echo "gain_drift_code{$code}_ppm_per_k = $&drift"
end
.endc
.end
