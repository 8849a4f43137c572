// Analog side of the macro

`timescale 1ns / 1ps

module analog_model (
    input  logic refclk,
    input  logic bias_en,
    input  logic det_clk_en,
    input  logic iref,
    input  logic damp,
    output logic bias_ok,
    output logic lo_valid,
    output logic det
);

    // Set for each run by the testbench
    realtime bias_delay   = 20.0;
    realtime growth_delay = 55.0;

    localparam realtime BIAS_FALL = 2.0;
    localparam realtime DECAY     = 3.0;
    localparam realtime LOADING   = 1.0;
    localparam realtime DECISION  = 1.5;

    logic biased;
    logic growing;
    logic oscillating;
    logic decision;
    int   evaluations = 0;

    // Start the bias with bias_en and IREF
    // The delays are inertial, so a start that loses bias_en or IREF before
    // BIAS_OK begins again from zero. They are written as processes because a
    // continuous assignment with variable delays lost falling edges in Icarus 13.
    assign biased = bias_en && iref;

    always begin
        wait (biased !== bias_ok);
        fork : bias_settle
            #(biased ? bias_delay : BIAS_FALL) bias_ok = biased;
            @(biased);
        join_any
        disable bias_settle;
    end

    // Grow the LO amplitude past the detector threshold
    // It grows from BIAS_OK but decays as soon as the tail current goes. The
    // damp input loads the tank and holds the amplitude below the threshold.
    assign growing = bias_ok && biased;

    always begin
        wait (growing !== oscillating);
        fork : amplitude_settle
            #(growing ? growth_delay : DECAY) oscillating = growing;
            @(growing);
        join_any
        disable amplitude_settle;
    end

    always @(oscillating, damp)
        lo_valid <= #(LOADING) oscillating && !damp;

    // Evaluate the comparator on falling REFCLK and latch its decision
    // With no bias DET rests at 1, so an evaluation made without BIAS_OK decides 1.
    always @(negedge refclk) begin
        if (det_clk_en === 1'b1 && bias_en === 1'b1) begin
            evaluations = evaluations + 1;
            decision = (bias_ok === 1'b1) ? lo_valid : 1'b1;
            #(DECISION);
            if (bias_en === 1'b1)
                det = decision;
        end
    end

    // Reset the latch while bias_en is low
    always @(bias_en)
        if (bias_en === 1'b0)
            det = 1'b0;

endmodule
