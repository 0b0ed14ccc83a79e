v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -60 0 0 {name=p1 lab=SN}
C {opin.sym} -300 -20 0 0 {name=p2 lab=VC}
C {ipin.sym} -300 20 0 0 {name=p3 lab=NB}
C {iopin.sym} -300 60 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=RV L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=SN}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=RS}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=VSS}
T {about 165 kohm from sn, which the loop holds at the sensed node in both ranges} -60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MR L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=VC}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=RS}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=RS}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VC}
T {replica of the cascode at its full-scale current density} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN0 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l8 lab=NB}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=VC}
C {lab_pin.sym} 620 200 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=VSS}
T {two dac sink units, 2 ua} 540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l12 lab=NB}
C {lab_pin.sym} 820 170 0 1 {name=l13 lab=VC}
C {lab_pin.sym} 820 200 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 820 230 0 1 {name=l15 lab=VSS}
