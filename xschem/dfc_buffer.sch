v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dfc_buffer    three-stage DFC output buffer} -160 -600 0 0 0.5 0.5 {}
T {Bias from VBP} -160 -480 0 0 0.4 0.4 {}
T {Input pair and mirror} 560 -480 0 0 0.4 0.4 {}
T {Non-inverting second stage} 1100 -480 0 0 0.4 0.4 {}
T {Output stage} 1700 -480 0 0 0.4 0.4 {}
T {DFC stage} 2040 -480 0 0 0.4 0.4 {}
C {iopin.sym} -160 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} 560 -100 0 0 {name=p3 lab=INP}
C {ipin.sym} 560 -170 0 0 {name=p4 lab=INN}
C {opin.sym} 2500 40 0 0 {name=p5 lab=OUT}
C {ipin.sym} -160 -300 0 0 {name=p6 lab=VBP}
C {ipin.sym} -160 -500 0 0 {name=p8 lab=EN}
C {ipin.sym} -160 -540 0 0 {name=p9 lab=ENB}
N -160 -400 20 -400 {lab=VDD}
N 20 -400 320 -400 {lab=VDD}
N 320 -400 780 -400 {lab=VDD}
N 780 -400 1180 -400 {lab=VDD}
N 1180 -400 1420 -400 {lab=VDD}
N 1420 -400 1780 -400 {lab=VDD}
N 1780 -400 2080 -400 {lab=VDD}
N -160 300 20 300 {lab=VSS}
N 20 300 320 300 {lab=VSS}
N 320 300 660 300 {lab=VSS}
N 660 300 900 300 {lab=VSS}
N 900 300 1180 300 {lab=VSS}
N 1180 300 1420 300 {lab=VSS}
N 1420 300 1560 300 {lab=VSS}
N 1560 300 1780 300 {lab=VSS}
N 1780 300 2080 300 {lab=VSS}
N 2080 300 2400 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -370 0 0 {name=MB model=sg13_lv_pmos spiceprefix=X w=6.7u l=5u ng=1 m=1 as=2.278e-12 ad=2.278e-12 ps=1.408e-05 pd=1.408e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {1.6 uA into the
stage-two bias diode} 40 -285 0 0 0.2 0.2 {}
N 20 -400 20 -370 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 270 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X w=2u l=8u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long, so the sink tracks
it at 0.8 V drain} 40 135 0 0 0.2 0.2 {}
N 20 300 20 270 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -370 0 0 {name=MB2 model=sg13_lv_pmos spiceprefix=X w=6.7u l=5u ng=1 m=1 as=2.278e-12 ad=2.278e-12 ps=1.408e-05 pd=1.408e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {1.6 uA into the
output bias diode} 340 -285 0 0 0.2 0.2 {}
N 320 -400 320 -370 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 270 0 0 {name=MNB2 model=sg13_lv_nmos spiceprefix=X w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {output sink reference} 340 150 0 0 0.2 0.2 {}
N 320 300 320 270 {lab=VSS}
N -160 -300 -20 -300 {lab=VBP}
N -20 -300 -20 -370 {lab=VBP}
N -20 -300 280 -300 {lab=VBP}
N 280 -300 280 -370 {lab=VBP}
N 280 -300 740 -300 {lab=VBP}
N 740 -300 740 -370 {lab=VBP}
N 20 -340 20 0 {lab=NB}
N 20 0 20 200 {lab=NB}
N 20 200 20 240 {lab=NB}
N -20 200 20 200 {lab=NB}
N -20 200 -20 270 {lab=NB}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=NB}
N 320 -340 320 0 {lab=NO}
N 320 0 320 200 {lab=NO}
N 320 200 320 240 {lab=NO}
N 280 200 320 200 {lab=NO}
N 280 200 280 270 {lab=NO}
C {lab_pin.sym} 320 0 0 1 {name=l2 lab=NO}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -370 0 0 {name=MT model=sg13_lv_pmos spiceprefix=X w=13.4u l=5u ng=2 m=1 as=4.556e-12 ad=2.546e-12 ps=2.816e-05 pd=1.416e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {two thirds of a mirror unit at
half its length, PTAT tail
near 3.2 uA, light on VBP} 800 -330 0 0 0.2 0.2 {}
N 780 -400 780 -370 {lab=VDD}
N 780 -340 780 -240 {lab=TAIL}
N 660 -240 780 -240 {lab=TAIL}
N 780 -240 900 -240 {lab=TAIL}
N 660 -240 660 -200 {lab=TAIL}
N 900 -240 900 -200 {lab=TAIL}
C {lab_wire.sym} 900 -240 0 0 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -170 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=20u l=3u ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MP1} 670 -88 0 0 0.2 0.2 {}
N 560 -170 620 -170 {lab=INN}
N 660 -170 740 -170 {lab=VDD}
C {lab_pin.sym} 740 -170 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -170 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=20u l=3u ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {60 um2, weak inversion;
well at VDD lifts VSG
for drain headroom} 910 -125 0 0 0.2 0.2 {}
N 560 -100 820 -100 {lab=INP}
N 820 -100 820 -170 {lab=INP}
N 820 -170 860 -170 {lab=INP}
N 900 -170 980 -170 {lab=VDD}
C {lab_pin.sym} 980 -170 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 270 0 1 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=1u l=8u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MN1} 560 150 0 0 0.2 0.2 {}
N 660 300 660 270 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 270 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=1u l=8u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {8 um2 strong inversion,
mirror pole near 8 MHz} 910 135 0 0 0.2 0.2 {}
N 900 300 900 270 {lab=VSS}
N 660 -140 660 200 {lab=D2}
N 660 200 660 240 {lab=D2}
N 660 200 760 200 {lab=D2}
N 760 200 760 270 {lab=D2}
C {lab_wire.sym} 760 200 0 0 {name=l9 lab=D2}
N 700 270 760 270 {lab=D2}
N 760 270 860 270 {lab=D2}
N 900 -140 900 200 {lab=V1}
N 900 200 900 240 {lab=V1}
N 900 200 1100 200 {lab=V1}
N 1100 200 1140 200 {lab=V1}
C {lab_wire.sym} 1100 200 0 0 {name=l10 lab=V1}
N 1140 200 1140 270 {lab=V1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 270 0 0 {name=MN3 model=sg13_lv_nmos spiceprefix=X w=1u l=8u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same size and current as
MN1, no systematic offset} 1190 135 0 0 0.2 0.2 {}
N 1180 300 1180 270 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -370 0 1 {name=MP3 model=sg13_lv_pmos spiceprefix=X w=2u l=1u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirror input} 1100 -325 0 0 0.2 0.2 {}
N 1180 -400 1180 -370 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -370 0 0 {name=MP4 model=sg13_lv_pmos spiceprefix=X w=16u l=1u ng=8 m=1 as=3.64e-12 ad=3.04e-12 ps=2.364e-05 pd=1.904e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {gain of eight lifts
gm2 above gm4} 1440 -285 0 0 0.2 0.2 {}
N 1420 -400 1420 -370 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 270 0 0 {name=MN4 model=sg13_lv_nmos spiceprefix=X w=16u l=8u ng=8 m=1 as=3.64e-12 ad=3.04e-12 ps=2.364e-05 pd=1.904e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sink, eight
bias units} 1440 135 0 0 0.2 0.2 {}
N 1420 300 1420 270 {lab=VSS}
C {lab_pin.sym} 1380 270 0 0 {name=l5 lab=NB}
N 1180 -340 1180 -300 {lab=D3}
N 1180 -300 1180 240 {lab=D3}
N 1180 -300 1300 -300 {lab=D3}
N 1300 -300 1300 -370 {lab=D3}
C {lab_wire.sym} 1300 -300 0 0 {name=l11 lab=D3}
N 1220 -370 1300 -370 {lab=D3}
N 1300 -370 1380 -370 {lab=D3}
N 1420 -340 1420 -300 {lab=V2}
N 1420 -300 1420 200 {lab=V2}
N 1420 200 1420 240 {lab=V2}
T {Wire load} 1560 165 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1560 270 0 0 {name=CW1 model=cparasitic spiceprefix=X C=5f}
T {local} 1575 218 0 0 0.2 0.2 {}
N 1420 200 1560 200 {lab=V2}
N 1560 200 1560 240 {lab=V2}
N 1420 -300 1740 -300 {lab=V2}
N 1740 -300 1740 -370 {lab=V2}
C {lab_wire.sym} 1740 -300 0 0 {name=l12 lab=V2}
N 1740 -300 2120 -300 {lab=V2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -370 0 0 {name=MPO model=sg13_lv_pmos spiceprefix=X w=60u l=0.3u ng=6 m=1 as=1.44e-11 ad=1.14e-11 ps=8.288e-05 pd=6.228e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sources the kick current,
gm near 1 mS} 1800 -285 0 0 0.2 0.2 {}
N 1780 -400 1780 -370 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 270 0 0 {name=MNO model=sg13_lv_nmos spiceprefix=X w=60u l=2u ng=30 m=1 as=1.2e-11 ad=1.14e-11 ps=7.6e-05 pd=7.14e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {45 uA PTAT sink,
thirty bias units} 1800 135 0 0 0.2 0.2 {}
N 1780 300 1780 270 {lab=VSS}
C {lab_pin.sym} 1740 270 0 0 {name=l6 lab=NO}
N 1780 -340 1780 40 {lab=OUT}
N 1780 40 1780 200 {lab=OUT}
N 1780 200 1780 240 {lab=OUT}
N 1780 40 2400 40 {lab=OUT}
N 2400 40 2500 40 {lab=OUT}
T {Wire load} 2400 165 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2400 270 0 0 {name=CW0 model=cparasitic spiceprefix=X C=20f}
T {output device to pin} 2415 218 0 0 0.2 0.2 {}
N 2400 40 2400 240 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -370 0 1 {name=MP5 model=sg13_lv_pmos spiceprefix=X w=2.5u l=0.3u ng=1 m=1 as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {one 24th of MPO,
damping gm4 below gm2} 2140 -385 0 0 0.2 0.2 {}
N 2080 -400 2080 -370 {lab=VDD}
N 2120 -300 2120 -370 {lab=V2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 270 0 1 {name=MN5 model=sg13_lv_nmos spiceprefix=X w=2.5u l=2u ng=5 m=1 as=5.5e-13 ad=5.5e-13 ps=5.2e-06 pd=5.2e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {one 24th of MNO} 2140 200 0 0 0.2 0.2 {}
N 2080 300 2080 270 {lab=VSS}
C {lab_pin.sym} 2120 270 0 1 {name=l7 lab=NO}
N 2080 -340 2080 -100 {lab=VD}
N 2080 -100 2080 240 {lab=VD}
C {sg13g2_pr/cap_cmim.sym} 2240 -160 2 0 {name=CM2 model=cap_cmim spiceprefix=X w=25.8u l=25.8u m=1}
T {Cm2 = 1 pF} 2255 -150 0 0 0.2 0.2 {}
N 2120 -300 2240 -300 {lab=V2}
N 2240 -300 2240 -190 {lab=V2}
N 2240 -130 2240 -100 {lab=VD}
N 2080 -100 2240 -100 {lab=VD}
C {lab_wire.sym} 2240 -100 0 0 {name=l13 lab=VD}
T {Outer Miller capacitor} 1220 340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1100 380 2 1 {name=CM1 model=cap_cmim spiceprefix=X w=25.8u l=25.8u m=1}
T {Cm1 = 1 pF, GBW gm1 / (2 pi Cm1)} 1220 380 0 0 0.2 0.2 {}
N 1100 200 1100 350 {lab=V1}
N 1100 410 1100 440 {lab=OUT}
N 1100 440 1900 440 {lab=OUT}
N 1900 200 1900 440 {lab=OUT}
N 1780 200 1900 200 {lab=OUT}
