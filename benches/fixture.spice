* ----------------------------------------------------------------------------
* fixture.spice    Sasket macro with its pins, supply and load
* ----------------------------------------------------------------------------

* Trim bits b0 to b5 are 0 or 1, so the default is code 32.  Every pin is
* driven through a source resistance.  ENABLE is tied to SUP except in the
* power-down benches.
.subckt bench_top SUP VOUT SAMPLE ENABLE b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

* supply
RSUP  SUP VDD 1

* enable pin
REN   ENABLE EN 1k

* trim pins
VB0   C0 0 {b0*vdd}
VB1   C1 0 {b1*vdd}
VB2   C2 0 {b2*vdd}
VB3   C3 0 {b3*vdd}
VB4   C4 0 {b4*vdd}
VB5   C5 0 {b5*vdd}
RT0   C0 TRIM0 1k
RT1   C1 TRIM1 1k
RT2   C2 TRIM2 1k
RT3   C3 TRIM3 1k
RT4   C4 TRIM4 1k
RT5   C5 TRIM5 1k

* macro and ADC input
XDUT  VDD 0 VOUT EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sasket
RSMP  SAMPLE SAMPLEIN 100
XLOAD VDD 0 VOUT SAMPLEIN adc_load

.ends bench_top
