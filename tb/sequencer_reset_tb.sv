// Reset test for readout_sequencer: prints every output on every clock.
`timescale 1ns/1ps

module sequencer_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       cfg_we;
    logic [4:0] cfg_addr;
    logic [8:0] cfg_data;

    logic       rst, shr, shr_bot, shs, shs_bot;
    logic       row_en, row_all, bus_rst, col, busy;
    logic [6:0] row_addr;

    readout_sequencer dut (.*);

    always #10 clk = ~clk;

    // sample on every falling edge once reset has been asserted
    int samples = 0;
    bit sampling = 1'b0;

    always @(negedge clk)
        if (sampling) begin
            $display("sample %0d %b", samples,
                     {rst, shr, shr_bot, shs, shs_bot, row_en, row_addr,
                      row_all, bus_rst, col, busy});
            samples++;
        end

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic write(input logic [4:0] address, input logic [8:0] value);
        cfg_addr = address;
        cfg_data = value;
        cfg_we   = 1'b1;
        clocks(1);
        cfg_we   = 1'b0;
        cfg_addr = 'x;
        cfg_data = 'x;
    endtask

    initial begin
        // unknown inputs under reset
        rst_n    = 1'b0;
        start    = 1'bx;
        cfg_we   = 1'bx;
        cfg_addr = 'x;
        cfg_data = 'x;
        #1 sampling = 1'b1;
        clocks(8);

        cfg_we = 1'b0;
        start  = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        clocks(5);

        // short frame of two rows with a shorter period
        write(5'd2, 9'd2);
        write(5'd3, 9'd120);
        start = 1'b1;
        clocks(4);
        start = 1'b0;
        clocks(20 + 50 + 2 * 120 + 30);

        // default timing after a second reset, cut short in mid frame
        rst_n = 1'b0;
        start = 1'bx;
        clocks(4);
        start = 1'b0;
        clocks(1);
        rst_n = 1'b1;
        clocks(3);
        start = 1'b1;
        clocks(200);
        rst_n = 1'b0;
        clocks(3);
        rst_n = 1'b1;
        start = 1'b0;
        clocks(100);

        $display("samples %0d", samples);
        $finish;
    end

endmodule
