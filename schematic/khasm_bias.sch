v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=VSS}
C {opin.sym} -500 -320 0 0 {name=p3 lab=IB_OTA}
C {opin.sym} -500 -280 0 0 {name=p4 lab=IB_BUF}
C {opin.sym} -500 -240 0 0 {name=p5 lab=IB_DACP}
C {opin.sym} -500 -200 0 0 {name=p6 lab=IB_DACN}
T {khasm_bias, weak-inversion beta multiplier with current-sensing start-up and a ptat plus ctat dac reference} -560 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=NG}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=PG}
T {l 8 for low clm at 1 ua} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP2 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=PG}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l8 lab=PG}
T {diode, same as mp1} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN1 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=NG}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l12 lab=NG}
T {w/l 4, weak inversion at 1 ua} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MN2 L=4 W=128 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l13 lab=PG}
C {lab_pin.sym} 440 290 0 1 {name=l14 lab=NR}
C {lab_pin.sym} 440 260 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 400 260 0 0 {name=l16 lab=NG}
T {8 fingers of mn1, sets ptat delta vgs} 360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 520 0 0 {name=R1 L=150 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 490 0 1 {name=l17 lab=NR}
C {lab_pin.sym} 420 550 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 400 520 0 0 {name=l19 lab=VSS}
T {74 kohm, 1 ua at 27 c} 360 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MS1 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=lms1t lab=PG}
C {lab_pin.sym} 860 290 0 1 {name=lms1u lab=VSS}
C {lab_pin.sym} 860 260 0 1 {name=lms1b lab=VSS}
C {lab_pin.sym} 820 260 0 0 {name=lms1g lab=KICK}
T {injector, pulls pg low while the core is off} 780 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MS2 L=8 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=lms2t lab=VDD}
C {lab_pin.sym} 1280 30 0 1 {name=lms2u lab=SY}
C {lab_pin.sym} 1280 0 0 1 {name=lms2b lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=lms2g lab=PG}
T {8 fingers of mp1, copies the core current} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 780 0 0 {name=MS9 L=4 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=lms9t lab=SY}
C {lab_pin.sym} 2120 810 0 1 {name=lms9u lab=ST}
C {lab_pin.sym} 2120 780 0 1 {name=lms9b lab=VDD}
C {lab_pin.sym} 2080 780 0 0 {name=lms9g lab=PC}
T {twice mp4, in series with ms2, so st rises once both branches run} 2040 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MS3 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=lms3t lab=ST}
C {lab_pin.sym} 1280 290 0 1 {name=lms3u lab=S1}
C {lab_pin.sym} 1280 260 0 1 {name=lms3b lab=VSS}
C {lab_pin.sym} 1240 260 0 0 {name=lms3g lab=VDD}
T {weak pull-down, l 64 in all} 1200 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=MS4 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=lms4t lab=S1}
C {lab_pin.sym} 1700 290 0 1 {name=lms4u lab=S2}
C {lab_pin.sym} 1700 260 0 1 {name=lms4b lab=VSS}
C {lab_pin.sym} 1660 260 0 0 {name=lms4g lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=MS5 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=lms5t lab=S2}
C {lab_pin.sym} 1700 550 0 1 {name=lms5u lab=S3}
C {lab_pin.sym} 1700 520 0 1 {name=lms5b lab=VSS}
C {lab_pin.sym} 1660 520 0 0 {name=lms5g lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=MS6 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=lms6t lab=S3}
C {lab_pin.sym} 1700 810 0 1 {name=lms6u lab=VSS}
C {lab_pin.sym} 1700 780 0 1 {name=lms6b lab=VSS}
C {lab_pin.sym} 1660 780 0 0 {name=lms6g lab=VDD}
T {0.6 to 1.6 ua over corners} 1620 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MS7 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=lms7t lab=VDD}
C {lab_pin.sym} 860 30 0 1 {name=lms7u lab=KICK}
C {lab_pin.sym} 860 0 0 1 {name=lms7b lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=lms7g lab=ST}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MS8 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=lms8t lab=KICK}
C {lab_pin.sym} 860 550 0 1 {name=lms8u lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=lms8b lab=VSS}
C {lab_pin.sym} 820 520 0 0 {name=lms8g lab=ST}
T {kick high while st is low} 780 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 520 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=lc1t lab=ST}
C {lab_pin.sym} 1260 550 0 1 {name=lc1b lab=VSS}
T {holds st low on a fast ramp} 1200 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP3 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l53 lab=CD}
C {lab_pin.sym} 2120 0 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l55 lab=PG}
T {half of mp1, 0.5 ua into mn5} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MN5 L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l56 lab=CD}
C {lab_pin.sym} 2120 290 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 2080 260 0 0 {name=l59 lab=NA}
T {same as mn1, its vgs is the ctat voltage} 2040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 260 0 0 {name=MN6 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 230 0 1 {name=l60 lab=PC}
C {lab_pin.sym} 2540 290 0 1 {name=l61 lab=NA}
C {lab_pin.sym} 2540 260 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2500 260 0 0 {name=l63 lab=CD}
T {follower copies vgs of mn5 onto r2} 2460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 520 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 1 {name=l64 lab=CD}
C {lab_pin.sym} 2100 550 0 1 {name=l65 lab=VSS}
T {1.8 pf, dominant pole of the vgs loop} 2040 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 520 0 0 {name=R2 L=394 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2520 490 0 1 {name=l66 lab=NA}
C {lab_pin.sym} 2520 550 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2500 520 0 0 {name=l68 lab=VSS}
T {435 kohm, 1.2 ua ctat} 2460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 0 0 0 {name=MP4 L=4 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2540 30 0 1 {name=l70 lab=PC}
C {lab_pin.sym} 2540 0 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2500 0 0 0 {name=l72 lab=PC}
T {lvt keeps mn6 saturated at ss -40 c} 2460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 0 0 0 {name=MQ1 L=16 W=1.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -30 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 2960 30 0 1 {name=l74 lab=IB_DACP}
C {lab_pin.sym} 2960 0 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2920 0 0 0 {name=l76 lab=PG}
T {ptat share, w set for flat lsb x rg} 2880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 0 0 0 {name=MQ2 L=8 W=10.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 -30 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 3380 30 0 1 {name=l78 lab=IB_DACP}
C {lab_pin.sym} 3380 0 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 3340 0 0 0 {name=l80 lab=PC}
T {ctat share, w set for flat lsb x rg} 3300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 0 0 0 {name=MQ3 L=16 W=1.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 3800 30 0 1 {name=l82 lab=ND}
C {lab_pin.sym} 3800 0 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 3760 0 0 0 {name=l84 lab=PG}
T {ptat share} 3720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 0 0 0 {name=MQ4 L=8 W=10.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 4220 30 0 1 {name=l86 lab=ND}
C {lab_pin.sym} 4220 0 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 4180 0 0 0 {name=l88 lab=PC}
T {ctat share} 4140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 260 0 0 {name=MN7 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 230 0 1 {name=l89 lab=ND}
C {lab_pin.sym} 3800 290 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 3800 260 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 3760 260 0 0 {name=l92 lab=ND}
T {l 8 diode for the sink copy} 3720 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 260 0 0 {name=MN8 L=8 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 230 0 1 {name=l93 lab=IB_DACN}
C {lab_pin.sym} 4220 290 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 4220 260 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 4180 260 0 0 {name=l96 lab=ND}
T {4:1 copy, 4 ua into the dac source diode} 4140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 260 0 0 {name=MP5 L=8 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 230 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2960 290 0 1 {name=l98 lab=IB_OTA}
C {lab_pin.sym} 2960 260 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2920 260 0 0 {name=l100 lab=PG}
T {10 fingers of mp1, 10 ua} 2880 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 260 0 0 {name=MN9 L=4 W=160 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 230 0 1 {name=l101 lab=IB_BUF}
C {lab_pin.sym} 3380 290 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 3380 260 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 3340 260 0 0 {name=l104 lab=NG}
T {10 fingers of mn1, 10 ua} 3300 310 0 0 0.2 0.2 {}
