v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup    PTAT core start-up, released by the core itself} -300 -820 0 0 0.5 0.5 {}
T {Core bias} -60 -720 0 0 0.4 0.4 {}
T {Dead-core detector} 240 -720 0 0 0.4 0.4 {}
T {VBP pull-down} 480 -720 0 0 0.4 0.4 {}
T {Kick comparator} 760 -720 0 0 0.4 0.4 {}
T {Kick while K or DEAD} 1260 -720 0 0 0.4 0.4 {}
T {Output inverter} 1640 -720 0 0 0.4 0.4 {}
C {iopin.sym} -300 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 0 0 1 {name=p2 lab=VSS}
C {iopin.sym} -300 -540 0 1 {name=p3 lab=VBP}
C {ipin.sym} 720 -300 0 0 {name=p4 lab=A}
C {ipin.sym} 1160 -300 0 1 {name=p5 lab=B}
C {opin.sym} 1860 -300 0 0 {name=p6 lab=KICK}
C {ipin.sym} -300 -740 0 0 {name=p8 lab=EN}
C {ipin.sym} -300 -780 0 0 {name=p9 lab=ENB}
N -300 -640 20 -640 {lab=VDD}
N 20 -640 320 -640 {lab=VDD}
N 320 -640 820 -640 {lab=VDD}
N 820 -640 1040 -640 {lab=VDD}
N 1040 -640 1320 -640 {lab=VDD}
N 1320 -640 1420 -640 {lab=VDD}
N 1420 -640 1720 -640 {lab=VDD}
N -300 0 20 0 {lab=VSS}
N 20 0 320 0 {lab=VSS}
N 320 0 420 0 {lab=VSS}
N 420 0 930 0 {lab=VSS}
N 930 0 1320 0 {lab=VSS}
N 1320 0 1500 0 {lab=VSS}
N 1500 0 1720 0 {lab=VSS}
N -300 -540 -20 -540 {lab=VBP}
N -20 -540 520 -540 {lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -610 0 0 {name=MS6 model=sg13_lv_pmos spiceprefix=X w=2.5u l=10u ng=1 m=1 as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {one 16th of a mirror unit} 40 -530 0 0 0.2 0.2 {}
N 20 -640 20 -610 {lab=VDD}
N -20 -610 -20 -540 {lab=VBP}
N 20 -580 20 -100 {lab=VBS}
N 20 -100 20 -60 {lab=VBS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=MS7 model=sg13_lv_nmos spiceprefix=X w=2u l=8u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bias diode} 40 -170 0 0 0.2 0.2 {}
N 20 0 20 -30 {lab=VSS}
N -20 -30 -20 -100 {lab=VBS}
N -20 -100 20 -100 {lab=VBS}
N 20 -100 120 -100 {lab=VBS}
C {lab_wire.sym} 120 -100 0 0 {name=l1 lab=VBS}
N 120 -100 280 -100 {lab=VBS}
N 280 -100 890 -100 {lab=VBS}
N 890 -100 1280 -100 {lab=VBS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -610 0 0 {name=MDU model=sg13_lv_pmos spiceprefix=X w=0.15u l=40u ng=1 m=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak pull-up, 60 nA} 340 -640 0 0 0.2 0.2 {}
N 320 -640 320 -610 {lab=VDD}
N 280 -610 240 -610 {lab=VSS}
C {lab_pin.sym} 240 -610 0 0 {name=l2 lab=VSS}
N 320 -580 320 -520 {lab=DU}
C {lab_wire.sym} 320 -520 3 0 {name=l17 lab=DU}
N 320 -520 320 -500 {lab=DU}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -470 0 0 {name=MDE model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cut while off} 340 -430 0 0 0.2 0.2 {}
N 280 -470 240 -470 {lab=ENB}
C {lab_pin.sym} 240 -470 0 0 {name=l13 lab=ENB}
N 320 -470 360 -470 {lab=VDD}
C {lab_pin.sym} 360 -470 0 1 {name=l14 lab=VDD}
N 320 -440 320 -380 {lab=DEAD}
N 320 -380 320 -60 {lab=DEAD}
N 320 -380 400 -380 {lab=DEAD}
C {lab_wire.sym} 400 -380 0 0 {name=l3 lab=DEAD}
N 400 -380 420 -380 {lab=DEAD}
N 420 -380 480 -380 {lab=DEAD}
N 420 -380 420 -60 {lab=DEAD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -30 0 0 {name=MDX model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {held low while off} 440 -120 0 0 0.2 0.2 {}
N 380 -30 360 -30 {lab=ENB}
C {lab_pin.sym} 360 -30 0 0 {name=l15 lab=ENB}
N 420 0 420 -30 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -30 0 0 {name=MDN model=sg13_lv_nmos spiceprefix=X w=2u l=2u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {wins once the core
conducts a few percent} 340 -200 0 0 0.2 0.2 {}
N 320 0 320 -30 {lab=VSS}
N 280 -30 280 -100 {lab=VBS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MS1 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {16 um2, sigma 1.4 mV for
the pair, inside the 9 mV
threshold} 840 -500 0 0 0.2 0.2 {}
N 720 -300 780 -300 {lab=A}
N 820 -300 870 -300 {lab=VSS}
C {lab_pin.sym} 870 -300 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -300 0 1 {name=MS2 model=sg13_lv_nmos spiceprefix=X w=5.2u l=4u ng=1 m=1 as=1.768e-12 ad=1.768e-12 ps=1.108e-05 pd=1.108e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {1.3 times MS1, trips at
VB - VA = -nUT ln 1.3,
84 % of the core current} 1060 -250 0 0 0.2 0.2 {}
N 1080 -300 1160 -300 {lab=B}
N 1040 -300 990 -300 {lab=VSS}
C {lab_pin.sym} 990 -300 0 0 {name=l7 lab=VSS}
N 1040 -580 1040 -450 {lab=K}
N 1040 -450 1040 -330 {lab=K}
N 820 -270 820 -220 {lab=ST}
N 1040 -270 1040 -220 {lab=ST}
N 820 -220 930 -220 {lab=ST}
N 930 -220 1040 -220 {lab=ST}
N 930 -220 930 -160 {lab=ST}
C {lab_wire.sym} 930 -160 0 0 {name=l8 lab=ST}
N 930 -160 930 -60 {lab=ST}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -610 0 1 {name=MS3 model=sg13_lv_pmos spiceprefix=X w=2u l=4u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirror load} 840 -545 0 0 0.2 0.2 {}
N 820 -640 820 -610 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -610 0 0 {name=MS4 model=sg13_lv_pmos spiceprefix=X w=2u l=4u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MS3} 1060 -545 0 0 0.2 0.2 {}
N 1040 -640 1040 -610 {lab=VDD}
N 860 -610 930 -610 {lab=SD}
N 930 -610 1000 -610 {lab=SD}
N 930 -610 930 -560 {lab=SD}
N 930 -560 820 -560 {lab=SD}
N 820 -580 820 -560 {lab=SD}
N 820 -560 820 -400 {lab=SD}
C {lab_wire.sym} 820 -400 0 0 {name=l5 lab=SD}
N 820 -400 820 -330 {lab=SD}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 -30 0 0 {name=MS5 model=sg13_lv_nmos spiceprefix=X w=4u l=8u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail, 0.5 uA for a
short release delay} 950 -170 0 0 0.2 0.2 {}
N 930 0 930 -30 {lab=VSS}
N 890 -30 890 -100 {lab=VBS}
N 1040 -450 1140 -450 {lab=K}
C {lab_wire.sym} 1140 -450 0 0 {name=l9 lab=K}
N 1140 -450 1200 -450 {lab=K}
N 1200 -450 1200 -610 {lab=K}
N 1200 -610 1280 -610 {lab=K}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -610 0 0 {name=MPK model=sg13_lv_pmos spiceprefix=X w=0.5u l=2u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {K swings between the
tail node and VDD} 1220 -530 0 0 0.2 0.2 {}
N 1320 -640 1320 -610 {lab=VDD}
N 1320 -580 1320 -300 {lab=KB}
N 1320 -300 1320 -160 {lab=KB}
N 1320 -160 1320 -60 {lab=KB}
N 1320 -160 1500 -160 {lab=KB}
N 1500 -160 1500 -60 {lab=KB}
N 1320 -300 1420 -300 {lab=KB}
N 1420 -300 1440 -300 {lab=KB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -610 0 0 {name=MKE model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {no kick while off} 1440 -560 0 0 0.2 0.2 {}
N 1420 -640 1420 -610 {lab=VDD}
N 1380 -610 1360 -610 {lab=EN}
C {lab_pin.sym} 1360 -610 0 0 {name=l16 lab=EN}
N 1420 -580 1420 -300 {lab=KB}
C {lab_wire.sym} 1440 -300 0 0 {name=l11 lab=KB}
N 1440 -300 1680 -300 {lab=KB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -30 0 0 {name=MNK model=sg13_lv_nmos spiceprefix=X w=1u l=8u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sink from the core bias} 1340 -250 0 0 0.2 0.2 {}
N 1320 0 1320 -30 {lab=VSS}
N 1280 -30 1280 -100 {lab=VBS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -30 0 1 {name=MND model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {overrides MPK with
the core dead} 1520 -250 0 0 0.2 0.2 {}
N 1500 0 1500 -30 {lab=VSS}
N 1540 -30 1580 -30 {lab=DEAD}
C {lab_pin.sym} 1580 -30 0 1 {name=l12 lab=DEAD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -610 0 0 {name=MIP model=sg13_lv_pmos spiceprefix=X w=0.5u l=1u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {output inverter} 1740 -530 0 0 0.2 0.2 {}
N 1720 -640 1720 -610 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -30 0 0 {name=MIN model=sg13_lv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {output inverter} 1740 -170 0 0 0.2 0.2 {}
N 1720 0 1720 -30 {lab=VSS}
N 1680 -610 1680 -300 {lab=KB}
N 1680 -300 1680 -30 {lab=KB}
N 1720 -580 1720 -300 {lab=KICK}
N 1720 -300 1720 -60 {lab=KICK}
N 1720 -300 1860 -300 {lab=KICK}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -380 0 0 {name=MD model=sg13_lv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tens of uA, moves the 25 pF
of VBP by 0.5 V within
a microsecond} 540 -510 0 0 0.2 0.2 {}
N 520 -540 520 -410 {lab=VBP}
N 520 -350 520 -380 {lab=VSS}
N 520 -350 520 -320 {lab=VSS}
C {lab_pin.sym} 520 -320 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1140 -390 0 0 {name=CW0 model=cparasitic spiceprefix=X C=5f}
T {Wire load} 1220 -425 0 0 0.3 0.3 {}
T {local wiring} 1220 -385 0 0 0.2 0.2 {}
N 1140 -450 1140 -420 {lab=K}
C {lab_pin.sym} 1140 -360 0 0 {name=l10 lab=VSS}
