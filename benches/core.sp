* core: VPTAT slope of the PTAT core alone, loaded as in the macro
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VSUP  VDD 0 {vdd}
VKICK KICKIN 0 0
RKICK KICKIN KICK 1k
XCORE VDD 0 VPTAT VBP A B KICK VDD 0 ptat_core

* buffer input pair and bias mirrors, the core's load in the macro
XMP1  V1 VPTAT TAIL VDD sg13_lv_pmos w=20u l=3u ng=2 m=1
XMP2  D2 VPTAT TAIL VDD sg13_lv_pmos w=20u l=3u ng=2 m=1
XMT   TAIL VBP VDD VDD sg13_lv_pmos w=13.4u l=5u ng=2 m=1
XMB   NB VBP VDD VDD sg13_lv_pmos w=6.7u l=5u ng=1 m=1
XMB2  NO VBP VDD VDD sg13_lv_pmos w=6.7u l=5u ng=1 m=1
XMS6  VBS VBP VDD VDD sg13_lv_pmos w=2.5u l=10u ng=1 m=1
XMN1  V1 D2 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=1
XMN2  D2 D2 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=1
XMNB  NB NB 0 0 sg13_lv_nmos w=2u l=8u ng=1 m=1
XMNB2 NO NO 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMS7  VBS VBS 0 0 sg13_lv_nmos w=2u l=8u ng=1 m=1

* live state: VBP held near its operating point for the first solution
.nodeset v(vbp)={vdd-0.5}

* tight tolerances as in the transfer bench

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-6 vntol=1e-9
dc temp 25 125 5
wrdata core_hot.txt v(vptat)
dc temp 25 -40 -5
wrdata core_cold.txt v(vptat)
.endc
.end
