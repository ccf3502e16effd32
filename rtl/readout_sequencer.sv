`timescale 1ns/1ps

// Readout sequencer for the hawser column channel.
//
// A rising edge on start runs one frame: a global reset with every row
// selected, an exposure gap, n_rows row reads in order, and a closing reset
// phase that deselects the last row. One counter times each phase, and every
// output is a flop that is set or cleared when the counter equals one of the
// registers below, so the outputs trail the counter by one clock and never
// glitch. While rst_n is low and between frames, the CTIA reset, all four
// sample switches and the bus reset are held closed with every row off. The bus reset is closed whenever
// no column is selected, because the shared amplifier needs more than 200 ns
// to come back from a full-scale output.
//
// Registers (cfg_addr, default, meaning), times in clocks from the start of a
// row read unless noted:
//   0  t_global       60   length of the global reset
//   1  t_expose       10   length of the exposure gap
//   2  n_rows        128   rows read per frame, 1 to 128
//   3  t_period      210   length of one row read
//   4  t_row_off      10   previous row deselected, also in the closing phase
//   5  t_rst_off      20   rst low
//   6  t_shs_bot_off  21   shs_bot low after reset
//   7  t_shs_off      22   shs low after reset
//   8  t_shr_bot_off  56   shr_bot low
//   9  t_shr_off      57   shr low
//  10  t_row_on       60   row_en high with the new row_addr
//  11  t_shs_bot_on   61   shs_bot high
//  12  t_shs_on       62   shs high
//  13  t_shs_bot_end 135   shs_bot low
//  14  t_shs_end     136   shs low
//  15  t_bus_rst_on  207   bus_rst high, after col falls
//  16  t_bus_rst_off 155   bus_rst low
//  17  t_col_on      156   col high
//  18  t_col_off     206   col low

module readout_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cfg_we,
    input  logic [4:0] cfg_addr,
    input  logic [8:0] cfg_data,
    output logic       rst,
    output logic       shr,
    output logic       shr_bot,
    output logic       shs,
    output logic       shs_bot,
    output logic       row_en,
    output logic [6:0] row_addr,
    output logic       row_all,
    output logic       bus_rst,
    output logic       col,
    output logic       busy
);

    localparam int REGS = 19;

    localparam logic [4:0] T_GLOBAL      = 5'd0;
    localparam logic [4:0] T_EXPOSE      = 5'd1;
    localparam logic [4:0] N_ROWS        = 5'd2;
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
    localparam logic [4:0] T_BUS_RST_ON  = 5'd15;
    localparam logic [4:0] T_BUS_RST_OFF = 5'd16;
    localparam logic [4:0] T_COL_ON      = 5'd17;
    localparam logic [4:0] T_COL_OFF     = 5'd18;

    localparam logic [REGS*9-1:0] DEFAULTS = {
        9'd206, 9'd156, 9'd155, 9'd207, 9'd136, 9'd135, 9'd62, 9'd61, 9'd60,
        9'd57, 9'd56, 9'd22, 9'd21, 9'd20, 9'd10, 9'd210, 9'd128, 9'd10, 9'd60
    };

    typedef enum logic [2:0] {IDLE, GLOBAL, EXPOSE, READ, CLOSE} state_t;

    logic [REGS-1:0][8:0] timing;
    state_t     state;
    logic [8:0] tick;
    logic [8:0] phase_len;
    logic [7:0] row;
    logic [2:0] start_sync;
    logic       start_rise;
    logic       phase_done;
    logic       last_row;

    // register file
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            timing <= DEFAULTS;
        else if (cfg_we && cfg_addr < 5'(REGS))
            timing[cfg_addr] <= cfg_data;

    // start synchroniser and edge detect
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            start_sync <= '0;
        else
            start_sync <= {start_sync[1:0], start};

    assign start_rise = start_sync[1] & ~start_sync[2];

    // frame state and counters
    assign phase_len  = state == GLOBAL ? timing[T_GLOBAL]
                      : state == EXPOSE ? timing[T_EXPOSE] : timing[T_PERIOD];
    assign phase_done = state == CLOSE ? tick >= timing[T_ROW_OFF]
                                       : {1'b0, tick} + 10'd1 >= {1'b0, phase_len};

    assign last_row = {1'b0, row} + 9'd1 >= timing[N_ROWS];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            tick  <= '0;
            row   <= '0;
        end else begin
            tick <= phase_done ? '0 : tick + 9'd1;
            case (state)
                IDLE: begin
                    tick <= '0;
                    row  <= '0;
                    if (start_rise)
                        state <= GLOBAL;
                end
                GLOBAL:
                    if (phase_done)
                        state <= EXPOSE;
                EXPOSE:
                    if (phase_done)
                        state <= READ;
                READ:
                    if (phase_done) begin
                        if (last_row)
                            state <= CLOSE;
                        else
                            row <= row + 8'd1;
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
            {row_en, row_all, col, busy} <= '0;
            row_addr <= '0;
        end else begin
            case (state)
                IDLE: begin
                    {rst, shr, shr_bot, shs, shs_bot, bus_rst} <= '1;
                    {row_en, row_all, col, busy} <= '0;
                end
                GLOBAL: begin
                    {rst, shr, shr_bot, shs, shs_bot} <= '1;
                    row_all <= 1'b1;
                    busy    <= 1'b1;
                end
                EXPOSE:
                    row_all <= 1'b0;
                READ, CLOSE: begin
                    if (tick == '0)                  {rst, shr, shr_bot, shs, shs_bot} <= '1;
                    if (tick == timing[T_ROW_OFF])   row_en <= 1'b0;
                    if (state == READ) begin
                        if (tick == timing[T_RST_OFF])     rst     <= 1'b0;
                        if (tick == timing[T_SHS_BOT_OFF]) shs_bot <= 1'b0;
                        if (tick == timing[T_SHS_OFF])     shs     <= 1'b0;
                        if (tick == timing[T_SHR_BOT_OFF]) shr_bot <= 1'b0;
                        if (tick == timing[T_SHR_OFF])     shr     <= 1'b0;
                        if (tick == timing[T_ROW_ON]) begin
                            row_en   <= 1'b1;
                            row_addr <= row[6:0];
                        end
                        if (tick == timing[T_SHS_BOT_ON])  shs_bot <= 1'b1;
                        if (tick == timing[T_SHS_ON])      shs     <= 1'b1;
                        if (tick == timing[T_SHS_BOT_END]) shs_bot <= 1'b0;
                        if (tick == timing[T_SHS_END])     shs     <= 1'b0;
                        if (tick == timing[T_BUS_RST_ON])  bus_rst <= 1'b1;
                        if (tick == timing[T_BUS_RST_OFF]) bus_rst <= 1'b0;
                        if (tick == timing[T_COL_ON])      col     <= 1'b1;
                        if (tick == timing[T_COL_OFF])     col     <= 1'b0;
                    end
                end
                default: ;
            endcase
        end

endmodule
