// d_cosim wrapper for readout_sequencer: one input vector, one output vector.
`timescale 1ns/1ps

module readout_sequencer_cosim (
    input  logic [2:0]  din,
    output logic [18:0] dout
);

    logic       rst, shr, shr_bot, shs, shs_bot;
    logic       row_en, row_all, bus_rst, col, busy;
    logic [6:0] row_addr;

    readout_sequencer sequencer (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .start    (din[2]),
        .cfg_we   (1'b0),
        .cfg_addr (5'd0),
        .cfg_data (9'd0),
        .rst      (rst),
        .shr      (shr),
        .shr_bot  (shr_bot),
        .shs      (shs),
        .shs_bot  (shs_bot),
        .row_en   (row_en),
        .row_addr (row_addr),
        .row_all  (row_all),
        .bus_rst  (bus_rst),
        .col      (col),
        .busy     (busy)
    );

    // rows 0 to 10 each have their own line in the benches, the rest share one
    logic [10:0] rows;
    always_comb
        for (int row = 0; row < 11; row++)
            rows[row] = row_all | (row_en & row_addr == 7'(row));

    assign dout = {row_all | (row_en & row_addr >= 7'd11), rows, col, bus_rst, shs_bot, shs, shr_bot, shr, rst};

endmodule
