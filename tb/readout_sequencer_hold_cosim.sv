// d_cosim wrapper that holds the signal sample for 5 us (settling bench).
`timescale 1ns/1ps

module readout_sequencer_hold_cosim (
    input  logic [2:0]  din,
    output logic [18:0] dout
);

    logic       clk, rst_n, start;
    logic       rst, shr, shr_bot, shs, shs_bot;
    logic       row_en, row_all, bus_rst, col, busy;
    logic [6:0] row_addr;
    logic       cfg_we = 1'b0;
    logic [4:0] cfg_addr = 5'd0;
    logic [8:0] cfg_data = 9'd0;
    logic       written = 1'b0;

    assign clk = din[0];
    assign rst_n = din[1];
    assign start = din[2] & written;

    // shs stays closed 250 clocks after the row edge, and the column phase moves along
    task automatic write(input logic [4:0] address, input logic [8:0] value);
        @(negedge clk);
        cfg_we = 1'b1;
        cfg_addr = address;
        cfg_data = value;
    endtask

    initial begin
        wait (rst_n === 1'b1);
        write(5'd13, 9'd311);
        write(5'd14, 9'd312);
        write(5'd15, 9'd382);
        write(5'd16, 9'd330);
        write(5'd17, 9'd331);
        write(5'd18, 9'd381);
        write(5'd3, 9'd390);
        @(negedge clk);
        cfg_we = 1'b0;
        written = 1'b1;
    end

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

    // rows 0 to 10 each have their own line in the benches, the rest share one
    logic [10:0] rows;
    always_comb
        for (int row = 0; row < 11; row++)
            rows[row] = row_all | (row_en & row_addr == 7'(row));

    assign dout = {row_all | (row_en & row_addr >= 7'd11), rows, col, bus_rst, shs_bot, shs, shr_bot, shr, rst};

endmodule
