* khasm_analog: every analog block, range and code pins brought out
.subckt khasm_analog VDD VSS SP SN OUT RANGE OFS4 OFS3 OFS2 OFS1 OFS0 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0
xbias VDD VSS IB_OTA IB_BUF NB IB_DACN khasm_bias
xcore VDD VSS SP SN X1 X4 G OUTR T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 IB_OTA VC NB RANGE khasm_core
xvcref SN VC NB VSS khasm_vcref
xdac X1 X4 OFS4 OFS3 OFS2 OFS1 OFS0 VDD VSS NB IB_DACN RANGE khasm_dac
xtaps T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 TAP VDD VSS khasm_taps
xbuf TAP OUT OUT VDD VSS IB_BUF khasm_buf

* estimated wire loads
cw_tap TAP VSS 20f
cw_out OUT VSS 30f
cw_ib_ota IB_OTA VSS 10f
cw_ib_buf IB_BUF VSS 10f
cw_nb NB VSS 10f
cw_vc VC VSS 10f
cw_ib_dacn IB_DACN VSS 10f
.ends khasm_analog
