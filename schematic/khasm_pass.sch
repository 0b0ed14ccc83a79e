v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=G}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=S}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=OUTR}
C {ipin.sym} -300 20 0 0 {name=p4 lab=VC}
C {ipin.sym} -300 60 0 0 {name=p5 lab=NB}
C {iopin.sym} -300 100 0 0 {name=p6 lab=VSS}
C {ipin.sym} -300 140 0 0 {name=p7 lab=RSEL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP L=0.75 W=300 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=G}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=S}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=D}
T {pass device, W/L 400: moderate inversion at slow_cold full scale} -60 60 0 0 0.2 0.2 {}
T {bulk on source, its own well} -60 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 150 0 0 {name=MC L=0.5 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l5 lab=VC}
C {lab_pin.sym} 320 120 0 1 {name=l6 lab=D}
C {lab_pin.sym} 320 150 0 1 {name=l7 lab=D}
C {lab_pin.sym} 320 180 0 1 {name=l8 lab=OUTR}
T {output cascode, bulk on source; short and narrow to keep d light} 240 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN0 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 620 270 0 1 {name=l10 lab=D}
C {lab_pin.sym} 620 300 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 330 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 820 270 0 1 {name=l14 lab=D}
C {lab_pin.sym} 820 300 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 820 330 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 1020 270 0 1 {name=l18 lab=D}
C {lab_pin.sym} 1020 300 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1020 330 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN3 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 1220 270 0 1 {name=l22 lab=D}
C {lab_pin.sym} 1220 300 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 330 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MN4 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 1420 270 0 1 {name=l26 lab=D}
C {lab_pin.sym} 1420 300 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1420 330 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN5 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 1620 270 0 1 {name=l30 lab=DH}
C {lab_pin.sym} 1620 300 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1620 330 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MN6 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 1820 270 0 1 {name=l34 lab=DH}
C {lab_pin.sym} 1820 300 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1820 330 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN7 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 2020 270 0 1 {name=l38 lab=DH}
C {lab_pin.sym} 2020 300 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2020 330 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MN8 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 300 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 2220 270 0 1 {name=l42 lab=DH}
C {lab_pin.sym} 2220 300 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2220 330 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MN9 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 2420 270 0 1 {name=l46 lab=DH}
C {lab_pin.sym} 2420 300 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2420 330 0 1 {name=l48 lab=VSS}
T {i0 sink: ten dac sink units, 10 ua; the five on dh leave in the 400 mA range} 540 360 0 0 0.2 0.2 {}
T {i0 halved in the 400 mA range: its drift and noise read through 2 kohm there,} 2600 60 0 0 0.2 0.2 {}
T {where the 5% loop factor is three times higher, so 5 ua keeps the 5% loop} 2600 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 200 0 0 {name=MSD L=0.35 W=2.5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 200 0 0 {name=l49 lab=RSEL}
C {lab_pin.sym} 2720 170 0 1 {name=l50 lab=D}
C {lab_pin.sym} 2720 200 0 1 {name=l51 lab=D}
C {lab_pin.sym} 2720 230 0 1 {name=l52 lab=DH}
T {lvt, 0.5 um a unit, conducts with d at 0.9 V; bulk on d, its own well} 2600 260 0 0 0.2 0.2 {}
T {off, the five units fall into triode and carry nothing} 2600 285 0 0 0.2 0.2 {}
