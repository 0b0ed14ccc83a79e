module khasm_trim (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        WE,
    input  logic        RANGE,
    input  logic [10:0] WDATA,
    output logic [4:0]  OFS,
    output logic [4:0]  GAIN,
    output logic        RSEL
);

    // reset codes: no dac current, tap 16 for exactly 24 V/V
    localparam logic [4:0] OFS_RESET  = 5'd0;
    localparam logic [4:0] GAIN_RESET = 5'd16;

    // code pairs, index 0 for the 100 mA range and 1 for the 400 mA range
    logic [1:0][4:0] offset;
    logic [1:0][4:0] gain;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            offset <= {2{OFS_RESET}};
            gain   <= {2{GAIN_RESET}};
        end else if (WE) begin
            offset[WDATA[10]] <= WDATA[4:0];
            gain[WDATA[10]]   <= WDATA[9:5];
        end
    end

    // RANGE selects the pair with no clock, so the codes and the range switches move together
    assign OFS  = offset[RANGE];
    assign GAIN = gain[RANGE];
    assign RSEL = RANGE;

endmodule
