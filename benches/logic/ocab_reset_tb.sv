// OCAB test register reset testbench

`timescale 1ns / 1ps

module ocab_reset_tb;

    localparam real PERIOD_NS = 100.0;

    logic rst_n, tclk, tcs_n, tdi;
    wire tdo, init, en_lp, en_bp, en_op, en_inj, en_in;
    wire [6:0] outputs = {tdo, init, en_lp, en_bp, en_op, en_inj, en_in};
    logic [6:0] unknown = '0;
    bit watching = 1'b0;
    integer failures = 0;

    ocab_testreg register (
        .rst_n(rst_n), .tclk(tclk), .tcs_n(tcs_n), .tdi(tdi), .tdo(tdo), .init(init),
        .en_lp(en_lp), .en_bp(en_bp), .en_op(en_op), .en_inj(en_inj), .en_in(en_in)
    );

    // sample every output each nanosecond once reset has taken effect
    always #1 begin
        if (watching) begin
            for (int bit_index = 0; bit_index < 7; bit_index++) begin
                if ($isunknown(outputs[bit_index]) && !unknown[bit_index])
                    $display("unknown output bit %0d (tdo init lp bp op inj in, from 6) = %b at %0.1f ns",
                             bit_index, outputs[bit_index], $realtime);
                unknown[bit_index] = unknown[bit_index] | $isunknown(outputs[bit_index]);
            end
        end
    end

    task automatic shift_bit(input logic value);
        tdi = value;
        #(PERIOD_NS / 2);
        tclk = 1'b1;
        #(PERIOD_NS / 2);
        tclk = 1'b0;
    endtask

    initial begin
        // every input unknown
        rst_n = 1'bx;
        tclk = 1'bx;
        tcs_n = 1'bx;
        tdi = 1'bx;
        #(5 * PERIOD_NS);

        // assert reset with the other inputs still unknown
        $display("reset_tb: rst_n falls with tclk, tcs_n and tdi unknown");
        rst_n = 1'b0;
        #(PERIOD_NS / 10);
        watching = 1'b1;
        tclk = 1'bz;
        #(2 * PERIOD_NS);
        tclk = 1'bx;
        #(3 * PERIOD_NS);

        // settle the port, then release
        tclk = 1'b0;
        tcs_n = 1'b1;
        tdi = 1'b0;
        #(2 * PERIOD_NS);
        rst_n = 1'b1;
        #(5 * PERIOD_NS);

        // write a tap and return to 000
        $display("reset_tb: writes after release");
        tcs_n = 1'b0;
        #(PERIOD_NS / 2);
        shift_bit(1'b0);
        shift_bit(1'b1);
        shift_bit(1'b0);
        #(PERIOD_NS / 2);
        tcs_n = 1'b1;
        #(2 * PERIOD_NS);
        if (en_bp !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL: word 010 not loaded after reset (en_bp %b)", en_bp);
        end
        tcs_n = 1'b0;
        #(PERIOD_NS / 2);
        repeat (3) shift_bit(1'b0);
        #(PERIOD_NS / 2);
        tcs_n = 1'b1;
        #(5 * PERIOD_NS);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
