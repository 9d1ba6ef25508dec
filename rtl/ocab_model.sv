// OCAB filter model

`timescale 1ns / 1ps

module ocab_model #(
    parameter real F0_HZ       = 12.0e3,
    parameter real Q           = 10.0,
    parameter real PEAK_GAIN   = 1.0,
    parameter real LP_GAIN     = -0.1,
    parameter real BP_LIMIT_V  = 0.8,
    parameter real LP_LIMIT_V  = 0.8,
    parameter real INPUT_STEP1 = 2.0,
    parameter real INPUT_STEP2 = 4.0,
    parameter real INPUT_STEP3 = 8.0,
    parameter real LOSS1       = 0.0,
    parameter real STEP_NS     = 100.0,
    parameter real HOLD_NS     = 157.7e3
) (
    input  real  vin,
    input  real  vbus_drive,
    input  logic init,
    input  logic pd,
    input  logic bias_ok,
    input  logic en_lp,
    input  logic en_bp,
    input  logic en_op,
    input  logic en_inj,
    input  logic en_in,
    input  logic [1:0] gain,
    output real  vfilter,
    output real  vbp,
    output real  vlp,
    output real  vop1,
    output real  vbus,
    output logic bus_driven
);

    localparam real PI    = 3.14159265358979;
    localparam real OMEGA = 2.0 * PI * F0_HZ;
    localparam real STEP  = STEP_NS * 1.0e-9;

    // lowpass scale
    // The lowpass state x follows w0 bp / s, so its DC gain is PEAK_GAIN / Q and
    // the lowpass output LP_SCALE x has a DC gain of LP_GAIN at the 0 dB step.
    // The scale is -R3 Q0 / R2, so a gain step raises the lowpass gain with the
    // input coefficient and leaves the scale alone.
    localparam real LP_SCALE = LP_GAIN * Q / PEAK_GAIN;

    // input coefficient of the 0 dB step
    localparam real INPUT_SCALE = PEAK_GAIN / Q;
    localparam real INPUT_SIZE  = INPUT_SCALE < 0.0 ? -INPUT_SCALE : INPUT_SCALE;

    real bp;
    real x;
    real ratio;
    real damping;
    integer taps;
    logic request = 1'b0;
    logic timing = 1'b0;
    logic held;

    function automatic real clip(input real value, input real limit);
        if (value > limit)
            return limit;
        if (value < -limit)
            return -limit;
        return value;
    endfunction

    // input conductance of each gain step over the 0 dB step's
    // An unknown code gives no input, so an undriven gain pin shows as a silent bandpass.
    function automatic real input_ratio(input logic [1:0] code);
        case (code)
            2'b00:   return 1.0;
            2'b01:   return INPUT_STEP1;
            2'b10:   return INPUT_STEP2;
            2'b11:   return INPUT_STEP3;
            default: return 0.0;
        endcase
    endfunction

    // filter input from the pins and the bus
    // With both paths on, the two equal pass gates meet at the input resistor,
    // so the input takes their mean.
    always @* begin
        if (en_in && en_inj)
            vfilter = 0.5 * (vin + vbus_drive);
        else if (en_in)
            vfilter = vin;
        else if (en_inj)
            vfilter = vbus_drive;
        else
            vfilter = 0.0;
    end

    // hold from any request until HOLD_NS after the last release
    // A new request cancels the running timer, and the next release starts it again.
    always @* request = init || pd || !bias_ok;
    assign held = request || timing;

    always @(posedge request) begin
        disable release_timer;
        timing = 1'b0;
    end

    always @(negedge request) begin : release_timer
        timing = 1'b1;
        #(HOLD_NS);
        timing = 1'b0;
    end

    // integrate both states each step
    // The bandpass state is updated first and the lowpass state takes the new
    // value (semi-implicit Euler), which keeps the loop lossless, so the
    // resonance moves by (w0 h)^2 / 24, under 1e-5 at the default step.
    // A gain step scales the input coefficient by its conductance ratio, and op-amp
    // 1's loss on the added conductance adds (ratio - 1) INPUT_SIZE LOSS1 to 1/Q.
    initial begin
        bp = 0.0;
        x  = 0.0;
        forever begin
            #(STEP_NS);
            if (held) begin
                bp = 0.0;
                x  = 0.0;
            end else begin
                ratio   = input_ratio(gain);
                damping = 1.0 / Q + (ratio - 1.0) * INPUT_SIZE * LOSS1;
                bp = bp + STEP * OMEGA * (INPUT_SCALE * ratio * vfilter - damping * bp - x);
                bp = clip(bp, BP_LIMIT_V);
                x  = x + STEP * OMEGA * bp;
                x  = clip(x, LP_LIMIT_V / (LP_SCALE < 0.0 ? -LP_SCALE : LP_SCALE));
            end
            vbp  = bp;
            vop1 = bp;
            vlp  = LP_SCALE * x;
        end
    end

    // drop the outputs at once in power-down
    // The hold clears both states on the next step and keeps them clear while pd
    // is high, so only the outputs are set here.
    always @(posedge pd) begin
        vbp  = 0.0;
        vop1 = 0.0;
        vlp  = 0.0;
    end

    // drive the test bus from the selected taps
    always @* begin
        taps       = int'(en_lp) + int'(en_bp) + int'(en_op);
        bus_driven = taps != 0 && !en_inj;
        if (bus_driven)
            vbus = ((en_lp ? vlp : 0.0) + (en_bp ? vbp : 0.0) + (en_op ? vop1 : 0.0)) / taps;
        else
            vbus = vbus_drive;
    end

endmodule
