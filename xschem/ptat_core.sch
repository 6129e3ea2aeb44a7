v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_core    PTAT core, 1:8 npn13G2 clusters and loop amplifier} -400 -1000 0 0 0.5 0.5 {}
T {Amplifier bias} -60 -880 0 0 0.4 0.4 {}
T {Mirror and Q1 cluster} 180 -880 0 0 0.4 0.4 {}
T {R1 and Q2 cluster} 600 -880 0 0 0.4 0.4 {}
T {PTAT output branch} 1100 -880 0 0 0.4 0.4 {}
T {Cascode amplifier} 1560 -880 0 0 0.4 0.4 {}
T {Loop amplifier input stage} 2100 -880 0 0 0.4 0.4 {}
T {Push-pull second stage} 2640 -880 0 0 0.4 0.4 {}
C {iopin.sym} -400 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 0 0 1 {name=p2 lab=VSS}
C {opin.sym} 1300 -480 0 0 {name=p3 lab=VPTAT}
C {iopin.sym} -400 -700 0 1 {name=p4 lab=VBP}
C {opin.sym} 500 -540 0 0 {name=p5 lab=A}
C {opin.sym} 960 -560 0 0 {name=p6 lab=B}
C {ipin.sym} 2460 -30 0 1 {name=p7 lab=KICK}
C {ipin.sym} -400 -900 0 0 {name=p8 lab=EN}
C {ipin.sym} -400 -940 0 0 {name=p9 lab=ENB}
N -400 -800 20 -800 {lab=VDD}
N 20 -800 220 -800 {lab=VDD}
N 220 -800 420 -800 {lab=VDD}
N 420 -800 640 -800 {lab=VDD}
N 640 -800 840 -800 {lab=VDD}
N 840 -800 1160 -800 {lab=VDD}
N 1160 -800 1580 -800 {lab=VDD}
N 1580 -800 1800 -800 {lab=VDD}
N 1800 -800 2140 -800 {lab=VDD}
N 2140 -800 2360 -800 {lab=VDD}
N 2360 -800 2660 -800 {lab=VDD}
N 2660 -800 3120 -800 {lab=VDD}
N -400 0 20 0 {lab=VSS}
N 20 0 320 0 {lab=VSS}
N 320 0 750 0 {lab=VSS}
N 750 0 1690 0 {lab=VSS}
N 1690 0 2150 0 {lab=VSS}
N 2150 0 2350 0 {lab=VSS}
N 2350 0 2660 0 {lab=VSS}
N 2660 0 3120 0 {lab=VSS}
N -400 -700 -300 -700 {lab=VBP}
N -300 -700 -20 -700 {lab=VBP}
N -20 -700 180 -700 {lab=VBP}
N 180 -700 380 -700 {lab=VBP}
N 380 -700 600 -700 {lab=VBP}
N 600 -700 800 -700 {lab=VBP}
N 800 -700 1120 -700 {lab=VBP}
N 1120 -700 2620 -700 {lab=VBP}
N 2620 -700 3080 -700 {lab=VBP}
N 3080 -700 3360 -700 {lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -770 0 0 {name=M1A model=sg13_lv_pmos spiceprefix=X w=40u l=10u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {unit, |VOV| near 0.15 V,
400 um2 for Vth matching} 240 -690 0 0 0.2 0.2 {}
N 220 -800 220 -770 {lab=VDD}
N 180 -770 180 -700 {lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -770 0 0 {name=M1B model=sg13_lv_pmos spiceprefix=X w=40u l=10u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {M1 second unit} 440 -690 0 0 0.2 0.2 {}
N 420 -800 420 -770 {lab=VDD}
N 380 -770 380 -700 {lab=VBP}
N 220 -740 220 -600 {lab=A}
N 420 -740 420 -600 {lab=A}
N 220 -600 320 -600 {lab=A}
N 320 -600 420 -600 {lab=A}
N 320 -600 320 -540 {lab=A}
N 320 -540 320 -80 {lab=A}
N 320 -80 320 -60 {lab=A}
N 320 -540 440 -540 {lab=A}
N 440 -540 500 -540 {lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -770 0 0 {name=M2A model=sg13_lv_pmos spiceprefix=X w=40u l=10u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {M2 first unit} 660 -690 0 0 0.2 0.2 {}
N 640 -800 640 -770 {lab=VDD}
N 600 -770 600 -700 {lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -770 0 0 {name=M2B model=sg13_lv_pmos spiceprefix=X w=40u l=10u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {M2 second unit} 860 -690 0 0 0.2 0.2 {}
N 840 -800 840 -770 {lab=VDD}
N 800 -770 800 -700 {lab=VBP}
N 640 -740 640 -600 {lab=B}
N 840 -740 840 -600 {lab=B}
N 640 -600 750 -600 {lab=B}
N 750 -600 840 -600 {lab=B}
N 750 -600 750 -560 {lab=B}
N 750 -560 880 -560 {lab=B}
N 880 -560 960 -560 {lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -770 0 0 {name=M3 model=sg13_lv_pmos spiceprefix=X w=40u l=10u ng=4 m=1 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {one unit, I/2 into R2} 1180 -690 0 0 0.2 0.2 {}
N 1160 -800 1160 -770 {lab=VDD}
N 1120 -770 1120 -700 {lab=VBP}
N 1160 -740 1160 -640 {lab=C3}
N 1160 -640 1160 -590 {lab=C3}
N 1160 -640 1300 -640 {lab=C3}
C {lab_wire.sym} 1300 -640 0 0 {name=l8 lab=C3}
N 1500 -420 1540 -420 {lab=A}
C {lab_pin.sym} 1500 -420 0 0 {name=l35 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -770 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=10u l=10u ng=1 m=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {quarter unit, 1 uA PTAT
bias for the amplifiers} 40 -690 0 0 0.2 0.2 {}
N 20 -800 20 -770 {lab=VDD}
N -20 -770 -20 -700 {lab=VBP}
N 20 -740 20 -100 {lab=VBN}
N 20 -100 20 -60 {lab=VBN}
C {sg13g2_pr/npn13G2.sym} 300 -30 0 0 {name=Q1[35:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {36 devices, self-heating
off at 260 nA} 340 -180 0 0 0.2 0.2 {}
N 320 0 320 -30 {lab=VSS}
N 280 -30 280 -80 {lab=A}
N 280 -80 320 -80 {lab=A}
C {sg13g2_pr/npn13G2.sym} 730 -30 0 0 {name=Q2[287:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {288 devices at 33 nA each
keep the leakage bend small} 780 -180 0 0 0.2 0.2 {}
N 750 0 750 -30 {lab=VSS}
N 710 -30 710 -80 {lab=E2}
N 710 -80 750 -80 {lab=E2}
C {sg13g2_pr/npn13G2.sym} 540 -270 0 0 {name=QL[183:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {184 devices in two rings and part of a third, leakage only,
load A like Q2's leakage loads E2,
self-heating off at zero current} 400 -400 0 0 0.2 0.2 {}
N 560 -300 560 -320 {lab=A}
N 500 -320 560 -320 {lab=A}
N 500 -320 500 -270 {lab=A}
N 500 -270 520 -270 {lab=A}
N 500 -270 500 -220 {lab=A}
N 500 -220 560 -220 {lab=A}
N 560 -220 560 -240 {lab=A}
N 460 -270 500 -270 {lab=A}
C {lab_pin.sym} 460 -270 0 0 {name=l40 lab=A}
N 560 -270 600 -270 {lab=VSS}
C {lab_pin.sym} 600 -270 0 1 {name=l41 lab=VSS}
C {sg13g2_pr/rppd.sym} 750 -440 0 1 {name=R1[3:0] model=rppd spiceprefix=X w=1u l=5u b=0 m=1 body=VSS}
T {four core units,
1.36 kOhm each} 780 -460 0 0 0.2 0.2 {}
N 750 -410 750 -370 {bus=true lab=R1N[1:3],R1S}
C {lab_pin.sym} 750 -370 0 0 {name=l6 lab=R1N[1:3],R1S}
N 750 -300 750 -330 {lab=R1S}
C {lab_pin.sym} 750 -330 0 0 {name=l33 lab=R1S}
C {sg13g2_pr/rsil.sym} 750 -270 0 1 {name=RS model=rsil spiceprefix=X w=1u l=47u b=0 m=1 body=VSS}
T {5.7 % of R1 at +3100 ppm/K
cancels the nf(T) bow} 780 -285 0 0 0.2 0.2 {}
N 750 -240 750 -160 {lab=E2}
C {lab_wire.sym} 750 -160 0 0 {name=l7 lab=E2}
N 750 -160 750 -80 {lab=E2}
N 750 -80 750 -60 {lab=E2}
C {sg13g2_pr/rppd.sym} 1160 -340 0 0 {name=R2[36:0] model=rppd spiceprefix=X w=1u l=5u b=0 m=1 body=VSS}
T {37 core units} 1180 -285 0 0 0.2 0.2 {}
N 1160 -310 1160 -270 {bus=true lab=R2N[1:36],VSS}
C {lab_pin.sym} 1160 -270 0 0 {name=l12 lab=R2N[1:36],VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -560 0 1 {name=MC model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 m=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {short channel for a high VGS,
puts GAUX near DA1} 1210 -625 0 0 0.2 0.2 {}
N 1160 -560 1120 -560 {lab=VSS}
C {lab_pin.sym} 1120 -560 0 0 {name=l34 lab=VSS}
N 1200 -560 1300 -560 {lab=GAUX}
C {lab_wire.sym} 1300 -560 0 0 {name=l9 lab=GAUX}
N 1300 -560 1580 -560 {lab=GAUX}
N 1160 -530 1160 -480 {lab=VPTAT}
N 1160 -480 1240 -480 {lab=VPTAT}
N 1240 -480 1300 -480 {lab=VPTAT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -420 0 1 {name=MA1 model=sg13_lv_nmos spiceprefix=X w=2u l=20u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {senses C3, low VGS
keeps the tail saturated} 1830 -385 0 0 0.2 0.2 {}
N 1800 -420 1750 -420 {lab=VSS}
C {lab_pin.sym} 1750 -420 0 0 {name=l16 lab=VSS}
N 1840 -420 1880 -420 {lab=C3}
C {lab_pin.sym} 1880 -420 0 1 {name=l17 lab=C3}
N 1580 -390 1580 -340 {lab=TA}
N 1800 -390 1800 -340 {lab=TA}
N 1580 -340 1690 -340 {lab=TA}
N 1690 -340 1800 -340 {lab=TA}
N 1690 -340 1690 -200 {lab=TA}
C {lab_wire.sym} 1690 -200 0 0 {name=l18 lab=TA}
N 1690 -200 1690 -60 {lab=TA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -420 0 0 {name=MA2 model=sg13_lv_nmos spiceprefix=X w=2u l=20u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MA1} 1600 -370 0 0 0.2 0.2 {}
N 1580 -420 1630 -420 {lab=VSS}
C {lab_pin.sym} 1630 -420 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -770 0 0 {name=MA3 model=sg13_lv_pmos spiceprefix=X w=2.5u l=8u ng=1 m=1 as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long load, its VSG
puts DA1 near GAUX} 1820 -690 0 0 0.2 0.2 {}
N 1800 -800 1800 -770 {lab=VDD}
N 1620 -770 1690 -770 {lab=DA1}
N 1690 -770 1760 -770 {lab=DA1}
N 1690 -770 1690 -720 {lab=DA1}
N 1690 -720 1800 -720 {lab=DA1}
N 1800 -740 1800 -720 {lab=DA1}
N 1800 -720 1800 -600 {lab=DA1}
C {lab_wire.sym} 1800 -600 0 0 {name=l13 lab=DA1}
N 1800 -600 1800 -450 {lab=DA1}
N 1580 -740 1580 -660 {lab=GAUX}
N 1580 -660 1580 -560 {lab=GAUX}
N 1580 -560 1580 -450 {lab=GAUX}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -770 0 1 {name=MA4 model=sg13_lv_pmos spiceprefix=X w=2.5u l=8u ng=1 m=1 as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MA3} 1600 -690 0 0 0.2 0.2 {}
N 1580 -800 1580 -770 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1670 -30 0 0 {name=MA5 model=sg13_lv_nmos spiceprefix=X w=2.5u l=20u ng=1 m=1 as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.25 uA tail, low gm keeps
the crossing below the
Miller zero} 1710 -160 0 0 0.2 0.2 {}
N 1690 0 1690 -30 {lab=VSS}
N 1650 -30 1650 -100 {lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 1690 -600 0 1 {name=CA model=cap_cmim spiceprefix=X w=20u l=20u m=1}
T {Miller capacitor across MC,
splits the GAUX and C3 poles} 1600 -540 0 0 0.2 0.2 {}
N 1580 -660 1690 -660 {lab=GAUX}
N 1690 -660 1690 -630 {lab=GAUX}
C {lab_pin.sym} 1690 -570 0 1 {name=l14 lab=C3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=MN0 model=sg13_lv_nmos spiceprefix=X w=10u l=20u ng=1 m=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bias diode, 1 uA from M4} 40 -170 0 0 0.2 0.2 {}
N 20 0 20 -30 {lab=VSS}
N -20 -30 -20 -100 {lab=VBN}
N -20 -100 20 -100 {lab=VBN}
N 20 -100 170 -100 {lab=VBN}
C {lab_wire.sym} 170 -100 0 0 {name=l2 lab=VBN}
N 170 -100 1650 -100 {lab=VBN}
N 1650 -100 2110 -100 {lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2130 -30 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=6.75u l=20u ng=1 m=1 as=2.295e-12 ad=2.295e-12 ps=1.418e-05 pd=1.418e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.68 uA tail, more gm1
for less input noise} 2010 -310 0 0 0.2 0.2 {}
N 2150 0 2150 -30 {lab=VSS}
N 2110 -30 2110 -100 {lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2370 -30 0 1 {name=MK model=sg13_lv_nmos spiceprefix=X w=0.3u l=10u ng=1 m=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {adds about 2 uA to the tail
while the kick is active, so
the amplifier is not starved} 2270 -310 0 0 0.2 0.2 {}
N 2350 0 2350 -30 {lab=VSS}
N 2390 -30 2460 -30 {lab=KICK}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -420 0 0 {name=ML1 model=sg13_lv_nmos spiceprefix=X w=36u l=36u ng=4 m=1 as=9.54e-12 ad=6.84e-12 ps=5.612e-05 pd=3.752e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {1296 um2, sigma VOS
0.15 mV for the pair} 2160 -535 0 0 0.2 0.2 {}
N 2100 -420 2060 -420 {lab=A}
C {lab_pin.sym} 2060 -420 0 0 {name=l21 lab=A}
N 2140 -420 2190 -420 {lab=VSS}
C {lab_pin.sym} 2190 -420 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -420 0 1 {name=ML2 model=sg13_lv_nmos spiceprefix=X w=36u l=36u ng=4 m=1 as=9.54e-12 ad=6.84e-12 ps=5.612e-05 pd=3.752e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to ML1} 2390 -385 0 0 0.2 0.2 {}
N 2400 -420 2440 -420 {lab=B}
C {lab_pin.sym} 2440 -420 0 1 {name=l23 lab=B}
N 2360 -420 2310 -420 {lab=VSS}
C {lab_pin.sym} 2310 -420 0 0 {name=l24 lab=VSS}
N 2140 -390 2140 -340 {lab=TL}
N 2360 -390 2360 -340 {lab=TL}
N 2140 -340 2250 -340 {lab=TL}
N 2250 -340 2360 -340 {lab=TL}
N 2250 -340 2250 -250 {lab=TL}
C {lab_wire.sym} 2250 -250 0 0 {name=l25 lab=TL}
N 2250 -250 2250 -160 {lab=TL}
N 2150 -160 2250 -160 {lab=TL}
N 2250 -160 2350 -160 {lab=TL}
N 2150 -160 2150 -60 {lab=TL}
N 2350 -160 2350 -60 {lab=TL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -770 0 1 {name=MP5 model=sg13_lv_pmos spiceprefix=X w=16u l=24u ng=1 m=1 as=5.44e-12 ad=5.44e-12 ps=3.268e-05 pd=3.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long load, its low gm
keeps its noise under the
pair's; 35 mV of pair
headroom at slow_cold} 2160 -690 0 0 0.2 0.2 {}
N 2140 -800 2140 -770 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -770 0 0 {name=MP6 model=sg13_lv_pmos spiceprefix=X w=16u l=24u ng=1 m=1 as=5.44e-12 ad=5.44e-12 ps=3.268e-05 pd=3.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MP5} 2380 -690 0 0 0.2 0.2 {}
N 2360 -800 2360 -770 {lab=VDD}
N 2180 -770 2250 -770 {lab=D1}
N 2250 -770 2320 -770 {lab=D1}
N 2250 -770 2250 -720 {lab=D1}
N 2250 -720 2140 -720 {lab=D1}
N 2140 -740 2140 -720 {lab=D1}
N 2140 -720 2140 -560 {lab=D1}
N 2140 -560 2140 -450 {lab=D1}
N 2140 -560 2260 -560 {lab=D1}
C {lab_wire.sym} 2260 -560 0 0 {name=l19 lab=D1}
N 2260 -560 2620 -560 {lab=D1}
N 2360 -740 2360 -480 {lab=X}
N 2360 -480 2360 -450 {lab=X}
N 2360 -480 2560 -480 {lab=X}
C {lab_wire.sym} 2560 -480 0 0 {name=l20 lab=X}
N 2560 -480 2800 -480 {lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -560 0 0 {name=MP7 model=sg13_lv_pmos spiceprefix=X w=22u l=4u ng=2 m=1 as=7.48e-12 ad=4.18e-12 ps=4.536e-05 pd=2.276e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {3 uA, at the loads'
current density} 3140 -510 0 0 0.2 0.2 {}
N 3120 -560 3170 -560 {lab=VDD}
C {lab_pin.sym} 3170 -560 0 1 {name=l31 lab=VDD}
N 3120 -530 3120 -400 {lab=VBP}
N 3120 -400 3120 -180 {lab=VBP}
N 3120 -180 3120 -60 {lab=VBP}
N 3120 -400 3360 -400 {lab=VBP}
N 3360 -400 3360 -700 {lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -770 0 0 {name=MP8 model=sg13_lv_pmos spiceprefix=X w=20u l=0.5u ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {off with the core, so a
dead core cannot hold
VBP high} 3140 -690 0 0 0.2 0.2 {}
N 3120 -800 3120 -770 {lab=VDD}
N 3080 -770 3080 -700 {lab=VBP}
N 3120 -740 3120 -650 {lab=S7}
C {lab_wire.sym} 3120 -650 0 0 {name=l30 lab=S7}
N 3120 -650 3120 -590 {lab=S7}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -560 0 0 {name=MP9 model=sg13_lv_pmos spiceprefix=X w=22u l=4u ng=2 m=1 as=7.48e-12 ad=4.18e-12 ps=4.536e-05 pd=2.276e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {equal to MP7, so the stage
balances at X = D1} 2440 -625 0 0 0.2 0.2 {}
N 2660 -560 2710 -560 {lab=VDD}
C {lab_pin.sym} 2710 -560 0 1 {name=l28 lab=VDD}
N 2660 -530 2660 -400 {lab=D9}
C {lab_wire.sym} 2660 -400 0 0 {name=l29 lab=D9}
N 2660 -400 2660 -100 {lab=D9}
N 2660 -100 2660 -60 {lab=D9}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -770 0 0 {name=MP10 model=sg13_lv_pmos spiceprefix=X w=20u l=0.5u ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {equal to MP8, keeps
both sides alike} 2680 -690 0 0 0.2 0.2 {}
N 2660 -800 2660 -770 {lab=VDD}
N 2620 -770 2620 -700 {lab=VBP}
N 2660 -740 2660 -650 {lab=S9}
C {lab_wire.sym} 2660 -650 0 0 {name=l27 lab=S9}
N 2660 -650 2660 -590 {lab=S9}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -30 0 1 {name=MN9 model=sg13_lv_nmos spiceprefix=X w=4u l=8u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sink mirror, follows stage
one and not VBP} 2480 -210 0 0 0.2 0.2 {}
N 2660 0 2660 -30 {lab=VSS}
N 2700 -30 2720 -30 {lab=D9}
N 2720 -30 3080 -30 {lab=D9}
N 2720 -30 2720 -100 {lab=D9}
N 2720 -100 2660 -100 {lab=D9}
T {Miller compensation} 2820 -465 0 0 0.3 0.3 {}
N 2800 -480 2800 -560 {lab=X}
N 2800 -560 3080 -560 {lab=X}
N 2800 -480 2800 -360 {lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -30 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=4u l=8u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MN9} 3140 -150 0 0 0.2 0.2 {}
N 3120 0 3120 -30 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 -330 0 0 {name=CC model=cap_cmim spiceprefix=X w=74.9u l=74.9u m=1}
T {Miller capacitor, 8.4 pF,
the kit's largest MIM; one
device, as a split CC stalled
the -40 C operating point} 2900 -355 0 0 0.2 0.2 {}
N 2800 -300 2800 -285 {lab=CZ}
C {lab_wire.sym} 2800 -285 0 0 {name=l32 lab=CZ}
N 2800 -285 2800 -270 {lab=CZ}
C {sg13g2_pr/rppd.sym} 2800 -240 0 0 {name=RZ model=rppd spiceprefix=X w=1u l=30u b=4 m=1 body=VSS}
T {nulling resistor, 40 kOhm,
puts the Miller zero in
the left half-plane} 2900 -275 0 0 0.2 0.2 {}
N 2800 -210 2800 -180 {lab=VBP}
N 2800 -180 3120 -180 {lab=VBP}
N 750 -470 750 -510 {bus=true lab=B,R1N[1:3]}
C {lab_pin.sym} 750 -510 0 0 {name=l5 lab=B,R1N[1:3]}
N 1160 -370 1160 -410 {bus=true lab=VPTAT,R2N[1:36]}
C {lab_pin.sym} 1160 -410 0 0 {name=l11 lab=VPTAT,R2N[1:36]}
N 1240 -480 1240 -430 {lab=VPTAT}
C {sg13g2_pr/cap_cmim.sym} 1240 -400 0 0 {name=CF[2:0] model=cap_cmim spiceprefix=X w=51u l=86u m=1}
T {20 pF in three, with R2 a
pole near 130 kHz filters the
core's noise, 1.2 us of delay} 1270 -440 0 0 0.2 0.2 {}
N 1240 -370 1240 -350 {lab=VSS}
C {lab_pin.sym} 1240 -350 0 0 {name=l101 lab=VSS}
T {Power-down} 3440 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -770 0 0 {name=MPEN model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.5u ng=1 m=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {takes 25 pF of VBP to VDD
in well under 1 us; its
leakage goes into the loop} 3540 -690 0 0 0.2 0.2 {}
N 3520 -820 3520 -770 {lab=VDD}
C {lab_pin.sym} 3520 -820 0 0 {name=l102 lab=VDD}
N 3520 -740 3520 -700 {lab=VBP}
C {lab_pin.sym} 3520 -700 0 0 {name=l103 lab=VBP}
N 3480 -770 3440 -770 {lab=EN}
C {lab_pin.sym} 3440 -770 0 0 {name=l104 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 -770 0 0 {name=MPX model=sg13_lv_pmos spiceprefix=X w=1.5u l=2u ng=1 m=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds X high, so MP7 is
off at wake-up; long, as
its leakage into X is offset} 3800 -690 0 0 0.2 0.2 {}
N 3780 -820 3780 -770 {lab=VDD}
C {lab_pin.sym} 3780 -820 0 0 {name=l105 lab=VDD}
N 3780 -740 3780 -700 {lab=X}
C {lab_pin.sym} 3780 -700 0 0 {name=l106 lab=X}
N 3740 -770 3700 -770 {lab=EN}
C {lab_pin.sym} 3700 -770 0 0 {name=l107 lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -130 0 0 {name=MNEN model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {stops both tails} 3540 -60 0 0 0.2 0.2 {}
N 3520 -160 3520 -200 {lab=VBN}
C {lab_pin.sym} 3520 -200 0 0 {name=l108 lab=VBN}
N 3520 -130 3520 -80 {lab=VSS}
C {lab_pin.sym} 3520 -80 0 0 {name=l109 lab=VSS}
N 3480 -130 3440 -130 {lab=ENB}
C {lab_pin.sym} 3440 -130 0 0 {name=l110 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 -130 0 0 {name=MND model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {stops the sink mirror} 3800 -60 0 0 0.2 0.2 {}
N 3780 -160 3780 -200 {lab=D9}
C {lab_pin.sym} 3780 -200 0 0 {name=l111 lab=D9}
N 3780 -130 3780 -80 {lab=VSS}
C {lab_pin.sym} 3780 -80 0 0 {name=l112 lab=VSS}
N 3740 -130 3700 -130 {lab=ENB}
C {lab_pin.sym} 3700 -130 0 0 {name=l113 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 -770 0 0 {name=MPD model=sg13_lv_pmos spiceprefix=X w=1.5u l=2u ng=1 m=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {turns MP5, MP6 and MP9 off,
so MP10 leaks through a stack} 4060 -690 0 0 0.2 0.2 {}
N 4040 -820 4040 -770 {lab=VDD}
C {lab_pin.sym} 4040 -820 0 0 {name=l120 lab=VDD}
N 4040 -740 4040 -700 {lab=D1}
C {lab_pin.sym} 4040 -700 0 0 {name=l121 lab=D1}
N 4000 -770 3960 -770 {lab=EN}
C {lab_pin.sym} 3960 -770 0 0 {name=l122 lab=EN}
