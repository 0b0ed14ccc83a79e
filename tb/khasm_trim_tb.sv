`timescale 1ns / 1ps

module khasm_trim_tb;

    localparam time PERIOD = 20ns;
    localparam int  WRITES = 4000;
    localparam int  HOLDS = 200;
    localparam int  TOGGLES = 100;
    localparam int  RESET_CYCLES = 5;

    logic        clock = 1'b0;
    logic        reset_n = 1'b1;
    logic        write_enable = 1'b0;
    logic        range_select = 1'b0;
    logic [10:0] write_data = '0;
    logic [4:0]  offset_code;
    logic [4:0]  gain_code;
    logic        range_output;

    // reference model, pair 0 for the 100 mA range and pair 1 for the 400 mA range
    logic [4:0] expected_offset [2];
    logic [4:0] expected_gain [2];

    int seed = 1;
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

    always #(PERIOD / 2) clock = ~clock;

    function automatic logic [10:0] random_word();
        return 11'($urandom(seed)) ^ 11'($random(seed));
    endfunction

    task automatic model_reset();
        foreach (expected_offset[pair]) begin
            expected_offset[pair] = 5'd0;
            expected_gain[pair] = 5'd16;
        end
    endtask

    task automatic model_write(input logic [10:0] word);
        expected_offset[word / 1024] = 5'(word % 32);
        expected_gain[word / 1024] = 5'((word / 32) % 32);
    endtask

    task automatic compare(input string phase);
        checks++;
        if (offset_code !== expected_offset[range_select] || gain_code !== expected_gain[range_select]
                || range_output !== range_select) begin
            failures++;
            if (failures <= 10)
                $display("%0t %s: RANGE %b RSEL %b OFS %b GAIN %b, expected OFS %b GAIN %b",
                         $time, phase, range_select, range_output, offset_code, gain_code,
                         expected_offset[range_select], expected_gain[range_select]);
        end
    endtask

    // the other pair is selected for 1 ns with no clock edge, then the first one again
    task automatic compare_both(input string phase);
        compare(phase);
        range_select = ~range_select;
        #1 compare({phase, ", other range"});
        range_select = ~range_select;
        #1 compare({phase, ", range back"});
    endtask

    // inputs change on the falling edge, outputs are compared a quarter period after the rising one
    task automatic cycle(input logic enable, input logic [10:0] word, input logic select, input string phase);
        @(negedge clock);
        write_enable = enable;
        write_data = word;
        range_select = select;
        @(posedge clock);
        if (enable && reset_n)
            model_write(word);
        #(PERIOD / 4);
        compare_both(phase);
    endtask

    task automatic random_writes(input int count);
        repeat (count)
            cycle(1'($random(seed)), random_word(), 1'($random(seed)), "random write");
    endtask

    // RANGE toggled with write enable low, on the falling edge and just after the rising one
    task automatic idle_toggles(input int count);
        repeat (count) begin
            @(negedge clock);
            write_enable = 1'b0;
            write_data = random_word();
            range_select = ~range_select;
            #1 compare("range toggled while idle");
            @(posedge clock);
            range_select = ~range_select;
            #1 compare("range toggled after a clock edge");
        end
    endtask

    initial begin
        #1 reset_n = 1'b0;
        model_reset();
        #2 compare_both("reset before the first clock");
        repeat (2)
            cycle(1'b1, random_word(), 1'($random(seed)), "write under reset");
        @(negedge clock);
        write_enable = 1'b0;
        reset_n = 1'b1;

        // the 400 mA pair is written first, while the 100 mA pair keeps its reset codes
        cycle(1'b1, {1'b1, 5'd13, 5'd22}, 1'b0, "first write, 400 mA pair");
        cycle(1'b1, {1'b0, 5'd7, 5'd25}, 1'b1, "first write, 100 mA pair");

        random_writes(WRITES / 2);

        // write enable low must hold both pairs
        cycle(1'b1, random_word(), 1'b1, "write ahead of hold");
        repeat (HOLDS)
            cycle(1'b0, random_word(), 1'($random(seed)), "write enable low");
        idle_toggles(TOGGLES);

        // both pairs away from the reset codes, then reset asserted between edges while a write is pending
        cycle(1'b1, {1'b0, 5'd9, 5'd3}, 1'b0, "write ahead of reset, 100 mA pair");
        cycle(1'b1, {1'b1, 5'd21, 5'd27}, 1'b1, "write ahead of reset, 400 mA pair");
        @(negedge clock);
        write_enable = 1'b1;
        write_data = random_word();
        #(PERIOD / 4) reset_n = 1'b0;
        model_reset();
        #1 compare_both("asynchronous reset");
        repeat (RESET_CYCLES)
            cycle(1'b1, random_word(), 1'($random(seed)), "write under reset");
        @(negedge clock);
        write_enable = 1'b0;
        reset_n = 1'b1;
        compare_both("reset released");

        random_writes(WRITES / 2);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a run that hangs, with no count printed
    initial begin
        #(PERIOD * (WRITES + HOLDS + TOGGLES + 100));
        $display("watchdog: khasm_trim_tb did not finish");
        $fatal(1);
    end

endmodule
