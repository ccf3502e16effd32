// Reset test for readout_sequencer: prints every output on every clock.
`timescale 1ns/1ps

module sequencer_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        run;
    logic        cfg_we;
    logic [4:0]  cfg_addr;
    logic [11:0] cfg_data;

    logic        rst, shr, shr_bot, shs, shs_bot;
    logic        row_en, reset_en, row_all, bus_rst, col, busy;
    logic [6:0]  row_addr, reset_addr, col_addr;
    logic        col_valid, frame_start;

    readout_sequencer dut (.*);

    always #10 clk = ~clk;

    // sample on every falling edge once reset has been asserted
    int samples = 0;
    bit sampling = 1'b0;

    always @(negedge clk)
        if (sampling) begin
            $display("sample %0d %b", samples,
                     {rst, shr, shr_bot, shs, shs_bot, row_en, row_addr,
                      reset_en, reset_addr, row_all, bus_rst, col, col_addr,
                      col_valid, frame_start, busy});
            samples++;
        end

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic write(input logic [4:0] address, input logic [11:0] value);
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
        run    = 1'bx;
        cfg_we   = 1'bx;
        cfg_addr = 'x;
        cfg_data = 'x;
        #1 sampling = 1'b1;
        clocks(8);

        cfg_we = 1'b0;
        run  = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        clocks(5);

        // two frames of two rows with the reset pointer one row ahead, then a
        // global reset asked for in the middle of a read
        write(5'd1, 12'd2);
        write(5'd2, 12'd1);
        run = 1'b1;
        clocks(160 + 3 * 210 + 100);
        write(5'd20, 12'd1);
        clocks(160 + 210);
        run = 1'b0;
        clocks(250);

        // default timing after a second reset, cut short in mid frame
        rst_n = 1'b0;
        run = 1'bx;
        clocks(4);
        run = 1'b0;
        clocks(1);
        rst_n = 1'b1;
        clocks(3);
        run = 1'b1;
        clocks(400);
        rst_n = 1'b0;
        clocks(3);
        rst_n = 1'b1;
        run = 1'b0;
        clocks(200);

        // three columns in a short slot and a blank row, with a global reset
        // asked for during the column scan
        write(5'd1, 12'd2);
        write(5'd2, 12'd2);
        write(5'd21, 12'd3);
        write(5'd22, 12'd140);
        write(5'd23, 12'd1);
        run = 1'b1;
        clocks(160 + 4 * 605 + 300);
        write(5'd20, 12'd1);
        clocks(160 + 2 * 605);
        run = 1'b0;
        clocks(700);

        $display("samples %0d", samples);
        $finish;
    end

endmodule
