// Test-mode register of courail, in the chip's 1.8 V logic.
// The tester shifts 8-bit frames in on test_sdi, MSB first, on rising edges of test_clk while test_select is
// high. A frame is judged at the first rising edge with test_select low, so test_clk keeps running between
// frames. The keys 0xA5 and 0x5A, in that order, unlock the register for one mode frame 1100_0 bias_monitor
// p_off n_off. Any other frame, a frame of another length or a request with both pairs off relocks it and
// leaves the mode as it was. test_sdo shifts out the status byte on falling edges during every frame.

`timescale 1ns / 1ps

module test_mode_register (
    input  logic reset_n,
    input  logic test_clk,
    input  logic test_select,
    input  logic test_sdi,
    output logic test_sdo,
    output logic n_off,
    output logic p_off,
    output logic bias_monitor
);

    localparam logic [7:0] KEY_FIRST  = 8'hA5;
    localparam logic [7:0] KEY_SECOND = 8'h5A;
    localparam logic [4:0] MODE_PREFIX = 5'b11000;
    localparam logic [2:0] STATUS_MARK = 3'b101;

    typedef enum logic [1:0] {
        LOCKED    = 2'd0,
        KEY_SEEN  = 2'd1,
        UNLOCKED  = 2'd2
    } lock_state_t;

    lock_state_t state;
    logic [7:0] frame;
    logic [3:0] clocks;
    logic       select_seen;
    logic       refused;
    logic [7:0] sdo_shift;

    logic frame_end;
    logic frame_whole;
    logic mode_valid;
    logic [7:0] status;

    assign frame_end   = select_seen && !test_select;
    assign frame_whole = (clocks == 4'd8);
    assign mode_valid  = (frame[7:3] == MODE_PREFIX) && !(frame[1] && frame[0]);
    assign status      = {STATUS_MARK, state != UNLOCKED, refused, bias_monitor, p_off, n_off};

    // frame input, with a clock count that sticks at 15
    always_ff @(posedge test_clk or negedge reset_n) begin
        if (!reset_n) begin
            frame       <= 8'h00;
            clocks      <= 4'd0;
            select_seen <= 1'b0;
        end else begin
            select_seen <= test_select;
            if (test_select) begin
                frame  <= {frame[6:0], test_sdi};
                clocks <= select_seen ? (clocks == 4'd15 ? clocks : clocks + 4'd1) : 4'd1;
            end
        end
    end

    // key sequence and mode
    always_ff @(posedge test_clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= LOCKED;
            refused      <= 1'b0;
            n_off        <= 1'b0;
            p_off        <= 1'b0;
            bias_monitor <= 1'b0;
        end else if (frame_end) begin
            case (state)
                LOCKED: begin
                    if (frame_whole && frame == KEY_FIRST)
                        state <= KEY_SEEN;
                end
                KEY_SEEN: begin
                    if (frame_whole && frame == KEY_SECOND) begin
                        state <= UNLOCKED;
                    end else begin
                        state   <= LOCKED;
                        refused <= 1'b1;
                    end
                end
                default: begin
                    state <= LOCKED;
                    if (frame_whole && mode_valid) begin
                        refused      <= 1'b0;
                        bias_monitor <= frame[2];
                        p_off        <= frame[1];
                        n_off        <= frame[0];
                    end else begin
                        refused <= 1'b1;
                    end
                end
            endcase
        end
    end

    // The status is loaded on every falling edge outside a frame, so its first bit is on test_sdo before the
    // frame's first rising edge, and the tester samples each bit on the rising edges.
    always_ff @(negedge test_clk or negedge reset_n) begin
        if (!reset_n)
            sdo_shift <= {STATUS_MARK, 5'b10000};
        else if (!test_select || !select_seen)
            sdo_shift <= status;
        else
            sdo_shift <= {sdo_shift[6:0], 1'b0};
    end

    assign test_sdo = sdo_shift[7];

endmodule
