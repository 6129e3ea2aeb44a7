* ----------------------------------------------------------------------------
* sasket.spice    Sasket temperature-sensor macro, top level
* ----------------------------------------------------------------------------

.subckt sasket VDD VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* core and start-up
Xcore    VDD VSS VPTAT VBP VA VB KICK ptat_core
Xstartup VDD VSS VBP VA VB KICK startup

* output buffer
Xbuffer  VDD VSS VPTAT FB VOUT VBP dfc_buffer

* feedback divider and trim
Xtrim    VDD VSS VOUT FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_network

.ends sasket
