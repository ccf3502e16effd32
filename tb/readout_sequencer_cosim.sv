// d_cosim wrapper for readout_sequencer: one input vector, one output vector.
`timescale 1ns/1ps

module readout_sequencer_cosim (
    input  logic [2:0]  din,
    output logic [18:0] dout
);

    localparam int WRITES = 16;

    logic        clk, rst_n, run;
    logic        cfg_we = 1'b0;
    logic [4:0]  cfg_addr = '0;
    logic [11:0] cfg_data = '0;
    int          reads = 0;

    assign {run, rst_n, clk} = din;

    // Register writes come from the deck as plusargs +writeN=ADDRESS:VALUE:READS,
    // each made once READS row reads (falls of col) are done, in the order of N.
    logic column = 1'b0;

    always @(dout[6]) begin
        if (column && dout[6] === 1'b0)
            reads++;
        column = dout[6] === 1'b1;
    end

    initial begin : writes
        string text;
        int address [WRITES];
        int value [WRITES];
        int after [WRITES];
        int count;

        count = 0;
        for (int index = 0; index < WRITES; index++)
            if ($value$plusargs($sformatf("write%0d=%%s", index), text)) begin
                if ($sscanf(text, "%d:%d:%d", address[count], value[count], after[count]) != 3)
                    $fatal(1, "readout_sequencer_cosim: bad +write%0d=%s", index, text);
                count++;
            end

        wait (rst_n === 1'b1);
        for (int index = 0; index < count; index++) begin
            wait (reads >= after[index]);
            @(negedge clk);
            cfg_we   = 1'b1;
            cfg_addr = 5'(address[index]);
            cfg_data = 12'(value[index]);
            @(negedge clk);
            cfg_we = 1'b0;
        end
    end

    readout_sequencer_rows sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .run      (run),
        .cfg_we   (cfg_we),
        .cfg_addr (cfg_addr),
        .cfg_data (cfg_data),
        .dout     (dout)
    );

endmodule
