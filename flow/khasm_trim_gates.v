module khasm_trim_gates (
    input  CLK,
    input  RST_N,
    input  WE,
    input  RANGE,
    input  WDATA10, WDATA9, WDATA8, WDATA7, WDATA6, WDATA5, WDATA4, WDATA3, WDATA2, WDATA1, WDATA0,
    output OFS4, OFS3, OFS2, OFS1, OFS0,
    output GAIN4, GAIN3, GAIN2, GAIN1, GAIN0,
    output RSEL,
    inout  VDD,
    inout  VSS
);

    khasm_trim gates (
        .CLK(CLK),
        .RST_N(RST_N),
        .WE(WE),
        .RANGE(RANGE),
        .WDATA({WDATA10, WDATA9, WDATA8, WDATA7, WDATA6, WDATA5, WDATA4, WDATA3, WDATA2, WDATA1, WDATA0}),
        .OFS({OFS4, OFS3, OFS2, OFS1, OFS0}),
        .GAIN({GAIN4, GAIN3, GAIN2, GAIN1, GAIN0}),
        .RSEL(RSEL),
        .VDD(VDD),
        .VSS(VSS)
    );

endmodule
