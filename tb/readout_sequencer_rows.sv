// The sequencer with the benches' row lines: rows 0 to 10 each have their own, the rest share one.
`timescale 1ns/1ps

module readout_sequencer_rows (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        cfg_we,
    input  logic [4:0]  cfg_addr,
    input  logic [11:0] cfg_data,
    output logic [18:0] dout
);

    logic        rst, shr, shr_bot, shs, shs_bot;
    logic        row_en, reset_en, row_all, bus_rst, col, busy;
    logic [6:0]  row_addr, reset_addr;

    // the benches have one column and no converter
    logic [6:0]  col_addr;
    logic        col_valid, frame_start;

    logic [10:0] rows;

    readout_sequencer sequencer (.*);

    always_comb
        for (int row = 0; row < 11; row++)
            rows[row] = row_all | (row_en & row_addr == 7'(row)) | (reset_en & reset_addr == 7'(row));

    assign dout = {row_all | (row_en & row_addr >= 7'd11) | (reset_en & reset_addr >= 7'd11),
                   rows, col, bus_rst, shs_bot, shs, shr_bot, shr, rst};

endmodule
