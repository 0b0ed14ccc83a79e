* SPICE netlist in the form that Yosys write_spice gives

.SUBCKT khasm_trim_gates CLK RST_N WE RANGE WDATA10 WDATA9 WDATA8 WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0 OFS4 OFS3 OFS2 OFS1 OFS0 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 RSEL VDD VSS
X0 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
X1 CLK VSS VSS VDD VDD gates.clk sky130_fd_sc_hd__buf_2
X2 gates.clk gates._00_ RST_N VSS VSS VDD VDD OFS0 sky130_fd_sc_hd__dfrtp_1
X3 OFS0 WDATA0 WE VSS VSS VDD VDD gates._00_ sky130_fd_sc_hd__mux2_4
X4 RANGE VSS VSS VDD VDD RSEL sky130_fd_sc_hd__buf_2
.ENDS khasm_trim_gates
