// OCAB init hold testbench

`timescale 1ns / 1ps

module ocab_hold_tb;

    localparam real PERIOD_NS        = 100.0;
    localparam real PI               = 3.14159265358979;
    localparam real F0_HZ            = 12.0e3;
    localparam real TONE_AMP         = 0.05;
    localparam real GAIN             = -0.95;
    localparam real BIAS_LATE_NS     = 40.0e3;
    localparam real DROPOUT_NS       = 20.0e3;
    localparam real RESET_NS         = 2.0e3;
    localparam real PD_NS            = 30.0e3;
    localparam integer BUILD_PERIODS = 4;

    logic rst_n, tclk, tcs_n, tdi;
    logic pd, bias_ok;
    logic tdo, init, en_lp, en_bp, en_op, en_inj, en_in;
    real vin;
    real vfilter, vbp, vlp, vop1, vbus;
    logic bus_driven;

    integer failures = 0;
    integer checks = 0;

    ocab_testreg register (
        .rst_n(rst_n), .tclk(tclk), .tcs_n(tcs_n), .tdi(tdi), .tdo(tdo), .init(init),
        .en_lp(en_lp), .en_bp(en_bp), .en_op(en_op), .en_inj(en_inj), .en_in(en_in)
    );

    ocab_model #(.F0_HZ(F0_HZ), .Q(10.0), .PEAK_GAIN(GAIN), .LP_GAIN(0.1)) model (
        .vin(vin), .vbus_drive(0.0), .init(init), .pd(pd), .bias_ok(bias_ok),
        .en_lp(en_lp), .en_bp(en_bp), .en_op(en_op), .en_inj(en_inj), .en_in(en_in), .gain(2'b00),
        .vfilter(vfilter), .vbp(vbp), .vlp(vlp), .vop1(vop1), .vbus(vbus), .bus_driven(bus_driven)
    );

    // take the hold and the step from the model
    // Both are read from the model rather than set here, because the hold time
    // follows the bias cell's simulation.
    real hold_ns = model.HOLD_NS;
    real step_ns = model.STEP_NS;

    // drive the pins at f0
    initial begin
        vin = 0.0;
        forever begin
            #(step_ns);
            vin = TONE_AMP * $sin(2.0 * PI * F0_HZ * $realtime * 1.0e-9);
        end
    end

    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL at %.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit cleared();
        return vbp == 0.0 && vlp == 0.0 && vop1 == 0.0;
    endfunction

    // move halfway between two model steps
    // Events and samples fall between steps, so no check races the model's update.
    task automatic align();
        #(step_ns * ($floor($realtime / step_ns) + 1.5) - $realtime);
    endtask

    // check the outputs clear on every step up to a given time
    task automatic expect_cleared(input real until_ns, input string what);
        real first_free_ns;
        first_free_ns = -1.0;
        while ($realtime + step_ns < until_ns) begin
            #(step_ns);
            if (!cleared() && first_free_ns < 0.0)
                first_free_ns = $realtime;
        end
        #(until_ns - $realtime);
        if (!cleared() && first_free_ns < 0.0)
            first_free_ns = $realtime;
        check(first_free_ns < 0.0,
              $sformatf("%s: outputs free at %.1f ns, held until %.1f ns expected", what, first_free_ns, until_ns));
    endtask

    // check both edges of the end of a hold
    // The model steps every step_ns, so the first free step falls within one step
    // after the end.
    task automatic expect_release(input real release_ns, input string what);
        expect_cleared(release_ns + hold_ns - 1.0, {what, ": before the end of the hold"});
        check(cleared(), $sformatf("%s: outputs free 1 ns before the end of the hold (vbp %g, vlp %g)", what, vbp, vlp));
        #(step_ns + 2.0);
        check(!cleared(), $sformatf("%s: outputs still held one step after the end of the hold", what));
    endtask

    // largest bandpass swing over one f0 period
    task automatic bandpass_peak(output real peak);
        peak = 0.0;
        repeat (int'(1.0e9 / F0_HZ / step_ns)) begin
            #(step_ns);
            if (vbp > peak)
                peak = vbp;
            if (-vbp > peak)
                peak = -vbp;
        end
    endtask

    // check the tone builds up once the hold has ended
    task automatic expect_build_up(input string what);
        real early;
        real late;
        bandpass_peak(early);
        repeat (BUILD_PERIODS) bandpass_peak(late);
        check(early > 0.0 && late > 1.5 * early,
              $sformatf("%s: bandpass peak %.4f V after the hold and %.4f V %0d periods later", what, early, late, BUILD_PERIODS));
        align();
    endtask

    // check the outputs are free 1 ns before the next event
    task automatic expect_free_before(input string what);
        #(step_ns - 1.0);
        check(!cleared(), {what, ": outputs held before the event"});
        #(1.0);
    endtask

    task automatic shift_bit(input logic value);
        tdi = value;
        #(PERIOD_NS / 2);
        tclk = 1'b1;
        #(PERIOD_NS / 2);
        tclk = 1'b0;
    endtask

    task automatic write_word(input logic [2:0] word);
        tcs_n = 1'b0;
        #(PERIOD_NS / 2);
        for (int index = 2; index >= 0; index--)
            shift_bit(word[index]);
        #(PERIOD_NS / 2);
        tcs_n = 1'b1;
        #(PERIOD_NS);
    endtask

    real release_ns;

    initial begin
        rst_n = 1'b0;
        bias_ok = 1'b0;
        pd = 1'b0;
        tclk = 1'b0;
        tcs_n = 1'b1;
        tdi = 1'b0;
        $display("hold_tb: hold %.1f ns, step %.1f ns", hold_ns, step_ns);

        // bias arriving after the release of rst_n
        $display("hold_tb: late bias");
        align();
        expect_cleared($realtime + RESET_NS, "in reset without bias");
        rst_n = 1'b1;
        expect_cleared($realtime + BIAS_LATE_NS, "bias absent after the release of rst_n");
        bias_ok = 1'b1;
        release_ns = $realtime;
        expect_release(release_ns, "late bias");
        expect_build_up("late bias");

        // bias dropping out during operation
        $display("hold_tb: bias dropout");
        expect_free_before("bias dropout");
        bias_ok = 1'b0;
        expect_cleared($realtime + DROPOUT_NS, "bias absent");
        bias_ok = 1'b1;
        release_ns = $realtime;
        expect_release(release_ns, "bias dropout");
        expect_build_up("bias dropout");

        // reset pulse inside a running hold
        // The pulse comes halfway through the hold, so its release must restart
        // the timer rather than leave the first one to end the hold.
        $display("hold_tb: reset pulse during the hold");
        expect_free_before("second bias dropout");
        bias_ok = 1'b0;
        expect_cleared($realtime + DROPOUT_NS, "bias absent");
        bias_ok = 1'b1;
        expect_cleared($realtime + hold_ns / 2.0, "first half of the hold");
        align();
        rst_n = 1'b0;
        expect_cleared($realtime + RESET_NS, "reset pulse during the hold");
        rst_n = 1'b1;
        release_ns = $realtime;
        expect_release(release_ns, "reset pulse during the hold");
        expect_build_up("reset pulse during the hold");

        // power-down with the bandpass on the bus
        $display("hold_tb: power-down");
        write_word(3'b010);
        align();
        check(en_bp === 1'b1 && vbus == vbp, "bus does not carry the bandpass before power-down");
        expect_free_before("power-down");
        pd = 1'b1;
        #(1.0);
        check(cleared() && vbus == 0.0, "outputs not at 0 V as pd rises");
        align();
        expect_cleared($realtime + PD_NS, "power-down");
        check(vbus == 0.0, "bus not at 0 V in power-down");
        pd = 1'b0;
        release_ns = $realtime;
        check(en_bp === 1'b1 && en_lp === 1'b0 && en_op === 1'b0 && en_inj === 1'b0,
              "word 010 lost through power-down");
        expect_release(release_ns, "power-down");
        expect_build_up("power-down");
        check(vbus == vbp, "bus does not carry the bandpass after power-down");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
