* khasm_core: sense loop with its resistor array and range switches
.subckt khasm_core VDD VSS SP SN X1 X4 G OUTR T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 IBIAS VC NB RANGE
xota VDD VSS SN INN G IBIAS khasm_ota
xrange X1 X4 INN G RANGE SN NB VDD VSS khasm_range
xpass G X4 OUTR VC NB VSS RANGE khasm_pass
xres SP X1 X4 OUTR T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS khasm_rarray

* estimated loads of the wires between the drawn cells
cw_g G VSS 10f
cw_x1 X1 VSS 20f
cw_x4 X4 VSS 20f
cw_inn INN VSS 5f
cw_outr OUTR VSS 10f
cw_sp SP VSS 10f
cw_sn SN VSS 10f
.ends khasm_core
