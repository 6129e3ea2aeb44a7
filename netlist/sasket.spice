* ----------------------------------------------------------------------------
* sasket.spice    Sasket temperature-sensor macro, top level
* ----------------------------------------------------------------------------

.subckt sasket VDD VSS VOUT EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* enable buffer
XINVEN1  ENB EN VDD VSS sg13g2_inv_1
XINVEN2  ENI ENB VDD VSS sg13g2_inv_1

* core and start-up
Xcore    VDD VSS VPTAT VBP VA VB KICK ENI ENB ptat_core
Xstartup VDD VSS VBP VA VB KICK ENI ENB startup

* output buffer
Xbuffer  VDD VSS VPTAT FB VOUT VBP ENI ENB dfc_buffer

* feedback divider and trim
Xtrim    VDD VSS VOUT FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_network

.ends sasket
