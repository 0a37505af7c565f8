// =============================================================================
// chord_decimator.sv                         sinc3 decimator by 128 for DOUT
// =============================================================================
`timescale 1ns / 1ps

module chord_decimator (
    input  logic        clk,
    input  logic        rst,
    input  logic        dout,
    output logic [21:0] word,
    output logic        valid
);

    localparam int WIDTH = 22;

    logic             idle;
    logic [6:0]       phase;
    logic [WIDTH-1:0] integ1, integ2, integ3;
    logic [WIDTH-1:0] sum1, sum2, sum3;
    logic [WIDTH-1:0] tap;
    logic             tap_ready;
    logic [WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;
    logic [WIDTH-1:0] comb1, comb2, comb3;

    // -------------------------------------------------------------------------
    // Integrators at 6.4 MHz
    // -------------------------------------------------------------------------
    assign sum1 = integ1 + WIDTH'(dout);
    assign sum2 = integ2 + sum1;
    assign sum3 = integ3 + sum2;

    // idle is RST one edge late. The first edge that sees RST low comes before
    // the modulator's first decision, so DOUT is unknown there and must not
    // reach an integrator, where it would never clear.
    always_ff @(posedge clk) begin
        idle <= rst;
    end

    always_ff @(posedge clk) begin
        if (idle) begin
            integ1    <= '0;
            integ2    <= '0;
            integ3    <= '0;
            phase     <= '0;
            tap       <= '0;
            tap_ready <= 1'b0;
        end else begin
            integ1    <= sum1;
            integ2    <= sum2;
            integ3    <= sum3;
            phase     <= phase + 7'd1;
            tap_ready <= phase == 7'd127;
            if (phase == 7'd127)
                tap <= sum3;
        end
    end

    // -------------------------------------------------------------------------
    // Combs at 50 kS/s
    // -------------------------------------------------------------------------
    assign comb1 = tap - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    always_ff @(posedge clk) begin
        if (idle) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            word        <= '0;
            valid       <= 1'b0;
        end else begin
            valid <= tap_ready;
            if (tap_ready) begin
                comb1_delay <= tap;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                word        <= comb3;
            end
        end
    end

endmodule
