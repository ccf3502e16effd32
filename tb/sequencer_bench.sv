// Self-checking bench of readout_sequencer around the channel model, in Verilator.
`timescale 1ns/1ps

module sequencer_bench;

    // one channel model per column on the shared bus
    localparam int COLUMNS = 4;

    // The typical channel reads 0.691 V for 70 fC and its dark output sits
    // 4 to 6 mV under 0.35 V, so the model lands up to 15 mV off the ideal
    // line at full scale. 20 mV still splits every pair of bench charges
    // (5 fC apart, 50 mV) and any factor of 2 or sign slip.
    localparam real TOLERANCE_V = 0.020;

    localparam int MESSAGES = 12;
    localparam int TIMEOUT = 200000;

    // register addresses and reset values, as in the datasheet
    localparam int T_GLOBAL = 0, N_ROWS = 1, EXPOSURE = 2, T_PERIOD = 3, T_ROW_OFF = 4;
    localparam int T_RST_OFF = 5, T_ROW_ON = 10, T_BUS_RST_OFF = 16, T_COL_ON = 17, T_COL_OFF = 18;
    localparam int COMMAND = 20, N_COLUMNS = 21, T_SLOT = 22, BLANK_ROWS = 23, REGISTERS = 24;
    localparam int DEFAULTS [REGISTERS] = '{160, 128, 8, 325, 70, 60, 61, 62, 96, 97, 100, 101, 102,
                                            175, 176, 178, 195, 196, 321, 322, 0, 1, 190, 0};

    // the first landing's row of 210 clocks with its edges 30 clocks earlier
    // and a 2.5 us col, so the signal sample ends 76 clocks after the row edge
    localparam int COMPRESSED [20] = '{150, 0, 0, 310, 60, 50, 51, 52, 86, 87, 90, 91, 92,
                                       165, 166, 168, 180, 181, 306, 307};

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

    readout_sequencer dut (.*);

    always #10 clk = ~clk;

    // Channel models, with col decoded from col_addr as the array's column
    // decoder does it
    real charge [COLUMNS];
    real vout [COLUMNS];

    for (genvar column = 0; column < COLUMNS; column++) begin : channel
        logic selected;
        real  q_fc;
        real  out;

        assign selected = col && col_addr == 7'(column);

        hawser_channel_model model (
            .rst    (rst),
            .shr    (shr),
            .shs    (shs),
            .row_en (row_en),
            .bus_rst(bus_rst),
            .col    (selected),
            .q_fc   (q_fc),
            .vout   (out)
        );

        always_comb q_fc = charge[column];
        always_comb vout[column] = out;
    end

    // bench charges in fC, every one 5 fC from the next
    localparam int LEVELS = 12;
    localparam real CHARGES [LEVELS] = '{0.0, 70.0, 35.0, 10.0, 60.0, 20.0, 50.0, 5.0, 65.0, 30.0, 45.0, 15.0};

    // case totals
    string case_name;
    int    registers [REGISTERS];
    int    failures = 0;
    int    checks = 0;
    int    cases = 0;
    int    case_failures;
    int    case_checks;
    real   worst_error;

    task automatic check(input bit good, input string message);
        checks++;
        case_checks++;
        if (!good) begin
            failures++;
            case_failures++;
            if (case_failures <= MESSAGES)
                $display("MISS %s, clock %0d: %s", case_name, cycle, message);
        end
    endtask

    // Hazards are counted once, on the clock where they begin
    typedef enum int {
        COL_BUS_RST, COL_SHR, COL_SHR_BOT, COL_SHS, COL_SHS_BOT, COL_OUT_OF_RESET, COL_GLOBAL,
        TWO_ROWS, GLOBAL_OUT_OF_RESET, COL_ADDR_MOVED, VALID_WITHOUT_COL, RESET_STATE, HAZARDS
    } hazard_t;

    bit hazard_on [HAZARDS];

    task automatic hazard(input hazard_t name, input bit bad);
        checks++;
        case_checks++;
        if (bad && !hazard_on[name]) begin
            failures++;
            case_failures++;
            if (case_failures <= MESSAGES)
                $display("MISS %s, clock %0d: %s", case_name, cycle, name.name());
        end
        hazard_on[name] = bad;
    endtask

    // Edges of one row period, from the release of the CTIA reset to the next
    typedef enum int {
        RST_OFF, SHS_BOT_OFF, SHS_OFF, ROW_OFF, SHR_BOT_OFF, SHR_OFF, ROW_ON,
        SHS_BOT_ON, SHS_ON, SHS_BOT_END, SHS_END, RST_ON, EDGES
    } edge_t;

    int edges [EDGES];
    int bus_off [$];
    int bus_on [$];
    int col_on [$];
    int col_off [$];
    int col_order [$];
    int valid_at [$];
    int valid_column [$];

    task automatic mark(input edge_t name);
        if (edges[name] < 0)
            edges[name] = cycle;
    endtask

    task automatic in_order(input edge_t earlier, input edge_t later);
        check(edges[earlier] >= 0 && edges[later] >= 0 && edges[earlier] < edges[later],
              $sformatf("%s (%0d) is not a clock before %s (%0d)",
                        earlier.name(), edges[earlier], later.name(), edges[later]));
    endtask

    // Frame, row and exposure tracking
    int cycle = 0;
    int period;
    int reads_done;
    int last_row;
    int blank_periods;
    int period_start;
    int frame_start_at;
    int globals;
    int global_start;
    int global_requested;
    int read_number;
    int last_release [128];
    int read_count [128];
    int exposures;
    int exposure_expected;
    real latched [COLUMNS];

    logic [127:0] lines, last_lines;
    logic last_rst, last_shr, last_shr_bot, last_shs, last_shs_bot, last_bus_rst, last_col;
    logic last_row_en, last_row_all, last_col_valid, last_frame_start;
    logic [6:0] last_col_addr;
    bit transferring;

    function automatic logic [127:0] selected_lines();
        logic [127:0] selection = '0;
        if (row_all)
            selection = '1;
        if (row_en)
            selection[row_addr] = 1'b1;
        if (reset_en)
            selection[reset_addr] = 1'b1;
        return selection;
    endfunction

    function automatic int row_period();
        return registers[T_PERIOD] + (registers[N_COLUMNS] - 1) * registers[T_SLOT];
    endfunction

    task automatic clear_period();
        foreach (edges[name])
            edges[name] = -1;
        bus_off.delete();
        bus_on.delete();
        col_on.delete();
        col_off.delete();
        col_order.delete();
        valid_at.delete();
        valid_column.delete();
    endtask

    // checks of one row period, once it has ended
    task automatic close_period();
        int columns = registers[N_COLUMNS];

        if (edges[RST_OFF] < 0) begin
            clear_period();
            return;
        end

        in_order(RST_OFF, SHS_BOT_OFF);
        in_order(SHS_BOT_OFF, SHS_OFF);
        in_order(SHR_BOT_OFF, SHR_OFF);
        in_order(SHS_BOT_ON, SHS_ON);
        in_order(SHS_ON, SHS_BOT_END);
        in_order(SHS_BOT_END, SHS_END);
        in_order(SHS_END, RST_ON);
        if (edges[ROW_OFF] >= 0)
            in_order(RST_OFF, ROW_OFF);

        if (edges[ROW_ON] >= 0) begin
            if (edges[ROW_OFF] >= 0)
                in_order(ROW_OFF, ROW_ON);
            in_order(SHR_OFF, ROW_ON);
            in_order(ROW_ON, SHS_BOT_ON);

            // column scan
            check(col_on.size() == columns && col_off.size() == columns && bus_off.size() == columns
                  && bus_on.size() == columns,
                  $sformatf("%0d col pulses and %0d bus reset openings for %0d columns",
                            col_on.size(), bus_off.size(), columns));
            for (int slot = 0; slot < columns && slot < col_on.size() && slot < col_off.size()
                               && slot < bus_off.size() && slot < bus_on.size(); slot++) begin
                check(col_order[slot] == slot,
                      $sformatf("slot %0d reads column %0d", slot, col_order[slot]));
                check(bus_off[slot] + 1 == col_on[slot],
                      $sformatf("slot %0d: bus_rst opens at %0d, col at %0d", slot, bus_off[slot], col_on[slot]));
                check(col_on[slot] < col_off[slot] && col_off[slot] < bus_on[slot],
                      $sformatf("slot %0d: col %0d to %0d, bus_rst closes at %0d",
                                slot, col_on[slot], col_off[slot], bus_on[slot]));
                if (slot == 0) begin
                    check(edges[SHS_END] >= 0 && edges[SHS_END] < bus_off[0]
                          && edges[RST_ON] >= 0 && edges[RST_ON] < bus_off[0],
                          "the column scan starts before the signal sample ends or the CTIA is in reset");
                end else begin
                    check(bus_on[slot - 1] < bus_off[slot],
                          $sformatf("slot %0d: the bus reset was not closed after slot %0d", slot, slot - 1));
                    check(col_on[slot] - col_on[slot - 1] == registers[T_SLOT],
                          $sformatf("slot %0d starts %0d clocks after the one before, slot register %0d",
                                    slot, col_on[slot] - col_on[slot - 1], registers[T_SLOT]));
                end
            end

            // converter strobe in the last clock of each col
            check(valid_at.size() == columns, $sformatf("%0d col_valid pulses for %0d columns",
                                                        valid_at.size(), columns));
            for (int slot = 0; slot < valid_at.size() && slot < col_off.size(); slot++)
                check(valid_at[slot] + 1 == col_off[slot] && valid_column[slot] == slot,
                      $sformatf("col_valid %0d at %0d for column %0d, col falls at %0d",
                                slot, valid_at[slot], valid_column[slot], col_off[slot]));
            reads_done++;
        end else begin
            check(col_on.size() == 0 && bus_off.size() == 0 && valid_at.size() == 0,
                  "a column is read in a blank row period");
            blank_periods++;
        end

        clear_period();
    endtask

    // what the bench watches on each clock, between the edges
    task automatic watch();
        lines = selected_lines();

        if (!rst_n) begin
            hazard(RESET_STATE, !(rst && shr && shr_bot && shs && shs_bot && bus_rst && !col
                                  && !col_valid && !frame_start && lines == '0));
        end else begin
            hazard(RESET_STATE, 1'b0);

            // pairs that would short a capacitor, never on together
            hazard(COL_BUS_RST, col && bus_rst);
            hazard(COL_SHR, col && shr);
            hazard(COL_SHR_BOT, col && shr_bot);
            hazard(COL_SHS, col && shs);
            hazard(COL_SHS_BOT, col && shs_bot);
            hazard(COL_OUT_OF_RESET, col && !rst);
            hazard(COL_GLOBAL, col && row_all);
            hazard(GLOBAL_OUT_OF_RESET, row_all && !rst);
            hazard(COL_ADDR_MOVED, col && last_col && col_addr != last_col_addr);
            hazard(VALID_WITHOUT_COL, col_valid && !col);

            // the read row alone on the bitline while its charge moves to C_S
            if (row_en && !last_row_en)
                transferring = 1'b1;
            if (!shs && last_shs && edges[SHS_ON] >= 0)
                transferring = 1'b0;
            hazard(TWO_ROWS, transferring && (reset_en || row_all));
        end

        // row periods
        if (!rst && last_rst) begin
            close_period();
            mark(RST_OFF);
            if (period_start >= 0)
                check(cycle - period_start == period,
                      $sformatf("row period of %0d clocks, expected %0d", cycle - period_start, period));
            period_start = cycle;
            read_number++;
            for (int column = 0; column < COLUMNS; column++)
                charge[column] = CHARGES[(read_number * 5 + column * 7) % LEVELS];
        end
        if (rst && !last_rst) mark(RST_ON);
        if (!shs_bot && last_shs_bot) begin
            if (edges[SHS_BOT_ON] < 0) mark(SHS_BOT_OFF); else mark(SHS_BOT_END);
        end
        if (!shs && last_shs) begin
            if (edges[SHS_ON] < 0) mark(SHS_OFF); else mark(SHS_END);
        end
        if (shs_bot && !last_shs_bot) mark(SHS_BOT_ON);
        if (shs && !last_shs) mark(SHS_ON);
        if (!shr_bot && last_shr_bot) mark(SHR_BOT_OFF);
        if (!shr && last_shr) mark(SHR_OFF);
        if ((lines & ~last_lines) != (lines ^ last_lines) && !row_all && !last_row_all) mark(ROW_OFF);
        if (!bus_rst && last_bus_rst) bus_off.push_back(cycle);
        if (bus_rst && !last_bus_rst) bus_on.push_back(cycle);
        if (col && !last_col) begin
            col_on.push_back(cycle);
            col_order.push_back(int'(col_addr));
        end
        if (!col && last_col) col_off.push_back(cycle);
        if (col_valid) begin
            valid_at.push_back(cycle);
            valid_column.push_back(int'(col_addr));
            if (col_addr < 7'(COLUMNS))
                check_output(int'(col_addr));
        end

        // the read row and the frame it belongs to
        if (row_en && !last_row_en) begin
            mark(ROW_ON);
            if (last_row < 0) begin
                check(row_addr == 7'd0, $sformatf("row %0d read first after a global reset", row_addr));
            end else if (last_row == registers[N_ROWS] - 1) begin
                check(row_addr == 7'd0, $sformatf("row %0d read after the last row", row_addr));
                check(blank_periods == registers[BLANK_ROWS],
                      $sformatf("%0d blank row periods between frames, expected %0d",
                                blank_periods, registers[BLANK_ROWS]));
            end else begin
                check(int'(row_addr) == last_row + 1,
                      $sformatf("row %0d read after row %0d", row_addr, last_row));
                check(blank_periods == 0, $sformatf("%0d blank row periods inside a frame", blank_periods));
            end
            if (row_addr == 7'd0)
                check(frame_start_at >= 0 && cycle - frame_start_at == registers[T_ROW_ON],
                      $sformatf("frame_start %0d clocks before row 0 opens, expected %0d",
                                frame_start_at < 0 ? -1 : cycle - frame_start_at, registers[T_ROW_ON]));
            else
                check(frame_start_at < 0, $sformatf("frame_start before row %0d", row_addr));
            frame_start_at = -1;
            last_row = int'(row_addr);
            blank_periods = 0;

            if (read_count[row_addr] >= 1) begin
                exposures++;
                check(cycle - last_release[row_addr] - exposure_expected <= 1
                      && exposure_expected - (cycle - last_release[row_addr]) <= 1,
                      $sformatf("row %0d exposed for %0d clocks, expected %0d", row_addr,
                                cycle - last_release[row_addr], exposure_expected));
            end
            read_count[row_addr]++;
            foreach (latched[column])
                latched[column] = charge[column];
        end
        if (frame_start && !last_frame_start)
            frame_start_at = cycle;

        // global reset: at a row boundary, long enough, and the frame starts again
        if (row_all && !last_row_all) begin
            if (globals > 0) begin
                close_period();
                check(period_start >= 0
                      && cycle - (period_start - registers[T_RST_OFF]) == period,
                      "global reset does not start at a row boundary");
                check(global_requested >= 0 && reads_done == global_requested + 1,
                      $sformatf("global reset after %0d reads, asked for during read %0d",
                                reads_done, global_requested + 1));
            end
            globals++;
            global_start = cycle;
            period_start = -1;
            last_row = -1;
            blank_periods = 0;
            foreach (read_count[row])
                read_count[row] = 0;
        end
        if (!row_all && last_row_all)
            check(cycle - global_start >= registers[T_GLOBAL],
                  $sformatf("global reset of %0d clocks, register %0d", cycle - global_start,
                            registers[T_GLOBAL]));

        for (int row = 0; row < 128; row++)
            if (!lines[row] && last_lines[row])
                last_release[row] = cycle;

        {last_rst, last_shr, last_shr_bot, last_shs, last_shs_bot, last_bus_rst, last_col} =
            {rst, shr, shr_bot, shs, shs_bot, bus_rst, col};
        {last_row_en, last_row_all, last_col_valid, last_frame_start} = {row_en, row_all, col_valid, frame_start};
        last_col_addr = col_addr;
        last_lines = lines;
    endtask

    // the model's output half a clock before col falls
    task automatic check_output(input int column);
        real expected = 0.35 + latched[column] / 100.0;
        real error = vout[column] - expected;

        if ((error < 0 ? -error : error) > worst_error)
            worst_error = error < 0 ? -error : error;
        check(error <= TOLERANCE_V && error >= -TOLERANCE_V,
              $sformatf("column %0d reads %.4f V for %.0f fC, expected %.4f V", column, vout[column],
                        latched[column], expected));
    endtask

    // Outputs are watched 5 ns after each rising edge, clear of the bench's
    // own writes on the falling edge
    always @(posedge clk) begin
        cycle++;
        #5;
        watch();
    end

    task automatic write(input int address, input int value);
        @(negedge clk);
        cfg_we   = 1'b1;
        cfg_addr = 5'(address);
        cfg_data = 12'(value);
        @(negedge clk);
        cfg_we = 1'b0;
        if (address != COMMAND)
            registers[address] = value;
    endtask

    task automatic clocks_until_reads(input int count);
        int start = cycle;
        while (reads_done < count && cycle - start < TIMEOUT)
            @(negedge clk);
        check(reads_done >= count, $sformatf("only %0d of %0d reads done", reads_done, count));
    endtask

    // One case: reset, registers, frames, an optional global reset asked for
    // in the middle of a column scan, then run falls
    task automatic run_case(input string name, input int rows, input int columns, input int slot,
                            input int blank, input int exposure, input int frames,
                            input int global_after, input bit compressed);
        int reads;
        int frame_rows;
        int start;

        case_name = name;
        case_failures = 0;
        case_checks = 0;
        worst_error = 0.0;
        clear_period();
        exposures = 0;
        exposure_expected = 0;
        foreach (read_count[row]) begin
            read_count[row] = 0;
            last_release[row] = 0;
        end
        foreach (hazard_on[index])
            hazard_on[index] = 1'b0;
        foreach (charge[column]) begin
            charge[column] = 0.0;
            latched[column] = 0.0;
        end
        reads_done = 0;
        last_row = -1;
        blank_periods = 0;
        period_start = -1;
        frame_start_at = -1;
        globals = 0;
        global_requested = -1;
        read_number = 0;

        // the outputs under reset, from unknown inputs
        run = 1'b0;
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        foreach (registers[address])
            registers[address] = DEFAULTS[address];
        rst_n = 1'b1;

        // a negative setting leaves the register at its reset value
        write(N_ROWS, rows);
        write(EXPOSURE, exposure);
        if (columns >= 0)
            write(N_COLUMNS, columns);
        if (slot >= 0)
            write(T_SLOT, slot);
        if (blank >= 0)
            write(BLANK_ROWS, blank);
        if (compressed)
            for (int address = 0; address < 20; address++)
                if (address != N_ROWS && address != EXPOSURE)
                    write(address, COMPRESSED[address]);
        period = row_period();

        // every row exposed alike from its second read on
        frame_rows = rows + registers[BLANK_ROWS];
        exposure_expected = (exposure > 0 && exposure < frame_rows ? exposure : frame_rows - 1) * period
                            + registers[T_ROW_ON] - registers[T_ROW_OFF];
        run = 1'b1;

        reads = frames * rows;
        if (global_after >= 0) begin
            clocks_until_reads(global_after);
            start = cycle;
            while (!(col && int'(col_addr) == registers[N_COLUMNS] / 2) && cycle - start < TIMEOUT)
                @(negedge clk);
            global_requested = reads_done;
            write(COMMAND, 1);
            reads = global_after + 1 + frames * rows;
        end
        clocks_until_reads(reads);

        // run falls; the row in progress ends and every row is let go
        run = 1'b0;
        start = cycle;
        while (busy && cycle - start < TIMEOUT)
            @(negedge clk);
        repeat (2) @(negedge clk);
        close_period();
        check(!busy && !row_en && !reset_en && !col && rst && bus_rst,
              "rows selected or a switch open after run fell");
        check(globals == (global_after >= 0 ? 2 : 1),
              $sformatf("%0d global resets, expected %0d", globals, global_after >= 0 ? 2 : 1));

        check(exposures >= rows, $sformatf("only %0d exposures measured", exposures));

        cases++;
        $display("case %s: %0d reads, %0d exposures, %0d checks, %0d failed, model within %.1f mV",
                 name, reads_done, exposures, case_checks, case_failures, worst_error * 1e3);
    endtask

    initial begin
        foreach (edges[name])
            edges[name] = -1;
        {last_rst, last_shr, last_shr_bot, last_shs, last_shs_bot, last_bus_rst} = '1;
        {last_col, last_row_en, last_row_all, last_col_valid, last_frame_start} = '0;
        last_col_addr = '0;
        last_lines = '0;
        foreach (registers[address])
            registers[address] = DEFAULTS[address];

        //       name                              rows cols slot blank exp frames global compressed
        // (global: reads before a global reset is asked for)
        run_case("one column, default timing",       4,  -1,  -1,  -1,  0,  3,   -1, 1'b0);
        run_case("four columns, exposure 2",         4,   4,  -1,   0,  2,  3,   -1, 1'b0);
        run_case("three columns, 1 us bus reset",    5,   3, 177,   0,  1,  3,   -1, 1'b0);
        run_case("blank rows, pointer through them", 3,   2, 200,   2,  4,  3,   -1, 1'b0);
        run_case("whole-frame exposure, blank rows", 4,   1, 200,   3,  0,  3,   -1, 1'b0);
        run_case("global reset during a scan",       4,   3, 200,   0,  2,  2,    5, 1'b0);
        run_case("compressed row, two columns",      3,   2, 160,   1,  2,  3,   -1, 1'b1);

        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
