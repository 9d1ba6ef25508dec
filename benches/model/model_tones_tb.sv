// OCAB model tone testbench

`timescale 1ns / 1ps

module model_tones_tb;

    parameter real F0_HZ       = 12.0e3;
    parameter real Q           = 10.0;
    parameter real PEAK_GAIN   = 1.0;
    parameter real LP_GAIN     = -0.1;
    parameter real BP_LIMIT_V  = 0.8;
    parameter real LP_LIMIT_V  = 0.8;
    parameter real INPUT_STEP1 = 2.0;
    parameter real INPUT_STEP2 = 4.0;
    parameter real INPUT_STEP3 = 8.0;
    parameter real LOSS1       = 0.0;
    parameter integer GAIN_STEP = 0;
    parameter real AMPLITUDE   = 0.01;
    parameter real SETTLE_TAU  = 8.0;
    parameter integer PERIODS  = 12;
    parameter real STEP_NS     = 100.0;
    parameter real SAMPLE_NS   = 500.0;

    localparam real PI  = 3.14159265358979;
    localparam real TAU = 2.0 * Q / (2.0 * PI * F0_HZ);

    real vin;
    real vfilter, vbp, vlp, vop1, vbus;
    logic bus_driven;

    ocab_model #(
        .F0_HZ(F0_HZ), .Q(Q), .PEAK_GAIN(PEAK_GAIN), .LP_GAIN(LP_GAIN),
        .BP_LIMIT_V(BP_LIMIT_V), .LP_LIMIT_V(LP_LIMIT_V), .INPUT_STEP1(INPUT_STEP1),
        .INPUT_STEP2(INPUT_STEP2), .INPUT_STEP3(INPUT_STEP3), .LOSS1(LOSS1), .STEP_NS(STEP_NS)
    ) model (
        .vin(vin), .vbus_drive(0.0), .init(1'b0), .pd(1'b0), .bias_ok(1'b1),
        .en_lp(1'b0), .en_bp(1'b0), .en_op(1'b0), .en_inj(1'b0), .en_in(1'b1), .gain(GAIN_STEP[1:0]),
        .vfilter(vfilter), .vbp(vbp), .vlp(vlp), .vop1(vop1), .vbus(vbus), .bus_driven(bus_driven)
    );

    string tones_path;
    string out_path;
    integer tones_file;
    integer out_file;
    integer tone;
    real freq;
    real phase;
    real settle_ns;
    real record_ns;
    real elapsed_ns;
    real since_sample_ns;

    initial begin
        // refuse a step the gain pins can't carry
        if (GAIN_STEP < 0 || GAIN_STEP > 3) begin
            $display("model_tones_tb: GAIN_STEP %0d lies outside 0 to 3", GAIN_STEP);
            $finish(1);
        end

        // open the tone list and the record
        if (!$value$plusargs("tones=%s", tones_path) || !$value$plusargs("out=%s", out_path)) begin
            $display("model_tones_tb: usage +tones=FILE +out=FILE");
            $finish(1);
        end
        tones_file = $fopen(tones_path, "r");
        if (tones_file == 0) begin
            $display("model_tones_tb: cannot read %s", tones_path);
            $finish(1);
        end
        out_file = $fopen(out_path, "w");
        if (out_file == 0) begin
            $display("model_tones_tb: cannot write %s", out_path);
            $finish(1);
        end
        $fdisplay(out_file, "tone freq time vin vbp vlp");

        // step each tone with its phase carried on
        vin = 0.0;
        phase = 0.0;
        settle_ns = SETTLE_TAU * TAU * 1.0e9;
        tone = 0;
        while ($fscanf(tones_file, "%f\n", freq) == 1) begin
            record_ns = PERIODS / freq * 1.0e9;
            elapsed_ns = 0.0;
            since_sample_ns = SAMPLE_NS;
            while (elapsed_ns < settle_ns + record_ns) begin
                #(STEP_NS);
                phase = phase + 2.0 * PI * freq * STEP_NS * 1.0e-9;
                if (phase > 2.0 * PI)
                    phase = phase - 2.0 * PI;
                vin = AMPLITUDE * $sin(phase);
                elapsed_ns = elapsed_ns + STEP_NS;
                since_sample_ns = since_sample_ns + STEP_NS;
                if (elapsed_ns > settle_ns && since_sample_ns >= SAMPLE_NS) begin
                    $fdisplay(out_file, "%0d %.9e %.9e %.9e %.9e %.9e", tone, freq, $realtime * 1.0e-9, vin, vbp, vlp);
                    since_sample_ns = 0.0;
                end
            end
            tone = tone + 1;
        end

        $display("model_tones_tb: %0d tones recorded", tone);
        $fclose(out_file);
        $finish;
    end

endmodule
