v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rg in four units and rout from one 5.73 um unit, with a fine string for the gain taps} -500 -460 0 0 0.4 0.4 {}
T {rg and rout units 5.73 x 7.545, 500 ohm each, wide so that the head resistance matches} -40 -300 0 0 0.2 0.2 {}
T {rg1 alone sets the 100 mA range, rg1 to rg4 in series the 400 mA range} -40 -360 0 0 0.2 0.2 {}
T {in the layout rg1 sits mid-row, rg2 to rg4 share its centroid, and the rout units alternate ends of the string} -40 -270 0 0 0.2 0.2 {}
T {rg1} -40 50 0 0 0.2 0.2 {}
T {rg2 to rg4} -40 190 0 0 0.2 0.2 {}
T {rout below t0} 260 50 0 0 0.2 0.2 {}
T {fine string} 1060 50 0 0 0.2 0.2 {}
T {31 units 1.41 x 3.12 (1 kohm each) across rc24 and rc25 make that pair 31/16 unit} 700 -220 0 0 0.2 0.2 {}
T {t16 sits at exactly 24 units, and a step is 1/16 unit or 0.26 % of gain} 700 -190 0 0 0.2 0.2 {}
T {metal tie, keeps t31 a port of its own} 1360 50 0 0 0.2 0.2 {}
T {dummies at both ends of each row} -40 360 0 0 0.2 0.2 {}
N 700 -70 700 0 {lab=CM}
N 700 0 700 70 {lab=CM}
N 700 0 760 0 {lab=CM}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=SP}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=X1}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=X4}
C {iopin.sym} -500 -220 0 0 {name=p3 lab=OUTR}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=T[0..31]}
C {iopin.sym} -500 -140 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RG1 L=7.545 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=SP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=X1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 140 0 0 {name=RG2 L=7.545 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 110 0 0 {name=l23 lab=X1}
C {lab_pin.sym} 0 170 0 0 {name=l24 lab=G2}
C {lab_pin.sym} -20 140 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 140 0 0 {name=RG3 L=7.545 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 110 0 0 {name=l26 lab=G2}
C {lab_pin.sym} 120 170 0 0 {name=l27 lab=G3}
C {lab_pin.sym} 100 140 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 140 0 0 {name=RG4 L=7.545 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 240 110 0 0 {name=l29 lab=G3}
C {lab_pin.sym} 240 170 0 0 {name=l30 lab=X4}
C {lab_pin.sym} 220 140 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 0 0 0 {name=RC[23:1] L=7.545 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 lab=T0,C[22..1]}
C {lab_pin.sym} 300 30 0 0 {name=l5 lab=C[22..1],VSS}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 -100 0 0 {name=RC25 L=7.545 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -130 0 0 {name=l7 lab=OUTR}
C {lab_pin.sym} 680 -100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 100 0 0 {name=RC24 L=7.545 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 700 130 0 0 {name=l9 lab=T0}
C {lab_pin.sym} 680 100 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 760 0 0 1 {name=l11 lab=CM}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 0 0 0 {name=RF[31:1] L=3.12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l12 lab=OUTR,T[30..1]}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=T[30..0]}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_generic_m1.sym} 1400 0 0 0 {name=R1 W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=OUTR}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=T31}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 300 0 0 {name=RDC[2:1] L=7.545 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 300 0 0 {name=RDF[2:1] L=3.12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 300 330 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=VSS}
