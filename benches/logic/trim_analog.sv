`timescale 1ns / 1ps

// currents relative to the core current target
module trim_analog (
    input  real        scale,
    input  real        iref,
    input  logic       test_en,
    input  logic [4:0] code,
    input  logic       iref_side,
    output logic       cmp
);

    localparam real BASE = 0.80;
    localparam real LSB = 0.0145;

    // a time literal as a module parameter's default reads as zero in Icarus 13
    localparam realtime SETTLE = 800ns;

    real  sense;
    real  half_lsb;
    logic decision;

    assign sense = scale * (BASE + LSB * code);
    assign half_lsb = 0.5 * LSB * scale;

    // iref_side moves the half-LSB sink from the sense copy onto iref
    assign decision = !test_en ? 1'b0
                    : iref_side ? sense > iref - half_lsb
                    : sense - half_lsb > iref;

    // the output keeps its old decision until the bias loop and comparator
    // have settled, so a sample taken early reads the previous trial
    initial cmp = 1'b0;

    always @(decision)
        cmp <= #SETTLE decision;

endmodule
