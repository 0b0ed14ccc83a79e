v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sign-magnitude offset dac on 1 uA units, with the i0 source} -800 -660 0 0 0.4 0.4 {}
T {i0 source, 10 units, 10 uA into the pass source on its own port} -360 -390 0 0 0.2 0.2 {}
T {i0 halved in the 400 mA range with the sink in khasm_pass: its drift and noise} -360 -640 0 0 0.2 0.2 {}
T {read 4 times larger through 2 kohm; units 5 to 9 leave through msi} -360 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -450 0 0 {name=MPI[9:5] L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -480 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} -80 -420 0 1 {name=l201 lab=IH}
C {lab_pin.sym} -80 -450 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} -120 -450 0 0 {name=l203 lab=IB_DACN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -450 0 0 {name=MSI L=0.35 W=2.5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -450 0 0 {name=l204 lab=RSEL}
C {lab_pin.sym} 120 -480 0 1 {name=l205 lab=IH}
C {lab_pin.sym} 120 -450 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 120 -420 0 1 {name=l207 lab=I0}
T {lvt, 0.5 um a unit, conducts with x4 at 1.07 V} 40 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -450 0 0 {name=MDI L=0.35 W=2.5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -450 0 0 {name=l208 lab=RSEL_B}
C {lab_pin.sym} 320 -480 0 1 {name=l209 lab=IH}
C {lab_pin.sym} 320 -450 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 320 -420 0 1 {name=l211 lab=DUMP}
T {steered to the dump in the 400 mA range. Left open, units 5 to 9 fell} 240 -560 0 0 0.2 0.2 {}
T {into triode and their channel charge moved ib_dacn by 10 mV for 500 ns} 240 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -450 0 0 {name=MRP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -450 0 0 {name=l212 lab=RSEL}
C {lab_pin.sym} 520 -480 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 520 -450 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 520 -420 0 1 {name=l215 lab=RSEL_B}
C {sky130_fd_pr/nfet_01v8.sym} 700 -450 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -450 0 0 {name=l216 lab=RSEL}
C {lab_pin.sym} 720 -480 0 1 {name=l217 lab=RSEL_B}
C {lab_pin.sym} 720 -450 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 720 -420 0 1 {name=l219 lab=VSS}
T {range inverter} 480 -380 0 0 0.2 0.2 {}
T {diode of four units at 4 uA for a 1 us slew at power-up} -360 -120 0 0 0.2 0.2 {}
T {source units 20 / 4, 1 uA each in weak to moderate inversion for 0.21 V of headroom} -360 -80 0 0 0.2 0.2 {}
T {80 um2 for 1 % matching} -360 -50 0 0 0.2 0.2 {}
T {one sink unit as the diode, its gate line leaves as nb} -360 410 0 0 0.2 0.2 {}
T {sink units 1 / 8 in strong inversion, 8 um2 for 1 % matching} -360 440 0 0 0.2 0.2 {}
T {sign inverter} -360 620 0 0 0.2 0.2 {}
T {dump for idle sources, two lvt diodes at 1.2 to 1.45 V near the range of x} -360 1000 0 0 0.2 0.2 {}
T {the drains of the sources barely move when a bit switches} -360 1030 0 0 0.2 0.2 {}
T {bit 0, 1 unit a side} 340 -300 0 0 0.3 0.3 {}
T {bit 1, 2 units a side} 1140 -300 0 0 0.3 0.3 {}
T {bit 2, 4 units a side} 1940 -300 0 0 0.3 0.3 {}
T {bit 3, 8 units a side} 2740 -300 0 0 0.3 0.3 {}
T {0.5 um a unit, standard vt for low leakage} 740 -230 0 0 0.2 0.2 {}
T {steers the unit to the dump when off} 740 110 0 0 0.2 0.2 {}
T {lvt, conducts with x at 1.07 V} 740 410 0 0 0.2 0.2 {}
T {gp low turns the source on (sign 1), gn low the sink (sign 0)} 440 700 0 0 0.2 0.2 {}
T {logic at minimum size, the codes are static} 440 730 0 0 0.2 0.2 {}
N -280 -170 -280 -150 {lab=IB_DACN}
N -340 -200 -320 -200 {lab=IB_DACN}
N -340 -200 -340 -150 {lab=IB_DACN}
N -340 -150 -280 -150 {lab=IB_DACN}
N -280 -150 -220 -150 {lab=IB_DACN}
N -280 300 -280 320 {lab=NB}
N -340 350 -320 350 {lab=NB}
N -340 300 -340 350 {lab=NB}
N -340 300 -280 300 {lab=NB}
N -280 300 -220 300 {lab=NB}
N -280 730 -280 760 {lab=SB}
N -280 760 -280 790 {lab=SB}
N -280 760 -220 760 {lab=SB}
N -360 700 -320 700 {lab=OFS4}
N -360 700 -360 760 {lab=OFS4}
N -360 760 -360 820 {lab=OFS4}
N -360 820 -320 820 {lab=OFS4}
N -400 760 -360 760 {lab=OFS4}
N 520 830 520 860 {lab=GP[3..0]}
N 520 860 520 890 {lab=GP[3..0]}
N 520 860 720 860 {lab=GP[3..0]}
N 720 830 720 860 {lab=GP[3..0]}
N 720 860 780 860 {lab=GP[3..0]}
N 520 950 520 980 {lab=GPM[3..0]}
N 520 980 520 1010 {lab=GPM[3..0]}
N 520 980 580 980 {lab=GPM[3..0]}
N 440 800 480 800 {lab=OFS4}
N 440 800 440 860 {lab=OFS4}
N 440 860 440 920 {lab=OFS4}
N 440 920 480 920 {lab=OFS4}
N 400 860 440 860 {lab=OFS4}
N 1220 830 1220 860 {lab=GN[3..0]}
N 1220 860 1220 890 {lab=GN[3..0]}
N 1220 860 1420 860 {lab=GN[3..0]}
N 1420 830 1420 860 {lab=GN[3..0]}
N 1420 860 1480 860 {lab=GN[3..0]}
N 1220 950 1220 980 {lab=GNM[3..0]}
N 1220 980 1220 1010 {lab=GNM[3..0]}
N 1220 980 1280 980 {lab=GNM[3..0]}
N 1140 800 1180 800 {lab=SB}
N 1140 800 1140 860 {lab=SB}
N 1140 860 1140 920 {lab=SB}
N 1140 920 1180 920 {lab=SB}
N 1100 860 1140 860 {lab=SB}
N 1920 830 1920 860 {lab=GPB[3..0]}
N 1920 860 1920 890 {lab=GPB[3..0]}
N 1920 860 1980 860 {lab=GPB[3..0]}
N 1840 800 1880 800 {lab=GP[3..0]}
N 1840 800 1840 860 {lab=GP[3..0]}
N 1840 860 1840 920 {lab=GP[3..0]}
N 1840 920 1880 920 {lab=GP[3..0]}
N 1800 860 1840 860 {lab=GP[3..0]}
C {iopin.sym} -800 -500 0 0 {name=p1 lab=X}
C {iopin.sym} -800 -260 0 0 {name=p7 lab=I0}
C {ipin.sym} -800 -460 0 0 {name=p2 lab=OFS[4..0]}
C {iopin.sym} -800 -420 0 0 {name=p3 lab=VDD}
C {iopin.sym} -800 -380 0 0 {name=p4 lab=VSS}
C {iopin.sym} -800 -340 0 0 {name=p5 lab=NB}
C {ipin.sym} -800 -300 0 0 {name=p6 lab=IB_DACN}
C {ipin.sym} -800 -220 0 0 {name=p8 lab=RSEL}
C {sky130_fd_pr/pfet_01v8.sym} -300 -450 0 0 {name=MPI[4:0] L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -480 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -280 -420 0 1 {name=l2 lab=I0}
C {lab_pin.sym} -280 -450 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -320 -450 0 0 {name=l4 lab=IB_DACN}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MPD[3:0] L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -280 -200 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -220 -150 0 1 {name=l7 lab=IB_DACN}
C {sky130_fd_pr/nfet_01v8.sym} -300 350 0 0 {name=MND L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 380 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -280 350 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -220 300 0 1 {name=l10 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} -300 700 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 670 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -280 700 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 820 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 850 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -280 820 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -220 760 0 1 {name=l15 lab=SB}
C {lab_pin.sym} -400 760 0 0 {name=l16 lab=OFS4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 1100 0 0 {name=MDD1 L=1 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 1070 0 1 {name=l17 lab=DUMP}
C {lab_pin.sym} -280 1130 0 1 {name=l18 lab=DMID}
C {lab_pin.sym} -280 1100 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -320 1100 0 0 {name=l20 lab=DUMP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 1250 0 0 {name=MDD2 L=1 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 1220 0 1 {name=l21 lab=DMID}
C {lab_pin.sym} -280 1280 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -280 1250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -320 1250 0 0 {name=l24 lab=DMID}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MPU0 L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 420 -120 0 1 {name=l26 lab=PD0}
C {lab_pin.sym} 420 -150 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 380 -150 0 0 {name=l28 lab=IB_DACN}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=MNU0 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l29 lab=ND0}
C {lab_pin.sym} 420 380 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 420 350 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 380 350 0 0 {name=l32 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MSP0 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l33 lab=PD0}
C {lab_pin.sym} 720 -120 0 1 {name=l34 lab=X}
C {lab_pin.sym} 720 -150 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 680 -150 0 0 {name=l36 lab=GP0}
C {sky130_fd_pr/pfet_01v8.sym} 700 50 0 0 {name=MDP0 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 20 0 1 {name=l37 lab=PD0}
C {lab_pin.sym} 720 80 0 1 {name=l38 lab=DUMP}
C {lab_pin.sym} 720 50 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 680 50 0 0 {name=l40 lab=GPB0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 350 0 0 {name=MSN0 L=0.35 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 320 0 1 {name=l41 lab=ND0}
C {lab_pin.sym} 720 380 0 1 {name=l42 lab=X}
C {lab_pin.sym} 720 350 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 680 350 0 0 {name=l44 lab=GN0}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MPU1[1:0] L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1220 -120 0 1 {name=l46 lab=PD1}
C {lab_pin.sym} 1220 -150 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1180 -150 0 0 {name=l48 lab=IB_DACN}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=MNU1[1:0] L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l49 lab=ND1}
C {lab_pin.sym} 1220 380 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1220 350 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1180 350 0 0 {name=l52 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=MSP1 L=0.15 W=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l53 lab=PD1}
C {lab_pin.sym} 1520 -120 0 1 {name=l54 lab=X}
C {lab_pin.sym} 1520 -150 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1480 -150 0 0 {name=l56 lab=GP1}
C {sky130_fd_pr/pfet_01v8.sym} 1500 50 0 0 {name=MDP1 L=0.15 W=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 20 0 1 {name=l57 lab=PD1}
C {lab_pin.sym} 1520 80 0 1 {name=l58 lab=DUMP}
C {lab_pin.sym} 1520 50 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1480 50 0 0 {name=l60 lab=GPB1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 350 0 0 {name=MSN1 L=0.35 W=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 320 0 1 {name=l61 lab=ND1}
C {lab_pin.sym} 1520 380 0 1 {name=l62 lab=X}
C {lab_pin.sym} 1520 350 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1480 350 0 0 {name=l64 lab=GN1}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=MPU2[3:0] L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2020 -120 0 1 {name=l66 lab=PD2}
C {lab_pin.sym} 2020 -150 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1980 -150 0 0 {name=l68 lab=IB_DACN}
C {sky130_fd_pr/nfet_01v8.sym} 2000 350 0 0 {name=MNU2[3:0] L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 320 0 1 {name=l69 lab=ND2}
C {lab_pin.sym} 2020 380 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2020 350 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1980 350 0 0 {name=l72 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -150 0 0 {name=MSP2 L=0.15 W=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -180 0 1 {name=l73 lab=PD2}
C {lab_pin.sym} 2320 -120 0 1 {name=l74 lab=X}
C {lab_pin.sym} 2320 -150 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2280 -150 0 0 {name=l76 lab=GP2}
C {sky130_fd_pr/pfet_01v8.sym} 2300 50 0 0 {name=MDP2 L=0.15 W=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 20 0 1 {name=l77 lab=PD2}
C {lab_pin.sym} 2320 80 0 1 {name=l78 lab=DUMP}
C {lab_pin.sym} 2320 50 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2280 50 0 0 {name=l80 lab=GPB2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 350 0 0 {name=MSN2 L=0.35 W=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 320 0 1 {name=l81 lab=ND2}
C {lab_pin.sym} 2320 380 0 1 {name=l82 lab=X}
C {lab_pin.sym} 2320 350 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2280 350 0 0 {name=l84 lab=GN2}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -150 0 0 {name=MPU3[7:0] L=4 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -180 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2820 -120 0 1 {name=l86 lab=PD3}
C {lab_pin.sym} 2820 -150 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2780 -150 0 0 {name=l88 lab=IB_DACN}
C {sky130_fd_pr/nfet_01v8.sym} 2800 350 0 0 {name=MNU3[7:0] L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 320 0 1 {name=l89 lab=ND3}
C {lab_pin.sym} 2820 380 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2820 350 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2780 350 0 0 {name=l92 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -150 0 0 {name=MSP3 L=0.15 W=4 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -180 0 1 {name=l93 lab=PD3}
C {lab_pin.sym} 3120 -120 0 1 {name=l94 lab=X}
C {lab_pin.sym} 3120 -150 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 3080 -150 0 0 {name=l96 lab=GP3}
C {sky130_fd_pr/pfet_01v8.sym} 3100 50 0 0 {name=MDP3 L=0.15 W=4 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 20 0 1 {name=l97 lab=PD3}
C {lab_pin.sym} 3120 80 0 1 {name=l98 lab=DUMP}
C {lab_pin.sym} 3120 50 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 3080 50 0 0 {name=l100 lab=GPB3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 350 0 0 {name=MSN3 L=0.35 W=4 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 320 0 1 {name=l101 lab=ND3}
C {lab_pin.sym} 3120 380 0 1 {name=l102 lab=X}
C {lab_pin.sym} 3120 350 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 3080 350 0 0 {name=l104 lab=GN3}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=XPPA[3:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 520 800 0 1 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=XPPB[3:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 720 800 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 680 800 0 0 {name=l109 lab=OFS[3..0]}
C {sky130_fd_pr/nfet_01v8.sym} 500 920 0 0 {name=XPNA[3:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 920 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1040 0 0 {name=XPNB[3:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 520 1040 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 480 1040 0 0 {name=l113 lab=OFS[3..0]}
C {lab_pin.sym} 780 860 0 1 {name=l114 lab=GP[3..0]}
C {lab_pin.sym} 580 980 0 1 {name=l115 lab=GPM[3..0]}
C {lab_pin.sym} 400 860 0 0 {name=l116 lab=OFS4}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=XNPA[3:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1220 800 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=XNPB[3:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1420 800 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 1380 800 0 0 {name=l121 lab=OFS[3..0]}
C {sky130_fd_pr/nfet_01v8.sym} 1200 920 0 0 {name=XNNA[3:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 920 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=XNNB[3:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1220 1040 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1180 1040 0 0 {name=l125 lab=OFS[3..0]}
C {lab_pin.sym} 1480 860 0 1 {name=l126 lab=GN[3..0]}
C {lab_pin.sym} 1280 980 0 1 {name=l127 lab=GNM[3..0]}
C {lab_pin.sym} 1100 860 0 0 {name=l128 lab=SB}
C {sky130_fd_pr/pfet_01v8.sym} 1900 800 0 0 {name=MIPB[3:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 770 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1920 800 0 1 {name=l130 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 920 0 0 {name=MINB[3:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 950 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1920 920 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1980 860 0 1 {name=l133 lab=GPB[3..0]}
C {lab_pin.sym} 1800 860 0 0 {name=l134 lab=GP[3..0]}
