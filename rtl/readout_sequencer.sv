`timescale 1ns/1ps

// Readout sequencer for the hawser column channel.
//
// After rst_n rises we run one global reset, then, while run is high, read
// rows 0 to n_rows-1, idle through blank_rows empty row periods and roll into
// the next frame. A read keeps its row selected until the next row period has
// released the CTIA reset, and a reset pointer selects row k+exposure in row
// period k, counted through the blank rows, so every row is exposed for the
// same time. Each read ends in a column scan of one slot a column, which
// replays the bus reset and col edges of registers 16 to 19 every slot
// clocks; col_valid marks the last clock of each col for the converter and
// frame_start the first clock of row 0. Every output is a flop set or cleared
// when the tick counter equals a register, so nothing glitches.

module readout_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        cfg_we,
    input  logic [4:0]  cfg_addr,
    input  logic [11:0] cfg_data,
    output logic        rst,
    output logic        shr,
    output logic        shr_bot,
    output logic        shs,
    output logic        shs_bot,
    output logic        row_en,
    output logic [6:0]  row_addr,
    output logic        reset_en,
    output logic [6:0]  reset_addr,
    output logic        row_all,
    output logic        bus_rst,
    output logic        col,
    output logic [6:0]  col_addr,
    output logic        col_valid,
    output logic        frame_start,
    output logic        busy
);

    localparam int REGS = 20;

    localparam logic [4:0] T_GLOBAL      = 5'd0;
    localparam logic [4:0] N_ROWS        = 5'd1;
    localparam logic [4:0] EXPOSURE      = 5'd2;
    localparam logic [4:0] T_PERIOD      = 5'd3;
    localparam logic [4:0] T_ROW_OFF     = 5'd4;
    localparam logic [4:0] T_RST_OFF     = 5'd5;
    localparam logic [4:0] T_SHS_BOT_OFF = 5'd6;
    localparam logic [4:0] T_SHS_OFF     = 5'd7;
    localparam logic [4:0] T_SHR_BOT_OFF = 5'd8;
    localparam logic [4:0] T_SHR_OFF     = 5'd9;
    localparam logic [4:0] T_ROW_ON      = 5'd10;
    localparam logic [4:0] T_SHS_BOT_ON  = 5'd11;
    localparam logic [4:0] T_SHS_ON      = 5'd12;
    localparam logic [4:0] T_SHS_BOT_END = 5'd13;
    localparam logic [4:0] T_SHS_END     = 5'd14;
    localparam logic [4:0] T_RST_ON      = 5'd15;
    localparam logic [4:0] T_BUS_RST_OFF = 5'd16;
    localparam logic [4:0] T_COL_ON      = 5'd17;
    localparam logic [4:0] T_COL_OFF     = 5'd18;
    localparam logic [4:0] T_BUS_RST_ON  = 5'd19;
    localparam logic [4:0] COMMAND       = 5'd20;
    localparam logic [4:0] N_COLUMNS     = 5'd21;
    localparam logic [4:0] T_SLOT        = 5'd22;
    localparam logic [4:0] BLANK_ROWS    = 5'd23;

    // listed from register 19 down to register 0
    localparam logic [REGS*12-1:0] DEFAULTS = {
        12'd322, 12'd321, 12'd196, 12'd195, 12'd178, 12'd176, 12'd175, 12'd102, 12'd101, 12'd100,
        12'd97, 12'd96, 12'd62, 12'd61, 12'd60, 12'd70, 12'd325, 12'd8, 12'd128, 12'd160
    };

    // One column is the benches' channel, and the product writes 128. The
    // default slot keeps the bus reset closed for 63 clocks (1.26 us) between
    // columns, which brings the readout amplifier back from full scale to
    // 0.03 mV at ss.
    localparam logic [7:0]  COLUMNS_DEFAULT = 8'd1;
    localparam logic [11:0] SLOT_DEFAULT    = 12'd190;

    typedef enum logic [1:0] {GLOBAL, IDLE, READ, CLOSE} state_t;

    logic [REGS-1:0][11:0] timing;
    logic [7:0]  columns;
    logic [11:0] slot;
    logic [6:0]  blank_rows;
    state_t      state;
    logic [11:0] tick;
    logic [7:0]  row;
    logic [6:0]  column;
    logic        global_request;
    logic        phase_done;
    logic        slot_done;
    logic        last_row;
    logic        last_column;
    logic        reading;
    logic [7:0]  frame_rows;
    logic        pointer_active;
    logic [8:0]  pointer_sum;
    logic [7:0]  pointer_row;

    // register file and global reset request
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            timing         <= DEFAULTS;
            columns        <= COLUMNS_DEFAULT;
            slot           <= SLOT_DEFAULT;
            blank_rows     <= '0;
            global_request <= 1'b0;
        end else begin
            if (cfg_we && cfg_addr < 5'(REGS))
                timing[cfg_addr] <= cfg_data;
            if (cfg_we && cfg_addr == N_COLUMNS)
                columns <= cfg_data[7:0];
            if (cfg_we && cfg_addr == T_SLOT)
                slot <= cfg_data;
            if (cfg_we && cfg_addr == BLANK_ROWS)
                blank_rows <= cfg_data[6:0];
            if (cfg_we && cfg_addr == COMMAND && cfg_data[0])
                global_request <= 1'b1;
            else if (state == GLOBAL)
                global_request <= 1'b0;
        end

    // Row periods in a frame; rows from n_rows on are blank
    assign frame_rows = timing[N_ROWS][7:0] + {1'b0, blank_rows};
    assign reading    = row < timing[N_ROWS][7:0];
    assign last_row   = {1'b0, row} + 9'd1 >= {1'b0, frame_rows};

    // Column scan. Column 127 and tick 4095 end a slot whatever the registers
    // say, so that no setting can hold the scan for ever.
    assign last_column = {1'b0, column} + 8'd1 >= columns || &column;
    assign slot_done   = state == READ && !last_column
                         && ({1'b0, tick} + 13'd1 >= {1'b0, timing[T_BUS_RST_OFF]} + {1'b0, slot} || &tick);

    // end of the current phase
    assign phase_done = state == GLOBAL ? tick + 12'd1 >= timing[T_GLOBAL]
                      : state == READ   ? tick + 12'd1 >= timing[T_PERIOD] && last_column
                      : state == CLOSE  ? tick >= timing[T_ROW_OFF] : 1'b1;

    // reset pointer, row + exposure modulo the frame; an exposure of 0 or of a
    // whole frame leaves each row exposed from its own read to the next
    assign pointer_active = timing[EXPOSURE] != '0 && timing[EXPOSURE] < {4'd0, frame_rows};
    assign pointer_sum    = {1'b0, row} + {1'b0, timing[EXPOSURE][7:0]};
    assign pointer_row    = pointer_sum >= {1'b0, frame_rows} ? 8'(pointer_sum - {1'b0, frame_rows})
                                                              : pointer_sum[7:0];

    // frame state, row, column and tick counters
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state  <= GLOBAL;
            tick   <= '0;
            row    <= '0;
            column <= '0;
        end else begin
            if (phase_done)
                tick <= '0;
            else if (slot_done)
                tick <= timing[T_BUS_RST_OFF];
            else
                tick <= tick + 12'd1;

            if (state != READ || phase_done)
                column <= '0;
            else if (slot_done)
                column <= column + 7'd1;

            case (state)
                GLOBAL:
                    if (phase_done) begin
                        row <= '0;
                        if (run)
                            state <= READ;
                        else
                            state <= IDLE;
                    end
                IDLE: begin
                    row <= '0;
                    if (global_request)
                        state <= GLOBAL;
                    else if (run)
                        state <= READ;
                end
                READ:
                    if (phase_done) begin
                        if (global_request)
                            state <= GLOBAL;
                        else if (!run)
                            state <= CLOSE;
                        else
                            row <= last_row ? '0 : row + 8'd1;
                    end
                CLOSE:
                    if (phase_done)
                        state <= IDLE;
                default:
                    state <= IDLE;
            endcase
        end

    // phase outputs
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {rst, shr, shr_bot, shs, shs_bot, bus_rst} <= '1;
            {row_en, reset_en, row_all, col, col_valid, frame_start, busy} <= '0;
            row_addr   <= '0;
            reset_addr <= '0;
            col_addr   <= '0;
        end else
            case (state)
                GLOBAL: begin
                    {rst, shr, shr_bot, shs, shs_bot, bus_rst} <= '1;
                    {row_en, reset_en, col, col_valid, frame_start} <= '0;
                    row_all <= 1'b1;
                    busy    <= 1'b1;
                end
                IDLE: begin
                    {rst, shr, shr_bot, shs, shs_bot, bus_rst} <= '1;
                    {row_en, reset_en, row_all, col, col_valid, frame_start, busy} <= '0;
                end
                READ: begin
                    row_all     <= 1'b0;
                    busy        <= 1'b1;
                    frame_start <= tick == '0 && row == '0;
                    col_valid   <= reading && tick + 12'd1 == timing[T_COL_OFF];
                    if (tick == '0) begin
                        {rst, shr, shr_bot, shs, shs_bot} <= '1;
                        reset_en   <= pointer_active && pointer_row < timing[N_ROWS][7:0];
                        reset_addr <= pointer_row[6:0];
                    end
                    if (tick == timing[T_ROW_OFF])     {row_en, reset_en} <= '0;
                    if (tick == timing[T_RST_OFF])     rst     <= 1'b0;
                    if (tick == timing[T_SHS_BOT_OFF]) shs_bot <= 1'b0;
                    if (tick == timing[T_SHS_OFF])     shs     <= 1'b0;
                    if (tick == timing[T_SHR_BOT_OFF]) shr_bot <= 1'b0;
                    if (tick == timing[T_SHR_OFF])     shr     <= 1'b0;
                    if (tick == timing[T_ROW_ON] && reading) begin
                        row_en   <= 1'b1;
                        row_addr <= row[6:0];
                    end
                    if (tick == timing[T_SHS_BOT_ON])  shs_bot <= 1'b1;
                    if (tick == timing[T_SHS_ON])      shs     <= 1'b1;
                    if (tick == timing[T_SHS_BOT_END]) shs_bot <= 1'b0;
                    if (tick == timing[T_SHS_END])     shs     <= 1'b0;
                    if (tick == timing[T_RST_ON])      rst     <= 1'b1;
                    if (reading) begin
                        if (tick == timing[T_BUS_RST_OFF]) begin
                            bus_rst  <= 1'b0;
                            col_addr <= column;
                        end
                        if (tick == timing[T_COL_ON])      col     <= 1'b1;
                        if (tick == timing[T_COL_OFF])     col     <= 1'b0;
                        if (tick == timing[T_BUS_RST_ON])  bus_rst <= 1'b1;
                    end
                end
                CLOSE: begin
                    {rst, shr, shr_bot, shs, shs_bot, bus_rst} <= '1;
                    {col, col_valid, frame_start} <= '0;
                    if (tick == timing[T_ROW_OFF]) begin
                        {row_en, reset_en, busy} <= '0;
                    end
                end
                default: ;
            endcase

endmodule
