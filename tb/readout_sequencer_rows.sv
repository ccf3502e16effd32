// The sequencer with the benches' row lines: rows 0 to 10 each have their own, the rest share one.
`timescale 1ns/1ps

module readout_sequencer_rows (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cfg_we,
    input  logic [4:0]  cfg_addr,
    input  logic [8:0]  cfg_data,
    output logic [18:0] dout
);

    logic       rst, shr, shr_bot, shs, shs_bot;
    logic       row_en, row_all, bus_rst, col, busy;
    logic [6:0] row_addr;
    logic [10:0] rows;

    readout_sequencer sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .cfg_we   (cfg_we),
        .cfg_addr (cfg_addr),
        .cfg_data (cfg_data),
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

    always_comb
        for (int row = 0; row < 11; row++)
            rows[row] = row_all | (row_en & row_addr == 7'(row));

    assign dout = {row_all | (row_en & row_addr >= 7'd11), rows, col, bus_rst, shs_bot, shs, shr_bot, shr, rst};

endmodule
