// Wake-up sequencer for d_cosim

// d_cosim lists run from the MSB: [din[3] din[2] din[1] din[0]] and [dout[3] dout[2] dout[1] dout[0]].
module wake_cosim (
    input  [3:0] din,
    output [3:0] dout
);

    wake_sequencer sequencer (
        .refclk      (din[3]),
        .en          (din[2]),
        .bias_ok     (din[1]),
        .det         (din[0]),
        .bias_en     (dout[3]),
        .fast_charge (dout[2]),
        .det_clk_en  (dout[1]),
        .ready       (dout[0])
    );

endmodule
