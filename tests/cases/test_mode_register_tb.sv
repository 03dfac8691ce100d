// Testbench that plays tester vectors into the test-mode register at 10 MHz and prints what it samples.

`timescale 1ns / 1ps

module test_mode_register_tb;

    localparam int CYCLES_MAX = 65536;

    logic reset_n;
    logic test_clk;
    logic test_select;
    logic test_sdi;
    logic test_sdo;
    logic n_off;
    logic p_off;
    logic bias_monitor;

    // one entry a test_clk cycle: {test_select, test_sdi}
    logic [1:0] vectors [0:CYCLES_MAX-1];
    string vector_file;
    int cycles;
    int cycle;
    int file;

    test_mode_register dut (.*);

    initial begin
        if (!$value$plusargs("vectors=%s", vector_file) || !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "usage: +vectors=FILE +cycles=N");
        if (cycles < 1 || cycles > CYCLES_MAX)
            $fatal(1, "cycles %0d out of 1 to %0d", cycles, CYCLES_MAX);
        file = $fopen(vector_file, "r");
        if (file == 0)
            $fatal(1, "can't open %s", vector_file);
        $fclose(file);
        $readmemh(vector_file, vectors, 0, cycles - 1);

        test_clk = 1'b0;
        test_select = 1'b0;
        test_sdi = 1'b0;
        cycle = 0;

        // Reset is released 25 ns after a rising edge, away from both clock edges.
        reset_n = 1'b0;
        #175 reset_n = 1'b1;
    end

    // 100 ns period, rising edges at 50, 150, 250 ns
    always #50 test_clk = ~test_clk;

    // tester drives on falling edges
    always @(negedge test_clk) begin
        if (reset_n) begin
            if (cycle == cycles) begin
                $display("pins %b %b %b", n_off, p_off, bias_monitor);
                $display("end");
                $finish(0);
            end
            {test_select, test_sdi} <= vectors[cycle];
            cycle = cycle + 1;
        end
    end

    // tester samples on rising edges
    always @(posedge test_clk) begin
        if (reset_n && cycle > 0)
            $display("%b %b", test_select, test_sdo);
    end

endmodule
