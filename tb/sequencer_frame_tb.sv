// Frame test of readout_sequencer: exposure of every row and the order of the edges in each read.
`timescale 1ns/1ps

module sequencer_frame_tb;

    localparam int ROWS = 4;
    localparam int FRAMES = 3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        run = 1'b0;
    logic        cfg_we = 1'b0;
    logic [4:0]  cfg_addr = '0;
    logic [11:0] cfg_data = '0;

    logic        rst, shr, shr_bot, shs, shs_bot;
    logic        row_en, reset_en, row_all, bus_rst, col, busy;
    logic [6:0]  row_addr, reset_addr, col_addr;
    logic        col_valid, frame_start;

    readout_sequencer dut (.*);

    always #10 clk = ~clk;

    int exposure = 0;
    int global_at = -1;
    int failures = 0;
    int cycle = 0;
    int period, row_on, row_off, rst_off, global_length;

    task automatic fail(input string message);
        $display("FAIL at cycle %0d: %s", cycle, message);
        failures++;
    endtask

    // selected rows as the array's decoder sees them
    function automatic logic [127:0] selected();
        logic [127:0] lines = '0;
        if (row_all)
            lines = '1;
        if (row_en)
            lines[row_addr] = 1'b1;
        if (reset_en)
            lines[reset_addr] = 1'b1;
        return lines;
    endfunction

    // edges of one read, in clocks
    typedef enum int {
        RST_OFF, SHS_BOT_OFF, SHS_OFF, ROW_OFF, SHR_BOT_OFF, SHR_OFF, ROW_ON,
        SHS_BOT_ON, SHS_ON, SHS_BOT_END, SHS_END, RST_ON, BUS_RST_OFF, COL_ON, COL_OFF,
        BUS_RST_ON, EDGES
    } edge_t;

    int read_edges [EDGES];
    int reads = 0;

    task automatic mark(input edge_t name);
        if (read_edges[name] < 0)
            read_edges[name] = cycle;
    endtask

    task automatic in_order(input edge_t earlier, input edge_t later);
        if (read_edges[earlier] < 0 || read_edges[later] < 0)
            fail($sformatf("read %0d: edge %s or %s missing", reads, earlier.name(), later.name()));
        else if (read_edges[earlier] >= read_edges[later])
            fail($sformatf("read %0d: %s (%0d) is not a clock before %s (%0d)", reads,
                           earlier.name(), read_edges[earlier], later.name(), read_edges[later]));
    endtask

    task automatic close_read();
        if (read_edges[ROW_ON] >= 0) begin
            in_order(RST_OFF, SHS_BOT_OFF);
            in_order(SHS_BOT_OFF, SHS_OFF);
            if (read_edges[ROW_OFF] >= 0) begin
                in_order(RST_OFF, ROW_OFF);
                in_order(ROW_OFF, ROW_ON);
            end
            in_order(SHR_BOT_OFF, SHR_OFF);
            in_order(SHR_OFF, ROW_ON);
            in_order(ROW_ON, SHS_BOT_ON);
            in_order(SHS_BOT_ON, SHS_ON);
            in_order(SHS_ON, SHS_BOT_END);
            in_order(SHS_BOT_END, SHS_END);
            in_order(SHS_END, RST_ON);
            in_order(SHS_END, BUS_RST_OFF);
            in_order(BUS_RST_OFF, COL_ON);
            in_order(COL_ON, COL_OFF);
            in_order(COL_OFF, BUS_RST_ON);
            reads++;
        end
        foreach (read_edges[name])
            read_edges[name] = -1;
    endtask

    // exposure of each row: its last deselection to its next read
    int last_release [128];
    int read_count [128];
    int exposures [$];

    logic [127:0] lines, last_lines;
    logic last_rst, last_shr, last_shr_bot, last_shs, last_shs_bot, last_bus_rst, last_col;
    logic last_row_en, last_reset_en, last_row_all;
    int start_cycle = -1;
    int global_start = -1;

    task automatic watch();
        lines = selected();

        // held in reset while rst_n is low
        if (!rst_n && !(rst && shr && shr_bot && shs && shs_bot && bus_rst && !col && lines == '0))
            fail("outputs not in their reset state while rst_n is low");

        // column only with every sample gate open and the bus released
        if (col && (shr || shr_bot || shs || shs_bot || bus_rst))
            fail("col high with a sample gate or the bus reset closed");

        // the read row alone on the bitline while C_S tracks it
        if (shs && row_en && reset_en && read_edges[ROW_ON] >= 0 && read_edges[SHS_END] < 0)
            fail("the reset pointer's row is selected while the signal is sampled");

        if (row_all && !rst)
            fail("global reset with the CTIA out of reset");

        // read edges, from the release of the CTIA reset to the next one
        if (!rst && last_rst) begin
            close_read();
            mark(RST_OFF);
            start_cycle = cycle - rst_off;
        end
        if (rst && !last_rst) mark(RST_ON);
        if (!shs_bot && last_shs_bot) begin
            if (read_edges[SHS_BOT_ON] < 0) mark(SHS_BOT_OFF); else mark(SHS_BOT_END);
        end
        if (!shs && last_shs) begin
            if (read_edges[SHS_ON] < 0) mark(SHS_OFF); else mark(SHS_END);
        end
        if (shs_bot && !last_shs_bot) mark(SHS_BOT_ON);
        if (shs && !last_shs) mark(SHS_ON);
        if (!shr_bot && last_shr_bot) mark(SHR_BOT_OFF);
        if (!shr && last_shr) mark(SHR_OFF);
        if ((last_row_en && !row_en) || (last_reset_en && !reset_en)) mark(ROW_OFF);
        if (row_en && !last_row_en) mark(ROW_ON);
        if (!bus_rst && last_bus_rst) mark(BUS_RST_OFF);
        if (bus_rst && !last_bus_rst) mark(BUS_RST_ON);
        if (col && !last_col) mark(COL_ON);
        if (!col && last_col) mark(COL_OFF);

        // global reset: long enough, and only at a row boundary
        if (row_all && !last_row_all) begin
            global_start = cycle;
            foreach (read_count[row])
                read_count[row] = 0;
            if (start_cycle >= 0 && cycle - start_cycle != period && busy && reads > 0)
                fail($sformatf("global reset began %0d clocks into a read", cycle - start_cycle));
        end
        if (!row_all && last_row_all && cycle - global_start < global_length)
            fail($sformatf("global reset of %0d clocks", cycle - global_start));

        // exposures
        for (int row = 0; row < 128; row++)
            if (!lines[row] && last_lines[row])
                last_release[row] = cycle;
        if (row_en && !last_row_en) begin
            if (read_count[row_addr] >= 1)
                exposures.push_back(cycle - last_release[row_addr]);
            read_count[row_addr]++;
        end

        {last_rst, last_shr, last_shr_bot, last_shs, last_shs_bot, last_bus_rst, last_col} =
            {rst, shr, shr_bot, shs, shs_bot, bus_rst, col};
        {last_row_en, last_reset_en, last_row_all} = {row_en, reset_en, row_all};
        last_lines = lines;
    endtask

    always @(posedge clk) begin
        #1;
        cycle++;
        watch();
    end

    task automatic write(input logic [4:0] address, input logic [11:0] value);
        @(negedge clk);
        cfg_we   = 1'b1;
        cfg_addr = address;
        cfg_data = value;
        @(negedge clk);
        cfg_we = 1'b0;
    endtask

    initial begin
        int expected;

        void'($value$plusargs("exposure=%d", exposure));
        void'($value$plusargs("global_at=%d", global_at));
        foreach (read_edges[name])
            read_edges[name] = -1;
        foreach (last_release[row])
            last_release[row] = 0;
        {last_rst, last_shr, last_shr_bot, last_shs, last_shs_bot, last_bus_rst} = '1;
        {last_col, last_row_en, last_reset_en, last_row_all} = '0;
        last_lines = '0;

        repeat (5) @(posedge clk);
        rst_n = 1'b1;
        write(5'd1, 12'(ROWS));
        write(5'd2, 12'(exposure));
        period = dut.timing[3];
        row_on = dut.timing[10];
        row_off = dut.timing[4];
        rst_off = dut.timing[5];
        global_length = dut.timing[0];
        if (global_length < 150)
            fail($sformatf("global reset register default %0d is under 3 us", global_length));
        run = 1'b1;

        // a global reset asked for in the middle of a read
        if (global_at >= 0) begin
            wait (reads == global_at);
            repeat (period / 2) @(negedge clk);
            write(5'd20, 12'd1);
        end

        wait (reads == FRAMES * ROWS + (global_at >= 0 ? ROWS : 0));
        run = 1'b0;
        repeat (2 * period) @(posedge clk);
        close_read();

        // every row exposed alike from the second frame on
        expected = (exposure > 0 && exposure < ROWS ? exposure : ROWS - 1) * period + row_on - row_off;
        if (exposures.size() < ROWS)
            fail($sformatf("only %0d exposures measured", exposures.size()));
        foreach (exposures[index])
            if (exposures[index] != expected)
                fail($sformatf("exposure %0d is %0d clocks, expected %0d", index, exposures[index], expected));

        if (busy || row_en || reset_en)
            fail("rows still selected after run fell");

        $display("reads = %0d", reads);
        $display("exposures = %0d", exposures.size());
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
