// hortune replica and comparator model

`timescale 1ns / 1ps

module hortune_replica_model (
    input  logic       clk,
    input  logic [4:0] code,
    input  logic       rst,
    input  logic       az,
    input  logic       step,
    input  logic       cmp_clk,
    input  int         target,
    output logic       cmp
);

    // Ramp slope per cycle is the DAC base plus the code, in units
    localparam int  DAC_BASE           = 9;
    localparam int  INTEGRATION_CYCLES = 4;
    localparam time DECISION_DELAY     = 10ns;

    real ramp = 0.0;

    // Integrate over the cycle that ends at this edge
    always @(posedge clk) begin
        if (rst || az)
            ramp <= 0.0;
        else if (step)
            ramp <= ramp + real'(DAC_BASE + int'(code));
    end

    // The SR latch holds its decision and powers up unknown.
    // The threshold sits half a code step above the target's ramp after
    // the nominal integration, so the target is the last code under it.
    always @(posedge cmp_clk) begin
        #DECISION_DELAY;
        cmp = ramp > INTEGRATION_CYCLES * (DAC_BASE + target + 0.5);
    end

endmodule
