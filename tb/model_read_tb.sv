// Reads a list of charges through the sequencer and the channel model, one row each.
`timescale 1ns/1ps

module model_read_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        run = 1'b0;
    logic        cfg_we = 1'b0;
    logic [4:0]  cfg_addr = '0;
    logic [11:0] cfg_data = '0;

    logic        rst, shr, shr_bot, shs, shs_bot;
    logic        row_en, reset_en, row_all, bus_rst, col, busy;
    logic        col_valid, frame_start;
    logic [6:0]  row_addr, reset_addr, col_addr;

    real q_fc = 0.0;
    real vout;

    readout_sequencer dut (.*);

    hawser_channel_model model (
        .rst    (rst),
        .shr    (shr),
        .shs    (shs),
        .row_en (row_en),
        .bus_rst(bus_rst),
        .col    (col),
        .q_fc   (q_fc),
        .vout   (vout)
    );

    // the deck's clock: rising at 5 ns and every 20 ns after
    initial begin
        #5;
        forever begin
            clk = 1'b1;
            #10 clk = 1'b0;
            #10;
        end
    end

    real charges [$];
    int  rows = 128;

    initial begin
        string path;
        int    file;
        real   charge;

        if (!$value$plusargs("charges=%s", path))
            $fatal(1, "model_read_tb: no +charges=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_read_tb: cannot open %s", path);
        while ($fscanf(file, "%f", charge) == 1)
            charges.push_back(charge);
        $fclose(file);
        if (charges.size() == 0)
            $fatal(1, "model_read_tb: %s holds no charge", path);
        void'($value$plusargs("rows=%d", rows));

        q_fc = charges[0];
        #30 rst_n = 1'b1;
        run = 1'b1;

        // the row count, written as the benches write it
        @(negedge clk);
        cfg_we   = 1'b1;
        cfg_addr = 5'd1;
        cfg_data = 12'(rows);
        @(negedge clk);
        cfg_we = 1'b0;
    end

    // each read is taken just after col falls, and the next row's charge set
    int reads = 0;

    always @(negedge col) begin
        #1;
        $display("read %0d %.6f %.9f", reads, charges[reads], vout);
        reads++;
        if (reads == charges.size()) begin
            $display("reads = %0d", reads);
            $finish;
        end
        q_fc = charges[reads];
    end

endmodule
