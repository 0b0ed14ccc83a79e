v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {range switches, ota input mux and the 400 mA range's gate compensation} -600 -560 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=X1}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=X4}
C {opin.sym} -600 -320 0 0 {name=p3 lab=INN}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=G}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=RSEL}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=SN}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=NB}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VSS}
T {sw_s, closed in the 100 mA range: about 200 ohm at ss -40 C with x1 at 1.07 V} -60 -300 0 0 0.2 0.2 {}
T {lvt, well on x1, which never sits below x4} -60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MSS L=0.35 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=RSEL}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=X1}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=X1}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=X4}
T {inn mux near 500 ohm: its lag with the ota's input capacitance costs under 2 deg} 340 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MS1 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l5 lab=RSEL}
C {lab_pin.sym} 420 -230 0 1 {name=l6 lab=X1}
C {lab_pin.sym} 420 -200 0 1 {name=l7 lab=X1}
C {lab_pin.sym} 420 -170 0 1 {name=l8 lab=INN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=MS4 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=l9 lab=RSEL_B}
C {lab_pin.sym} 720 -230 0 1 {name=l10 lab=X4}
C {lab_pin.sym} 720 -200 0 1 {name=l11 lab=X4}
C {lab_pin.sym} 720 -170 0 1 {name=l12 lab=INN}
T {compensation switch onto g, both polarities for g from 0.28 to 1.4 V} -60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MCN L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=RSEL}
C {lab_pin.sym} 20 70 0 1 {name=l14 lab=G}
C {lab_pin.sym} 20 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l16 lab=Q}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MCP L=0.35 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=RSEL_B}
C {lab_pin.sym} 320 70 0 1 {name=l18 lab=G}
C {lab_pin.sym} 320 100 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 320 130 0 1 {name=l20 lab=Q}
T {about 1 pF, as much again as the pass gate: 63 deg at fast_cold, full scale, 400 mA range} 540 20 0 0 0.2 0.2 {}
T {returned to sn, which g follows: to vss it drew the sensed rail's ripple from the ota} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l21 lab=Q}
C {lab_pin.sym} 600 130 0 1 {name=l22 lab=SN}
T {idle plate held at a replica of the pass gate, so that closing the switch does not kick g} -60 260 0 0 0.2 0.2 {}
T {replica: the pass device's current density at 50 mA in the 100 mA range, from sn} -60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MR L=0.75 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l23 lab=QR}
C {lab_pin.sym} 20 370 0 1 {name=l24 lab=SN}
C {lab_pin.sym} 20 400 0 1 {name=l25 lab=SN}
C {lab_pin.sym} 20 430 0 1 {name=l26 lab=QR}
T {one dac sink unit, 1 uA} 240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MRN L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 320 370 0 1 {name=l28 lab=QR}
C {lab_pin.sym} 320 400 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 320 430 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MHN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l31 lab=RSEL_B}
C {lab_pin.sym} 620 370 0 1 {name=l32 lab=QR}
C {lab_pin.sym} 620 400 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 620 430 0 1 {name=l34 lab=Q}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=MHP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l35 lab=RSEL}
C {lab_pin.sym} 920 370 0 1 {name=l36 lab=QR}
C {lab_pin.sym} 920 400 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 920 430 0 1 {name=l38 lab=Q}
T {range inverter} -60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l39 lab=RSEL}
C {lab_pin.sym} 20 670 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 20 700 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 20 730 0 1 {name=l42 lab=RSEL_B}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l43 lab=RSEL}
C {lab_pin.sym} 320 670 0 1 {name=l44 lab=RSEL_B}
C {lab_pin.sym} 320 700 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 320 730 0 1 {name=l46 lab=VSS}
