// d_cosim wrapper for readout_sequencer: one input vector, one output vector.
`timescale 1ns/1ps

module readout_sequencer_cosim (
    input  logic [2:0]  din,
    output logic [18:0] dout
);

    readout_sequencer_rows sequencer (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .start    (din[2]),
        .cfg_we   (1'b0),
        .cfg_addr (5'd0),
        .cfg_data (9'd0),
        .dout     (dout)
    );

endmodule
