// Asynchronous reset of test_mode_register from unknown and random flip-flop states, test_clk held still

`timescale 1ns / 1ps

module register_reset_tb;

    localparam int RANDOM_STATES = 32;

    `include "register_dut.svh"

    int unknown_outputs = 0;
    int trials = 0;
    int seed = 7321;

    // Each output that is X, Z or away from its reset value counts once
    task automatic count_outputs(input string when);
        logic [3:0] seen = {test_sdo, n_off, p_off, bias_monitor};
        logic [3:0] wanted = 4'b1000;
        for (int i = 0; i < 4; i++)
            if (seen[i] !== wanted[i]) begin
                unknown_outputs++;
                $display("FAIL %s: test_sdo n_off p_off bias_monitor = %b", when, seen);
                break;
            end
    endtask

    // Every flip-flop but the lock state to X (random = 0) or to random levels. Icarus refuses X in the
    // enum, so the lock state takes one of its values, and only the start of the run has it unknown.
    task automatic scramble(input bit random);
        case ($unsigned($random(seed)) % 3)
            0: dut.state = dut.LOCKED;
            1: dut.state = dut.KEY_SEEN;
            default: dut.state = dut.UNLOCKED;
        endcase
        if (random) begin
            dut.frame = $random(seed);
            dut.clocks = $random(seed);
            dut.select_seen = $random(seed);
            dut.refused = $random(seed);
            dut.sdo_shift = $random(seed);
            dut.n_off = $random(seed);
            dut.p_off = $random(seed);
            dut.bias_monitor = $random(seed);
        end else begin
            dut.frame = 'x;
            dut.clocks = 'x;
            dut.select_seen = 'x;
            dut.refused = 'x;
            dut.sdo_shift = 'x;
            dut.n_off = 'x;
            dut.p_off = 'x;
            dut.bias_monitor = 'x;
        end
    endtask

    // Status byte after reset, read by one 0x00 frame from test_clk's held level
    task automatic read_status(input string when);
        bit [7:0] sampled;
        if (test_clk)
            #50 test_clk = 1'b0;
        #25 test_select = 1'b1;
        test_sdi = 1'b0;
        for (int i = 7; i >= 0; i--) begin
            #25 test_clk = 1'b1;
            sampled[i] = test_sdo;
            #50 test_clk = 1'b0;
            #25;
        end
        test_select = 1'b0;
        #25 test_clk = 1'b1;
        #50 test_clk = 1'b0;
        #10;
        if (sampled !== 8'hB0) begin
            unknown_outputs++;
            $display("FAIL %s: status after reset %02h, wanted b0", when, sampled);
        end
        count_outputs({when, ", after the status frame"});
    endtask

    task automatic reset_case(input logic level, input int trial, input bit power_up);
        string when = $sformatf("test_clk at %b, state %0d", level, trial);
        // At power-up the inputs are X too, so a first rising edge leaves every flip-flop unknown.
        if (power_up) begin
            test_select = 'x;
            test_sdi = 'x;
        end else begin
            test_select = $random(seed);
            test_sdi = $random(seed);
        end
        test_clk = level;
        #10;
        if (!power_up)
            scramble(trial > 0);
        #10 reset_n = 1'b0;
        #10 count_outputs({when, ", reset_n low"});
        #10 reset_n = 1'b1;
        #10 count_outputs({when, ", reset_n released"});
        test_select = 1'b0;
        test_sdi = 1'b0;
        read_status(when);
        trials++;
    endtask

    initial begin
        // Icarus starts every flip-flop at X. +clock_high holds test_clk at 1 for that first case.
        reset_case($test$plusargs("clock_high") != 0, 0, 1'b1);
        reset_case(1'b0, 0, 1'b0);
        reset_case(1'b1, 0, 1'b0);
        for (int trial = 1; trial <= RANDOM_STATES; trial++) begin
            reset_case(1'b0, trial, 1'b0);
            reset_case(1'b1, trial, 1'b0);
        end
        $display("reset cases: %0d", trials);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
