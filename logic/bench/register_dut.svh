// Register under test and the tester's signals, shared by the register testbenches

logic reset_n = 1'b1;
logic test_clk = 1'b0;
logic test_select = 1'b0;
logic test_sdi = 1'b0;
wire  test_sdo, n_off, p_off, bias_monitor;

test_mode_register dut (
    .reset_n(reset_n), .test_clk(test_clk), .test_select(test_select), .test_sdi(test_sdi),
    .test_sdo(test_sdo), .n_off(n_off), .p_off(p_off), .bias_monitor(bias_monitor)
);
