// =============================================================================
// model_top.sv                      clock, reset and run length for the model
// =============================================================================
`timescale 1ns / 1ps

module model_top;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic dout;

    real fs     = 6.4e6;
    int  cycles = 256;
    real half;

    chord_model loop (.clk(clk), .rst(rst), .dout(dout));

    // clock starts once the period is known, to avoid a zero-delay loop
    initial begin
        void'($value$plusargs("fs=%f", fs));
        void'($value$plusargs("cycles=%d", cycles));
        if (fs <= 0.0) $fatal(1, "model_top: +fs must be positive");
        half = 0.5e9 / fs;
        forever begin
            #(half) clk = 1'b1;
            #(half) clk = 1'b0;
        end
    end

    // reset over three periods, released at the start of phase 1
    initial begin
        repeat (3) @(posedge clk);
        rst = 1'b0;
        repeat (cycles) @(negedge clk);
        #(half / 2.0);
        $finish;
    end

endmodule
