// OCAB test register testbench

`timescale 1ns / 1ps

module ocab_logic_tb;

    localparam real PERIOD_NS = 100.0;
    localparam real PI        = 3.14159265358979;
    localparam real F0_HZ     = 12.0e3;
    localparam real PIN_HZ    = 3.0e3;
    localparam real PIN_AMP   = 0.2;
    localparam real BUS_AMP   = 0.05;
    localparam real GAIN      = -0.95;

    logic rst_n, tclk, tcs_n, tdi;
    logic tdo, init, en_lp, en_bp, en_op, en_inj, en_in;
    logic [1:0] gain = 2'b00;
    real vin, vbus_drive;
    real vfilter, vbp, vlp, vop1, vbus;
    logic bus_driven;

    integer failures = 0;
    integer checks = 0;

    ocab_testreg register (
        .rst_n(rst_n), .tclk(tclk), .tcs_n(tcs_n), .tdi(tdi), .tdo(tdo), .init(init),
        .en_lp(en_lp), .en_bp(en_bp), .en_op(en_op), .en_inj(en_inj), .en_in(en_in)
    );

    ocab_model #(.F0_HZ(F0_HZ), .Q(10.0), .PEAK_GAIN(GAIN), .LP_GAIN(0.1)) model (
        .vin(vin), .vbus_drive(vbus_drive), .init(init), .pd(1'b0), .bias_ok(1'b1),
        .en_lp(en_lp), .en_bp(en_bp), .en_op(en_op), .en_inj(en_inj), .en_in(en_in), .gain(gain),
        .vfilter(vfilter), .vbp(vbp), .vlp(vlp), .vop1(vop1), .vbus(vbus), .bus_driven(bus_driven)
    );

    // drive the pins off band and the bus at f0
    // The two tones differ in frequency and size, so the filter input shows which
    // path is closed.
    initial begin
        vin = 0.0;
        vbus_drive = 0.0;
        forever begin
            #(PERIOD_NS);
            vin = PIN_AMP * $sin(2.0 * PI * PIN_HZ * $realtime * 1.0e-9);
            vbus_drive = BUS_AMP * $sin(2.0 * PI * F0_HZ * $realtime * 1.0e-9);
        end
    end

    // flag two paths on the bus at once
    always @(en_lp or en_bp or en_op or en_inj) begin
        #1;
        if (int'(en_lp) + int'(en_bp) + int'(en_op) + int'(en_inj) > 1) begin
            failures = failures + 1;
            $display("FAIL at %0.1f ns: enables lp %b bp %b op %b inj %b on together",
                     $realtime, en_lp, en_bp, en_op, en_inj);
        end
    end

    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    task automatic expect_word(input logic [2:0] word, input string what);
        check(en_lp === (word == 3'b001) && en_bp === (word == 3'b010) && en_op === (word == 3'b011)
              && en_inj === word[2] && en_in === !word[2],
              $sformatf("%s: enables lp %b bp %b op %b inj %b in %b, expected word %03b",
                        what, en_lp, en_bp, en_op, en_inj, en_in, word));
    endtask

    // check the bus and the filter input over a few samples
    task automatic expect_routing(input logic [2:0] word, input string what);
        repeat (5) begin
            #(7 * PERIOD_NS + 1.0);
            case (word)
                3'b001:  check(bus_driven === 1'b1 && vbus == vlp, {what, ": bus does not carry the lowpass"});
                3'b010:  check(bus_driven === 1'b1 && vbus == vbp, {what, ": bus does not carry the bandpass"});
                3'b011:  check(bus_driven === 1'b1 && vbus == vop1, {what, ": bus does not carry op-amp 1's output"});
                default: check(bus_driven === 1'b0, {what, ": bus driven by a tap"});
            endcase
            if (word[2])
                check(vfilter == vbus_drive, {what, ": filter input is not the bus"});
            else
                check(vfilter == vin, {what, ": filter input is not the pins"});
        end
    endtask

    task automatic shift_bit(input logic value);
        tdi = value;
        #(PERIOD_NS / 2);
        tclk = 1'b1;
        #(PERIOD_NS / 2);
        tclk = 1'b0;
    endtask

    // write a frame, bit 2 first
    task automatic write_frame(input logic [7:0] bits, input integer length);
        tcs_n = 1'b0;
        #(PERIOD_NS / 2);
        for (int index = length - 1; index >= 0; index--)
            shift_bit(bits[index]);
        #(PERIOD_NS / 2);
        tcs_n = 1'b1;
        #(PERIOD_NS);
    endtask

    task automatic pulse_reset();
        rst_n = 1'b0;
        #(2 * PERIOD_NS);
        check(init === 1'b1, "init low during a reset pulse");
        rst_n = 1'b1;
        #(PERIOD_NS);
    endtask

    task automatic write_word(input logic [2:0] word);
        write_frame({5'b0, word}, 3);
    endtask

    // largest bandpass swing over one f0 period
    task automatic bandpass_peak(output real peak);
        peak = 0.0;
        repeat (int'(1.0e9 / F0_HZ / PERIOD_NS)) begin
            #(PERIOD_NS);
            if (vbp > peak)
                peak = vbp;
            if (-vbp > peak)
                peak = -vbp;
        end
    endtask

    // bandpass peak at one gain code against the 0 dB step's, within 2% of the larger
    task automatic expect_gain_step(input logic [1:0] code, input real ratio, input real reference);
        real peak;
        gain = code;
        #(3.0e6);
        bandpass_peak(peak);
        check(peak > (ratio - 0.02 * (ratio > 1.0 ? ratio : 1.0)) * reference
              && peak < (ratio + 0.02 * (ratio > 1.0 ? ratio : 1.0)) * reference,
              $sformatf("gain code %b gives %.4f times the 0 dB peak, expected %.1f", code, peak / reference, ratio));
    endtask

    real peak;

    initial begin
        rst_n = 1'b0;
        tclk = 1'b0;
        tcs_n = 1'b1;
        tdi = 1'b0;

        // reset
        $display("logic_tb: reset");
        #(10 * PERIOD_NS);
        check(init === 1'b1, "init low while rst_n is low");
        expect_word(3'b000, "in reset");
        expect_routing(3'b000, "in reset");
        rst_n = 1'b1;
        #(2 * PERIOD_NS);
        check(init === 1'b0, "init high after reset");
        expect_word(3'b000, "after reset");

        // every word, each after 000
        $display("logic_tb: every word");
        for (int code = 0; code <= 7; code++) begin
            write_word(3'b000);
            write_word(code[2:0]);
            expect_word(code[2:0], $sformatf("word %03b", code[2:0]));
            expect_routing(code[2:0], $sformatf("word %03b", code[2:0]));
        end

        // each tap in turn
        $display("logic_tb: taps");
        for (int code = 1; code <= 3; code++) begin
            write_word(code[2:0]);
            expect_word(code[2:0], $sformatf("word %03b", code[2:0]));
            expect_routing(code[2:0], $sformatf("word %03b", code[2:0]));
        end

        // injection between two writes of 000
        $display("logic_tb: injection");
        write_word(3'b000);
        expect_word(3'b000, "000 after a tap");
        expect_routing(3'b000, "000 after a tap");
        write_word(3'b100);
        expect_word(3'b100, "injection");
        expect_routing(3'b100, "injection");
        #(3.0e6);
        bandpass_peak(peak);
        check(peak > 0.9 * BUS_AMP * -GAIN && peak < 1.1 * BUS_AMP * -GAIN,
              $sformatf("injected tone at f0 gives a bandpass peak of %.4f V, expected %.4f V", peak, BUS_AMP * -GAIN));

        // gain steps on the injected tone
        // A swapped pair of gain bits gives four times the 0 dB peak at code 1.
        $display("logic_tb: gain steps");
        expect_gain_step(2'b11, 8.0, peak);
        expect_gain_step(2'b01, 2.0, peak);
        expect_gain_step(2'bx0, 0.0, peak);
        gain = 2'b00;
        write_word(3'b000);
        expect_word(3'b000, "000 after injection");
        expect_routing(3'b000, "000 after injection");
        write_word(3'b001);
        expect_word(3'b001, "tap after injection");
        #(3.0e6);
        bandpass_peak(peak);
        check(peak < 0.2 * BUS_AMP * -GAIN, $sformatf("bus tone still reaches the bandpass (%.4f V) with the pins connected", peak));

        // tcs_n raised early
        $display("logic_tb: short frames");
        write_frame(8'b10, 2);
        expect_word(3'b001, "two-bit frame");
        write_frame(8'b0, 0);
        expect_word(3'b001, "frame without clocks");

        // longer frame keeps its last three bits
        write_frame(8'b1010, 4);
        expect_word(3'b010, "four-bit frame");

        // tdo carries the first bit after three shifts
        tcs_n = 1'b0;
        #(PERIOD_NS / 2);
        shift_bit(1'b1);
        shift_bit(1'b0);
        shift_bit(1'b0);
        check(tdo === 1'b1, "tdo does not carry the first bit after three shifts");
        #(PERIOD_NS / 2);
        tcs_n = 1'b1;
        #(PERIOD_NS);
        expect_word(3'b100, "frame read back on tdo");
        write_word(3'b000);

        // reset in the middle of a shift
        $display("logic_tb: reset during a frame");
        write_word(3'b010);
        tcs_n = 1'b0;
        #(PERIOD_NS / 2);
        shift_bit(1'b0);
        rst_n = 1'b0;
        #(2 * PERIOD_NS);
        check(init === 1'b1, "init low during a reset in a frame");
        expect_word(3'b000, "reset during a frame");
        rst_n = 1'b1;
        #(PERIOD_NS);
        shift_bit(1'b0);
        shift_bit(1'b1);
        #(PERIOD_NS / 2);
        tcs_n = 1'b1;
        #(PERIOD_NS);
        expect_word(3'b000, "rest of a frame cut by reset");
        write_word(3'b011);
        expect_word(3'b011, "first frame after a reset");

        // three bits left after a reset in a frame
        tcs_n = 1'b0;
        #(PERIOD_NS / 2);
        shift_bit(1'b1);
        pulse_reset();
        shift_bit(1'b0);
        shift_bit(1'b1);
        shift_bit(1'b0);
        #(PERIOD_NS / 2);
        tcs_n = 1'b1;
        #(PERIOD_NS);
        expect_word(3'b000, "three bits left after a reset in a frame");

        // reset before the first clock of a frame
        write_word(3'b010);
        tcs_n = 1'b0;
        #(PERIOD_NS / 2);
        pulse_reset();
        shift_bit(1'b0);
        shift_bit(1'b0);
        shift_bit(1'b1);
        #(PERIOD_NS / 2);
        tcs_n = 1'b1;
        #(PERIOD_NS);
        expect_word(3'b000, "frame reset before its first clock");

        // frame already open when rst_n rises
        $display("logic_tb: frame open at the end of reset");
        rst_n = 1'b0;
        #(PERIOD_NS);
        tcs_n = 1'b0;
        #(PERIOD_NS);
        rst_n = 1'b1;
        #(PERIOD_NS);
        repeat (3) shift_bit(1'b1);
        #(PERIOD_NS / 2);
        tcs_n = 1'b1;
        #(PERIOD_NS);
        expect_word(3'b000, "frame open when rst_n rises");
        write_word(3'b001);
        expect_word(3'b001, "first whole frame after a reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
