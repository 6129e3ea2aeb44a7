v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dfc_buffer    three-stage DFC output buffer} -160 -640 0 0 0.5 0.5 {}
T {Bias from VBP} -160 -480 0 0 0.4 0.4 {}
T {Input pair and mirror} 560 -480 0 0 0.4 0.4 {}
T {Non-inverting second stage} 1100 -480 0 0 0.4 0.4 {}
T {NMOS drive} 1540 -480 0 0 0.4 0.4 {}
T {Push-pull output} 1860 -480 0 0 0.4 0.4 {}
T {DFC stage} 2200 -480 0 0 0.4 0.4 {}
T {Power-down} 2800 -480 0 0 0.4 0.4 {}
C {iopin.sym} -160 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} 560 -100 0 0 {name=p3 lab=INP}
C {ipin.sym} 560 -170 0 0 {name=p4 lab=INN}
C {opin.sym} 2660 40 0 0 {name=p5 lab=OUT}
C {ipin.sym} -160 -300 0 0 {name=p6 lab=VBP}
C {ipin.sym} -160 -540 0 0 {name=p8 lab=EN}
C {ipin.sym} -160 -580 0 0 {name=p9 lab=ENB}
N -160 -400 20 -400 {lab=VDD}
N 20 -400 780 -400 {lab=VDD}
N 780 -400 1180 -400 {lab=VDD}
N 1180 -400 1420 -400 {lab=VDD}
N 1420 -400 1600 -400 {lab=VDD}
N 1600 -400 1940 -400 {lab=VDD}
N 1940 -400 2240 -400 {lab=VDD}
N 2240 -400 2860 -400 {lab=VDD}
N -160 300 20 300 {lab=VSS}
N 20 300 160 300 {lab=VSS}
N 160 300 660 300 {lab=VSS}
N 660 300 900 300 {lab=VSS}
N 900 300 1180 300 {lab=VSS}
N 1180 300 1420 300 {lab=VSS}
N 1420 300 1490 300 {lab=VSS}
N 1490 300 1600 300 {lab=VSS}
N 1600 300 1940 300 {lab=VSS}
N 1940 300 2240 300 {lab=VSS}
N 2240 300 2560 300 {lab=VSS}
N 2560 300 3000 300 {lab=VSS}
N 3000 300 3140 300 {lab=VSS}
N 3140 300 3280 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -370 0 0 {name=MB model=sg13_lv_pmos spiceprefix=X w=6.7u l=5u ng=1 m=1 as=2.278e-12 ad=2.278e-12 ps=1.408e-05 pd=1.408e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {1.6 uA PTAT
into NB} 40 -285 0 0 0.2 0.2 {}
N 20 -400 20 -370 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 270 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X w=2u l=8u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long, so the sinks track
it at 0.8 V drain} 40 135 0 0 0.2 0.2 {}
N 20 300 20 270 {lab=VSS}
N -160 -300 -20 -300 {lab=VBP}
N -20 -300 -20 -370 {lab=VBP}
N -20 -300 740 -300 {lab=VBP}
N 740 -300 740 -370 {lab=VBP}
N 20 -340 20 0 {lab=NB}
N 20 0 20 200 {lab=NB}
N 20 200 20 240 {lab=NB}
N -20 200 20 200 {lab=NB}
N -20 200 -20 270 {lab=NB}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=NB}
C {sg13g2_pr/cap_cmim.sym} 160 150 0 0 {name=CNB model=cap_cmim spiceprefix=X w=36u l=36u m=1}
T {1.9 pF puts the NB pole
near 0.8 MHz, so the
mirror noise of MB and
MNB stays off VOUT} 180 40 0 0 0.2 0.2 {}
N 20 60 160 60 {lab=NB}
N 160 60 160 120 {lab=NB}
N 160 180 160 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -370 0 0 {name=MT model=sg13_lv_pmos spiceprefix=X w=26.8u l=5u ng=4 m=1 as=7.102e-12 ad=5.092e-12 ps=4.232e-05 pd=2.832e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {four thirds of a mirror unit
at half its length, PTAT
tail near 6.4 uA} 800 -330 0 0 0.2 0.2 {}
N 780 -400 780 -370 {lab=VDD}
N 780 -340 780 -240 {lab=TAIL}
N 660 -240 780 -240 {lab=TAIL}
N 780 -240 900 -240 {lab=TAIL}
N 660 -240 660 -200 {lab=TAIL}
N 900 -240 900 -200 {lab=TAIL}
C {lab_wire.sym} 900 -240 0 0 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -170 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=40u l=3u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MP1} 670 -88 0 0 0.2 0.2 {}
N 560 -170 620 -170 {lab=INN}
N 660 -170 740 -170 {lab=VDD}
C {lab_pin.sym} 740 -170 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -170 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=40u l=3u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {120 um2, weak inversion,
gm1 near 60 uS; well at
VDD lifts VSG for drain
headroom} 910 -125 0 0 0.2 0.2 {}
N 560 -100 820 -100 {lab=INP}
N 820 -100 820 -170 {lab=INP}
N 820 -170 860 -170 {lab=INP}
N 900 -170 980 -170 {lab=VDD}
C {lab_pin.sym} 980 -170 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 270 0 1 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=6u l=8u ng=2 m=1 as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MN1} 560 150 0 0 0.2 0.2 {}
N 660 300 660 270 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 270 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=6u l=8u ng=2 m=1 as=2.04e-12 ad=1.14e-12 ps=1.336e-05 pd=6.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {48 um2: VGS low enough that MP1
keeps 0.35 V of VDS at 125 C, 1.08 V} 910 135 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 270 0 0 {name=MN3 model=sg13_lv_nmos spiceprefix=X w=12u l=8u ng=4 m=1 as=3.18e-12 ad=2.28e-12 ps=2.012e-05 pd=1.352e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {two units of MN1 at twice
its current, no systematic
offset} 1190 135 0 0 0.2 0.2 {}
N 1180 300 1180 270 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -370 0 1 {name=MP3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=2 m=1 as=3.4e-13 ad=1.9e-13 ps=3.36e-06 pd=1.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirror input, short: the D3
pole must sit far above the
inner loop's 20 MHz pair} 1000 -335 0 0 0.2 0.2 {}
N 1180 -400 1180 -370 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -370 0 0 {name=MP4 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.5u ng=3 m=1 as=3.6e-13 ad=3.6e-13 ps=3.44e-06 pd=3.44e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {gain of 1.5 keeps
gm2 above gm4} 1440 -285 0 0 0.2 0.2 {}
N 1420 -400 1420 -370 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 270 0 0 {name=MN4 model=sg13_lv_nmos spiceprefix=X w=12u l=8u ng=6 m=1 as=2.88e-12 ad=2.28e-12 ps=1.888e-05 pd=1.428e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sink, six
bias units} 1300 135 0 0 0.2 0.2 {}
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
T {Wire load} 1450 330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1490 270 0 0 {name=CW1 model=cparasitic spiceprefix=X C=5f}
N 1420 200 1490 200 {lab=V2}
N 1490 200 1490 240 {lab=V2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -370 0 0 {name=MP6 model=sg13_lv_pmos spiceprefix=X w=0.25u l=0.5u ng=1 m=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {a quarter of MP3
follows the stage
two current} 1620 -285 0 0 0.2 0.2 {}
N 1600 -400 1600 -370 {lab=VDD}
C {lab_pin.sym} 1560 -370 0 0 {name=l14 lab=D3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 270 0 0 {name=MN6 model=sg13_lv_nmos spiceprefix=X w=5.5u l=0.5u ng=1 m=1 as=1.87e-12 ad=1.87e-12 ps=1.168e-05 pd=1.168e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {MNO runs at about
ten times this leg,
19 uA at 25 C} 1620 135 0 0 0.2 0.2 {}
N 1600 300 1600 270 {lab=VSS}
N 1600 -340 1600 0 {lab=VN}
N 1600 0 1600 200 {lab=VN}
N 1600 200 1600 240 {lab=VN}
N 1560 200 1600 200 {lab=VN}
N 1560 200 1560 270 {lab=VN}
C {lab_pin.sym} 1600 0 0 1 {name=l15 lab=VN}
N 1420 -300 1900 -300 {lab=V2}
N 1900 -300 1900 -370 {lab=V2}
C {lab_wire.sym} 1900 -300 0 0 {name=l12 lab=V2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -370 0 0 {name=MPO model=sg13_lv_pmos spiceprefix=X w=60u l=0.3u ng=6 m=1 as=1.44e-11 ad=1.14e-11 ps=8.288e-05 pd=6.228e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sources the kick current,
weak inversion at 23 uA} 1960 -285 0 0 0.2 0.2 {}
N 1940 -400 1940 -370 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 270 0 0 {name=MNO model=sg13_lv_nmos spiceprefix=X w=40u l=0.5u ng=8 m=1 as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sink driven from MN6;
its gm adds to MPO's,
gmL near 1 mS} 1960 135 0 0 0.2 0.2 {}
N 1940 300 1940 270 {lab=VSS}
C {lab_pin.sym} 1900 270 0 0 {name=l6 lab=VN}
N 1940 -340 1940 40 {lab=OUT}
N 1940 40 1940 200 {lab=OUT}
N 1940 200 1940 240 {lab=OUT}
N 1940 40 2560 40 {lab=OUT}
N 2560 40 2660 40 {lab=OUT}
T {Wire load} 2560 165 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2560 270 0 0 {name=CW0 model=cparasitic spiceprefix=X C=20f}
T {output device to pin} 2575 218 0 0 0.2 0.2 {}
N 2560 40 2560 240 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -370 0 1 {name=MP5 model=sg13_lv_pmos spiceprefix=X w=2u l=0.3u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {one 30th of MPO; gm4
damps the inner pole
pair at fast_cold and
stays low for the
margin at fast_hot} 2300 -385 0 0 0.2 0.2 {}
N 2240 -400 2240 -370 {lab=VDD}
N 1900 -300 2280 -300 {lab=V2}
N 2280 -300 2280 -370 {lab=V2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 270 0 1 {name=MN5 model=sg13_lv_nmos spiceprefix=X w=1.4u l=0.5u ng=1 m=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {one 29th of MNO} 2300 200 0 0 0.2 0.2 {}
N 2240 300 2240 270 {lab=VSS}
C {lab_pin.sym} 2280 270 0 1 {name=l7 lab=VN}
N 2240 -340 2240 -100 {lab=VD}
N 2240 -100 2240 240 {lab=VD}
C {sg13g2_pr/cap_cmim.sym} 2400 -160 2 0 {name=CM2 model=cap_cmim spiceprefix=X w=41u l=41u m=1}
T {Cm2 = Cm1 = 2.5 pF} 2415 -150 0 0 0.2 0.2 {}
N 2280 -300 2400 -300 {lab=V2}
N 2400 -300 2400 -190 {lab=V2}
N 2400 -130 2400 -100 {lab=VD}
N 2240 -100 2400 -100 {lab=VD}
C {lab_wire.sym} 2400 -100 0 0 {name=l13 lab=VD}
T {Outer Miller capacitor} 1220 340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1100 380 2 1 {name=CM1 model=cap_cmim spiceprefix=X w=41u l=41u m=1}
T {Cm1 = 2.5 pF, GBW gm1 / (2 pi Cm1)} 1220 380 0 0 0.2 0.2 {}
N 1100 200 1100 350 {lab=V1}
N 1100 410 1100 440 {lab=OUT}
N 1100 440 2060 440 {lab=OUT}
N 2060 200 2060 440 {lab=OUT}
N 1940 200 2060 200 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -370 0 0 {name=MSV2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pulls V2 to VDD and MPO
off; 0.5 um long, so it
leaks nothing into V2
at fast_hot} 2880 -385 0 0 0.2 0.2 {}
N 2860 -400 2860 -370 {lab=VDD}
C {lab_pin.sym} 2820 -370 0 0 {name=l16 lab=EN}
N 2860 -340 2860 -300 {lab=V2}
C {lab_pin.sym} 2860 -300 0 1 {name=l17 lab=V2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 270 0 0 {name=MSNB model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sinks the 1.6 uA of MB
until VBP is at VDD, and
empties CNB} 2800 60 0 0 0.2 0.2 {}
N 3000 300 3000 270 {lab=VSS}
C {lab_pin.sym} 2960 270 0 0 {name=l18 lab=ENB}
N 3000 240 3000 200 {lab=NB}
C {lab_pin.sym} 3000 200 0 1 {name=l19 lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 270 0 0 {name=MSVN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds MNO
and MN5 off} 3090 150 0 0 0.2 0.2 {}
N 3140 300 3140 270 {lab=VSS}
C {lab_pin.sym} 3100 270 0 0 {name=l20 lab=ENB}
N 3140 240 3140 200 {lab=VN}
C {lab_pin.sym} 3140 200 0 1 {name=l21 lab=VN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 270 0 0 {name=MSO model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {about 5 kohm, so 14 pF
falls to 5 mV in 1 us;
0.5 um long to keep its
leakage low at 125 C} 3300 135 0 0 0.2 0.2 {}
N 3280 300 3280 270 {lab=VSS}
C {lab_pin.sym} 3240 270 0 0 {name=l22 lab=ENB}
N 3280 240 3280 200 {lab=OUT}
C {lab_pin.sym} 3280 200 0 1 {name=l23 lab=OUT}
