// Wake-up sequencer

module wake_sequencer (
    input  logic refclk,
    input  logic en,
    input  logic bias_ok,
    input  logic det,
    output logic bias_en,
    output logic fast_charge,
    output logic det_clk_en,
    output logic ready
);

    // Gray code keeps every step of the wake-up to one flop
    typedef enum logic [1:0] {
        WAIT  = 2'b00,
        COUNT = 2'b01,
        ON    = 2'b11
    } state_t;

    logic       live;
    logic       ok_meta;
    logic       ok_sync;
    logic       ok_seen;
    logic       charge_done;
    logic [1:0] count;
    (* fsm_encoding = "none" *) state_t state;

    // Every flop is cleared while EN or BIAS_OK is low, so a lost bias
    // drops READY and restarts the fast charge at once. Its release is
    // asynchronous to refclk, and only ok_meta, the first synchroniser stage,
    // sees a changing input there. Every other flop keeps its reset value
    // until ok_sync has risen, so the release needs no timing.
    assign live = en && bias_ok;

    // Synchronise the release of the bias
    // ok_meta loads bias_ok, which is high whenever the clear is off, rather
    // than a constant that would need a tie cell.
    always_ff @(posedge refclk or negedge live) begin
        if (!live) begin
            ok_meta <= 1'b0;
            ok_sync <= 1'b0;
        end else begin
            ok_meta <= bias_ok;
            ok_sync <= ok_meta;
        end
    end

    // Hold fast charge two cycles past the synchroniser
    always_ff @(posedge refclk or negedge live) begin
        if (!live) begin
            ok_seen     <= 1'b0;
            charge_done <= 1'b0;
        end else begin
            ok_seen     <= ok_sync;
            charge_done <= ok_seen;
        end
    end

    // Wait for det with the bias there, then count four cycles of det
    always_ff @(posedge refclk or negedge live) begin
        if (!live) begin
            state <= WAIT;
            count <= 2'd0;
        end else begin
            case (state)
                WAIT: begin
                    count <= 2'd0;
                    if (ok_sync && det)
                        state <= COUNT;
                end
                COUNT: begin
                    if (!det) begin
                        state <= WAIT;
                        count <= 2'd0;
                    end else begin
                        count <= count + 2'd1;
                        if (count == 2'd3)
                            state <= ON;
                    end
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

    // Gate the outputs with EN and BIAS_OK
    // Both fall ahead of the asynchronous clears that they cause, which keeps
    // every output free of glitches while the flops reset.
    always_comb begin
        bias_en     = en;
        fast_charge = en && !charge_done;
        det_clk_en  = live && ok_sync && (state != ON);
        ready       = live && (state == ON);
    end

endmodule
