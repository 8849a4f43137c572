// Wake-up sequencer

module wake_sequencer (
    input  logic refclk,
    input  logic en,
    input  logic det,
    output logic bias_en,
    output logic fast_charge,
    output logic det_clk_en,
    output logic ready
);

    // Gray code keeps every transition to one flop
    typedef enum logic [1:0] {
        WAIT  = 2'b00,
        COUNT = 2'b01,
        ON    = 2'b11
    } state_t;

    logic       en_meta;
    logic       en_sync;
    logic       sync_seen;
    logic       charge_done;
    logic [1:0] count;
    (* fsm_encoding = "none" *) state_t state;

    // Every flop is cleared while en is low. The clear is released
    // asynchronously to refclk, and only the synchroniser sees that release,
    // because every other flop holds its reset value until en_sync has risen.

    // Synchronise en
    always_ff @(posedge refclk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // Hold fast charge two cycles past the synchroniser
    always_ff @(posedge refclk or negedge en) begin
        if (!en) begin
            sync_seen   <= 1'b0;
            charge_done <= 1'b0;
        end else begin
            sync_seen   <= en_sync;
            charge_done <= sync_seen;
        end
    end

    // Wait for det, then count four cycles
    always_ff @(posedge refclk or negedge en) begin
        if (!en) begin
            state <= WAIT;
            count <= 2'd0;
        end else begin
            case (state)
                WAIT: begin
                    count <= 2'd0;
                    if (en_sync && det)
                        state <= COUNT;
                end
                COUNT: begin
                    count <= count + 2'd1;
                    if (count == 2'd3)
                        state <= ON;
                end
                ON: begin
                    count <= 2'd0;
                end
                default: begin
                    state <= WAIT;
                    count <= 2'd0;
                end
            endcase
        end
    end

    // Gate the outputs with en
    // en falls ahead of the asynchronous clears, which keeps every output
    // free of glitches while the flops reset.
    always_comb begin
        bias_en     = en;
        fast_charge = en && !charge_done;
        det_clk_en  = en && en_sync && (state != ON);
        ready       = en && (state == ON);
    end

endmodule
