// d_cosim wrapper that holds the signal sample for 5 us (settling bench).
`timescale 1ns/1ps

module readout_sequencer_hold_cosim (
    input  logic [2:0]  din,
    output logic [18:0] dout
);

    logic       clk, rst_n, start;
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

    readout_sequencer_rows sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .cfg_we   (cfg_we),
        .cfg_addr (cfg_addr),
        .cfg_data (cfg_data),
        .dout     (dout)
    );

endmodule
