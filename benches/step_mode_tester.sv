// Tester side of the mode load in step_n_only and step_p_only, run inside ngspice through d_cosim.
// It sends the two keys, the mode frame MODE and a 0x00 read frame, and raises readback_ok when the read
// returns the requested mode, locked and not refused.

`timescale 1ns / 1ps

module step_mode_tester #(
    parameter logic [7:0] MODE = 8'hC2
) (
    input  logic reset_n,
    input  logic test_clk,
    output logic n_off,
    output logic p_off,
    output logic bias_monitor,
    output logic test_sdo,
    output logic readback_ok
);

    logic test_select;
    logic test_sdi;
    logic [7:0] frames [0:3];
    logic [7:0] readback;

    test_mode_register register (.*);

    initial begin
        test_select = 1'b0;
        test_sdi    = 1'b0;
        readback_ok = 1'b0;
        frames[0] = 8'hA5;
        frames[1] = 8'h5A;
        frames[2] = MODE;
        frames[3] = 8'h00;

        // frames start once the power-on reset is released
        @(posedge reset_n);
        for (int k = 0; k < 4; k++) begin
            repeat (2) @(negedge test_clk);
            test_select = 1'b1;
            for (int i = 7; i >= 0; i--) begin
                test_sdi = frames[k][i];
                @(posedge test_clk);
                readback[i] = test_sdo;
                @(negedge test_clk);
            end
            test_select = 1'b0;
            test_sdi    = 1'b0;
        end

        // the read frame itself is judged on a later rising edge
        repeat (2) @(negedge test_clk);
        readback_ok = (readback == {3'b101, 1'b1, 1'b0, MODE[2:0]});
    end

endmodule
