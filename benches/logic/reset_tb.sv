// Sequencer reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam realtime PERIOD = 25.0;
    localparam int WAKE_UPS = 2;
    localparam int WAKE_LIMIT = 20;

    logic refclk = 1'bx;
    logic clock_running = 1'b0;
    logic en = 1'bx;
    logic iref = 1'b1;
    logic bias_ok_known = 1'b0;
    logic det_known = 1'b0;

    wire model_bias_ok, model_det, lo_valid;
    wire bias_en, fast_charge, det_clk_en, ready;

    // Hold bias_ok and det unknown until the bias cell and the comparator have started
    wire bias_ok = bias_ok_known ? model_bias_ok : 1'bx;
    wire det = det_known ? model_det : 1'bx;

    wake_sequencer dut (
        .refclk, .en, .bias_ok, .det,
        .bias_en, .fast_charge, .det_clk_en, .ready
    );

    analog_model analog (
        .refclk, .bias_en, .det_clk_en, .iref, .damp(1'b0),
        .bias_ok(model_bias_ok), .lo_valid, .det(model_det)
    );

    // Run REFCLK once it has started
    always begin
        #(PERIOD / 2);
        if (clock_running)
            refclk = !refclk;
    end

    // Make det known at the first comparator evaluation
    always @(negedge refclk)
        if (det_clk_en === 1'b1)
            det_known = 1'b1;

    // Count unknown output samples once EN and REFCLK are known
    bit inputs_known = 1'b0;
    int samples = 0;
    int unknowns = 0;
    int wake_ups = 0;

    always @(en, refclk)
        if (en !== 1'bx && en !== 1'bz && refclk !== 1'bx && refclk !== 1'bz)
            inputs_known = 1'b1;

    task automatic sample;
        logic [3:0] outputs;
        outputs = {bias_en, fast_charge, det_clk_en, ready};
        if (inputs_known)
            foreach (outputs[index]) begin
                samples++;
                if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                    unknowns++;
            end
    endtask

    always @(refclk) sample();
    always @(bias_en, fast_charge, det_clk_en, ready) sample();

    // Count the wake-ups
    logic ready_before = 1'bx;

    always @(ready) begin
        if (ready_before === 1'b0 && ready === 1'b1)
            wake_ups++;
        ready_before = ready;
    end

    // Wake up, with bias_ok unknown until 2 ns after EN, and power down
    // Both lie in the same REFCLK cycle, so the synchroniser samples bias_ok
    // only once it is known, as it would from the bias cell.
    task automatic wake_up;
        @(posedge refclk);
        #3.0;
        en = 1'b1;
        #2.0;
        bias_ok_known = 1'b1;
        for (int edge_count = 0; edge_count < WAKE_LIMIT && ready !== 1'b1; edge_count++)
            @(posedge refclk);
        repeat (5) @(posedge refclk);
        #3.0;
        en = 1'b0;
    endtask

    initial begin
        // Clear with EN, then start REFCLK, all other inputs still unknown
        #10.0;
        en = 1'b0;
        #10.0;
        refclk = 1'b0;
        clock_running = 1'b1;
        #(5 * PERIOD);
        wake_up();

        // Sleep with bias_ok and det unknown again, and wake up once more
        #1.0;
        bias_ok_known = 1'b0;
        det_known = 1'b0;
        #(8 * PERIOD);
        wake_up();

        #(4 * PERIOD);
        $display("reset test: %0d samples, %0d unknown, %0d of %0d wake-ups", samples, unknowns, wake_ups, WAKE_UPS);
        $finish(0);
    end

endmodule
