* khasm: the analog channel and its trim register
.subckt khasm VDD VSS SP SN OUT RANGE CLK RST_N WE WDATA10 WDATA9 WDATA8 WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0
xanalog VDD VSS SP SN OUT RSEL OFS4 OFS3 OFS2 OFS1 OFS0 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 khasm_analog
xtrim CLK RST_N WE RANGE WDATA10 WDATA9 WDATA8 WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0
+ OFS4 OFS3 OFS2 OFS1 OFS0 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 RSEL VDD VSS khasm_trim_gates

* code and range lines from the register to the dac, the tap tree and the range switches
cw_ofs4 OFS4 VSS 5f
cw_ofs3 OFS3 VSS 5f
cw_ofs2 OFS2 VSS 5f
cw_ofs1 OFS1 VSS 5f
cw_ofs0 OFS0 VSS 5f
cw_gain4 GAIN4 VSS 5f
cw_gain3 GAIN3 VSS 5f
cw_gain2 GAIN2 VSS 5f
cw_gain1 GAIN1 VSS 5f
cw_gain0 GAIN0 VSS 5f
cw_rsel RSEL VSS 10f
.ends khasm
