// Self-checking testbench of test_mode_register against a behavioural model of the tester protocol

`timescale 1ns / 1ps

module register_tb;

    localparam real HALF_PERIOD = 50.0;
    localparam real DRIVE_DELAY = 25.0;
    localparam int RANDOM_FRAMES = 3000;
    localparam int MAX_REPORTED = 30;

    `include "register_dut.svh"

    always #(HALF_PERIOD) test_clk = ~test_clk;

    int failures = 0;
    int checks = 0;
    string case_name = "start";

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_REPORTED)
            $display("FAIL [%s] at %0t ns: %s", case_name, $time, what);
    endtask

    // Reference model
    typedef enum int { MODEL_LOCKED, MODEL_KEY_SEEN, MODEL_UNLOCKED } model_state_t;
    model_state_t model_state;
    bit model_refused;
    bit [2:0] model_mode;   // bias_monitor, p_off, n_off

    function automatic bit [7:0] model_status();
        return {3'b101, model_state != MODEL_UNLOCKED, model_refused, model_mode};
    endfunction

    function automatic void model_reset();
        model_state = MODEL_LOCKED;
        model_refused = 1'b0;
        model_mode = 3'b000;
    endfunction

    function automatic void model_frame(input bit [7:0] value, input int length);
        bit whole = (length == 8);
        case (model_state)
            MODEL_LOCKED:
                if (whole && value == 8'hA5)
                    model_state = MODEL_KEY_SEEN;
            MODEL_KEY_SEEN:
                if (whole && value == 8'h5A) begin
                    model_state = MODEL_UNLOCKED;
                end else begin
                    model_state = MODEL_LOCKED;
                    model_refused = 1'b1;
                end
            MODEL_UNLOCKED: begin
                model_state = MODEL_LOCKED;
                if (whole && value[7:3] == 5'b11000 && value[1:0] != 2'b11) begin
                    model_mode = value[2:0];
                    model_refused = 1'b0;
                end else begin
                    model_refused = 1'b1;
                end
            end
        endcase
    endfunction

    // Checks against the model
    task automatic check_outputs(input string when);
        checks++;
        if ({bias_monitor, p_off, n_off} !== model_mode)
            fail($sformatf("%s: bias_monitor p_off n_off = %b%b%b, model %03b", when, bias_monitor, p_off,
                           n_off, model_mode));
    endtask

    task automatic check_readback(input bit [15:0] sampled, input int length, input bit [7:0] expected);
        // Bits after the eighth are not defined by the protocol and are not judged.
        int judged = length < 8 ? length : 8;
        for (int i = 0; i < judged; i++) begin
            checks++;
            if (sampled[15 - i] !== expected[7 - i]) begin
                fail($sformatf("readback bit %0d of %0d-clock frame = %b, status %02h", 7 - i, length,
                               sampled[15 - i], expected));
                break;
            end
        end
    endtask

    // test_sdo moves on falling edges only
    realtime last_fall = -1.0;
    always @(negedge test_clk) last_fall = $realtime;
    always @(test_sdo)
        if (reset_n === 1'b1 && $realtime > 0 && $realtime != last_fall)
            fail("test_sdo changed away from a falling edge of test_clk");

    // Tester driver. Inputs move DRIVE_DELAY after a falling edge, test_sdo is sampled on rising edges, and
    // every frame is followed by at least the judging edge with test_select low.
    bit [7:0] last_readback;

    task automatic idle(input int cycles);
        for (int i = 0; i < cycles; i++) begin
            @(posedge test_clk);
            #1 check_outputs("idle");
        end
    endtask

    task automatic send(input bit [15:0] data, input int length);
        bit [7:0] expected = model_status();
        bit [15:0] sampled = '0;
        @(negedge test_clk);
        #(DRIVE_DELAY);
        test_select = 1'b1;
        for (int i = length - 1; i >= 0; i--) begin
            test_sdi = data[i];
            @(posedge test_clk);
            if (length - 1 - i < 16)
                sampled[15 - (length - 1 - i)] = test_sdo;
            #1 check_outputs("inside a frame");
            @(negedge test_clk);
            #(DRIVE_DELAY);
        end
        test_select = 1'b0;
        test_sdi = 1'b0;
        @(posedge test_clk);
        model_frame(data[7:0], length);
        #1 check_outputs($sformatf("after %0d-clock frame %04h", length, data));
        check_readback(sampled, length, expected);
        last_readback = sampled[15:8];
    endtask

    task automatic send_byte(input bit [7:0] value);
        send({8'h00, value}, 8);
    endtask

    task automatic expect_readback(input bit [7:0] value);
        checks++;
        if (last_readback !== value)
            fail($sformatf("readback %02h, protocol gives %02h", last_readback, value));
    endtask

    // The frame is cut by reset_n low from the falling edge before bit cut_at to the one before bit
    // resume_at. The rising edges after the release start a new, shorter frame.
    task automatic send_with_reset(input bit [15:0] data, input int length, input int cut_at,
                                   input int resume_at);
        bit [15:0] sampled = '0;
        int remnant = 0;
        bit [7:0] remnant_value = '0;
        bit [7:0] expected = 8'hB0;
        @(negedge test_clk);
        #(DRIVE_DELAY);
        test_select = 1'b1;
        for (int k = 0; k < length; k++) begin
            test_sdi = data[length - 1 - k];
            if (k == cut_at) begin
                #10 reset_n = 1'b0;
                model_reset();
                #1 check_outputs("reset asserted, no edge yet");
                checks++;
                if (test_sdo !== 1'b1)
                    fail("test_sdo is not the first status bit in reset");
            end
            if (k == resume_at)
                #10 reset_n = 1'b1;
            @(posedge test_clk);
            if (k >= resume_at) begin
                if (remnant < 16)
                    sampled[15 - remnant] = test_sdo;
                remnant++;
                remnant_value = {remnant_value[6:0], data[length - 1 - k]};
            end
            #1 check_outputs("frame cut by reset");
            @(negedge test_clk);
            #(DRIVE_DELAY);
        end
        test_select = 1'b0;
        test_sdi = 1'b0;
        @(posedge test_clk);
        model_frame(remnant_value, remnant);
        #1 check_outputs("after the remnant of a cut frame");
        check_readback(sampled, remnant, expected);
    endtask

    task automatic apply_reset();
        @(negedge test_clk);
        #10 reset_n = 1'b0;
        model_reset();
        #20 reset_n = 1'b1;
        idle(2);
    endtask

    // The tester's sequence for one mode
    task automatic set_mode(input bit [2:0] mode);
        send_byte(8'hA5);
        send_byte(8'h5A);
        send_byte({5'b11000, mode});
        send_byte(8'h00);
    endtask

    int seed = 20240611;
    int lengths[3] = '{7, 9, 16};

    initial begin
        case_name = "reset";
        model_reset();
        apply_reset();
        send_byte(8'h00);
        expect_readback(8'hB0);

        // every legal mode, by the tester's sequence, and back to normal
        for (int mode = 0; mode < 8; mode++) begin
            if (mode[1:0] == 2'b11)
                continue;
            case_name = $sformatf("mode %03b", mode[2:0]);
            set_mode(mode[2:0]);
            expect_readback(8'hB0 | mode[7:0]);
        end
        case_name = "mode 001 readback";
        set_mode(3'b001);
        expect_readback(8'hB1);
        set_mode(3'b000);
        expect_readback(8'hB0);

        // both pairs off is refused and keeps the old mode
        case_name = "both off";
        set_mode(3'b110);
        send_byte(8'hA5);
        send_byte(8'h5A);
        send_byte(8'hC3);
        send_byte(8'h00);
        expect_readback(8'hB8 | 8'h06);
        send_byte(8'hA5);
        send_byte(8'h5A);
        send_byte(8'hC7);
        send_byte(8'h00);
        expect_readback(8'hB8 | 8'h06);
        set_mode(3'b000);
        expect_readback(8'hB0);

        // keys in the wrong order
        case_name = "reversed keys";
        set_mode(3'b100);
        send_byte(8'h5A);
        send_byte(8'hA5);
        send_byte(8'hC1);
        send_byte(8'h00);
        expect_readback(8'hB8 | 8'h04);
        set_mode(3'b000);

        // reads between the keys relock
        case_name = "read after first key";
        set_mode(3'b010);
        send_byte(8'hA5);
        send_byte(8'h00);
        expect_readback(8'hB2);
        send_byte(8'h5A);
        send_byte(8'hC1);
        send_byte(8'h00);
        expect_readback(8'hB8 | 8'h02);
        // The refused flag outlives the keys, so the same read shows it until a mode is applied.
        case_name = "read before mode frame, refused";
        send_byte(8'hA5);
        send_byte(8'h5A);
        send_byte(8'h00);
        expect_readback(8'hA8 | 8'h02);
        case_name = "read before mode frame";
        set_mode(3'b010);
        send_byte(8'hA5);
        send_byte(8'h5A);
        send_byte(8'h00);
        expect_readback(8'hA0 | 8'h02);
        send_byte(8'hC1);
        send_byte(8'h00);
        expect_readback(8'hB8 | 8'h02);
        set_mode(3'b000);

        // frames of 7, 9 and 16 clocks as first key, second key and mode frame. A 7-clock frame after a frame
        // that ends in 1 leaves the register's shift holding 0xA5.
        foreach (lengths[l]) begin
            for (int position = 0; position < 3; position++) begin
                bit [7:0] word;
                bit [15:0] data;
                case_name = $sformatf("%0d-clock frame at position %0d", lengths[l], position);
                set_mode(3'b100);
                word = position == 0 ? 8'hA5 : position == 1 ? 8'h5A : 8'hC1;
                data = lengths[l] == 7 ? {9'b0, word[6:0]} : lengths[l] == 9 ? {8'h01, word} : {word, word};
                if (position == 0)
                    send_byte(8'hFF);
                if (position >= 1)
                    send_byte(8'hA5);
                if (position >= 2)
                    send_byte(8'h5A);
                send(data, lengths[l]);
                send_byte(8'h00);
                if (position == 0)
                    expect_readback(8'hB4);
                else
                    expect_readback(8'hBC);
                set_mode(3'b000);
                expect_readback(8'hB0);
            end
        end

        // reset in the middle of frames
        case_name = "reset in mode frame";
        set_mode(3'b010);
        send_byte(8'hA5);
        send_byte(8'h5A);
        send_with_reset({8'h00, 8'hC1}, 8, 4, 5);
        send_byte(8'h00);
        expect_readback(8'hB0);
        case_name = "reset in first key";
        set_mode(3'b101);
        send_with_reset({8'h00, 8'hA5}, 8, 2, 4);
        send_byte(8'h5A);
        send_byte(8'hC1);
        send_byte(8'h00);
        expect_readback(8'hB0);
        case_name = "reset in a long frame";
        set_mode(3'b001);
        send_with_reset(16'hA55A, 16, 9, 12);
        send_byte(8'h00);
        expect_readback(8'hB0);
        set_mode(3'b100);
        expect_readback(8'hB4);

        // random frames from a fixed seed, biased towards keys and mode frames
        case_name = "random frames";
        for (int n = 0; n < RANDOM_FRAMES; n++) begin
            int length;
            bit [15:0] data;
            length = $unsigned($random(seed)) % 16 < 13 ? 8 : 1 + $unsigned($random(seed)) % 16;
            data = $random(seed);
            case ($unsigned($random(seed)) % 5)
                0: data[7:0] = 8'hA5;
                1: data[7:0] = 8'h5A;
                2: data[7:3] = 5'b11000;
                default: ;
            endcase
            send(data, length);
            if ($unsigned($random(seed)) % 4 == 0)
                idle(1 + $unsigned($random(seed)) % 3);
        end

        $display("checks: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
