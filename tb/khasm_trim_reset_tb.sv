`timescale 1ns / 1ps

module khasm_trim_reset_tb;

    localparam time PERIOD = 20ns;
    localparam int  CYCLES = 8;

    logic        clock = 1'b0;
    logic        reset_n = 1'b1;
    logic        write_enable;
    logic        range_select = 1'b0;
    logic [10:0] write_data;
    logic [4:0]  offset_code;
    logic [4:0]  gain_code;
    logic        range_output;

    bit armed = 1'b0;
    int checks = 0;
    int failures = 0;

    khasm_trim dut (
        .CLK(clock),
        .RST_N(reset_n),
        .WE(write_enable),
        .RANGE(range_select),
        .WDATA(write_data),
        .OFS(offset_code),
        .GAIN(gain_code),
        .RSEL(range_output)
    );

    // $isunknown is unreliable on a concatenation in Icarus, so each vector is tested alone
    task automatic check_known(input string phase);
        checks++;
        if ($isunknown(offset_code)) begin
            failures++;
            $display("%0t %s: OFS is %b at RANGE %b", $time, phase, offset_code, range_select);
        end
        checks++;
        if ($isunknown(gain_code)) begin
            failures++;
            $display("%0t %s: GAIN is %b at RANGE %b", $time, phase, gain_code, range_select);
        end
        checks++;
        if ($isunknown(range_output)) begin
            failures++;
            $display("%0t %s: RSEL is %b at RANGE %b", $time, phase, range_output, range_select);
        end
    endtask

    // both pairs are read, RANGE low and then high for 1 ns each
    task automatic check_reset(input string phase);
        for (int level = 0; level < 2; level++) begin
            range_select = 1'(level);
            #1 check_known(phase);
            checks++;
            if (offset_code !== 5'd0 || gain_code !== 5'd16 || range_output !== range_select) begin
                failures++;
                $display("%0t %s: RANGE %b RSEL %b OFS %b GAIN %b, expected the reset codes",
                         $time, phase, range_select, range_output, offset_code, gain_code);
            end
        end
    endtask

    always @(offset_code or gain_code or range_output)
        if (armed)
            check_known("output change");

    initial begin
        // inputs other than RANGE are left unknown while reset holds the register
        write_enable = 1'bx;
        write_data = 'x;

        #2 reset_n = 1'b0;
        check_reset("reset before the first clock");
        armed = 1'b1;

        repeat (CYCLES) begin
            #(PERIOD / 2) clock = 1'b1;
            check_reset("clock under reset");
            #(PERIOD / 2 - 2) clock = 1'b0;
        end

        write_enable = 1'b0;
        #(PERIOD / 4) reset_n = 1'b1;
        check_reset("reset released");

        repeat (CYCLES) begin
            #(PERIOD / 2) clock = 1'b1;
            check_reset("write enable low after reset");
            #(PERIOD / 2 - 2) clock = 1'b0;
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
