// OCAB test register

module ocab_testreg (
    input  logic rst_n,
    input  logic tclk,
    input  logic tcs_n,
    input  logic tdi,
    output logic tdo,
    output logic init,
    output logic en_lp,
    output logic en_bp,
    output logic en_op,
    output logic en_inj,
    output logic en_in
);

    logic [2:0] shift;

    // shift in MSB first while selected
    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n)
            shift <= 3'b000;
        else if (!tcs_n)
            shift <= {shift[1:0], tdi};
    end

    // load the control word on deselect
    // The word (inject, sel[1:0]) is stored already decoded, one flip-flop per
    // enable, because a decoder behind the register would glitch a third enable
    // whenever both sel bits change.
    always_ff @(posedge tcs_n or negedge rst_n) begin
        if (!rst_n) begin
            en_lp  <= 1'b0;
            en_bp  <= 1'b0;
            en_op  <= 1'b0;
            en_inj <= 1'b0;
        end else begin
            en_lp  <= shift == 3'b001;
            en_bp  <= shift == 3'b010;
            en_op  <= shift == 3'b011;
            en_inj <= shift[2];
        end
    end

    assign tdo   = shift[2];
    assign init  = !rst_n;
    assign en_in = !en_inj;

endmodule
