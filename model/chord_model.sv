// =============================================================================
// chord_model.sv                  timed real-number model of the CHORD loop
// =============================================================================
`timescale 1ns / 1ps

module chord_model (
    input  logic clk,
    input  logic rst,
    output logic dout
);

    // -------------------------------------------------------------------------
    // Parameters from plusargs
    // -------------------------------------------------------------------------
    real vin    = 0.0;
    real amp    = 0.0;
    real freq   = 0.0;
    real fs     = 6.4e6;
    real vfs    = 0.8;
    real a1     = 1.0 / 3.0;
    real a2     = 0.3;
    real b2     = 0.1;
    real g      = 6.3e-4;
    real gain1  = 1e6;
    real gain2  = 1e6;
    real slew1  = 1e12;
    real slew2  = 1e12;
    real tau1   = 1e-12;
    real tau2   = 1e-12;
    real tset1  = 65e-9;
    real tset2  = 65e-9;
    real noise1 = 0.0;
    real noise2 = 0.0;
    real offset = 0.0;
    int  seed   = 1;
    string bits_name;
    int    bits_file = 0;

    // -------------------------------------------------------------------------
    // Loop state, volts differential
    // -------------------------------------------------------------------------
    real y1 = 0.0;
    real y2 = 0.0;
    real u  = 0.0;
    int  v  = 0;
    int  v_previous = 0;
    longint unsigned cycle = 0;
    bit  started = 0;

    longint unsigned state [2];

    localparam real PI = 3.14159265358979323846;

    initial begin
        void'($value$plusargs("vin=%f", vin));
        void'($value$plusargs("amp=%f", amp));
        void'($value$plusargs("freq=%f", freq));
        void'($value$plusargs("fs=%f", fs));
        void'($value$plusargs("vfs=%f", vfs));
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("b2=%f", b2));
        void'($value$plusargs("g=%f", g));
        void'($value$plusargs("gain1=%f", gain1));
        void'($value$plusargs("gain2=%f", gain2));
        void'($value$plusargs("slew1=%f", slew1));
        void'($value$plusargs("slew2=%f", slew2));
        void'($value$plusargs("tau1=%f", tau1));
        void'($value$plusargs("tau2=%f", tau2));
        void'($value$plusargs("tset1=%f", tset1));
        void'($value$plusargs("tset2=%f", tset2));
        void'($value$plusargs("noise1=%f", noise1));
        void'($value$plusargs("noise2=%f", noise2));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("seed=%d", seed));

        if (fs <= 0.0 || vfs <= 0.0 || gain1 <= 0.0 || gain2 <= 0.0 ||
            slew1 <= 0.0 || slew2 <= 0.0 || tau1 <= 0.0 || tau2 <= 0.0 ||
            tset1 < 0.0 || tset2 < 0.0 || noise1 < 0.0 || noise2 < 0.0)
            $fatal(1, "chord_model: fs, vfs, gain, slew and tau must be positive, tset and noise not negative");

        // two independent streams, one for each integrator
        state[0] = 64'h0123_4567_89AB_CDEF ^ longint'(seed);
        state[1] = 64'hFEDC_BA98_7654_3210 ^ (longint'(seed) << 32);

        if ($value$plusargs("bits=%s", bits_name)) begin
            bits_file = $fopen(bits_name, "w");
            if (bits_file == 0) begin
                $display("chord_model: cannot open %s", bits_name);
                $finish;
            end
        end
    end

    final begin
        if (bits_file != 0) $fclose(bits_file);
    end

    // -------------------------------------------------------------------------
    // Seeded normal deviates
    // -------------------------------------------------------------------------
    // splitmix64 and Box-Muller are written out in plain arithmetic, so that
    // both simulators draw the same sequence ($dist_normal is not portable).
    function automatic real uniform(int stream);
        longint unsigned z;
        state[stream] = state[stream] + 64'h9E37_79B9_7F4A_7C15;
        z = state[stream];
        z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal(int stream);
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform(stream)));
        angle  = 2.0 * PI * uniform(stream);
        return radius * $cos(angle);
    endfunction

    // -------------------------------------------------------------------------
    // Integrator with finite gain
    // -------------------------------------------------------------------------
    // Charge balance of a switched-capacitor integrator whose summing node
    // carries -y/A. ratio is the sum of its input capacitors over Ci.
    function automatic real integrate(real y, real step, real gain, real ratio);
        return (y * (1.0 + 1.0 / gain) + step) / (1.0 + (1.0 + ratio) / gain);
    endfunction

    // -------------------------------------------------------------------------
    // Slew, then exponential decay, within the phase
    // -------------------------------------------------------------------------
    function automatic real settle(real start, real target, real slew,
                                   real tau, real tset);
        real step, size, linear, slewing;
        step   = target - start;
        size   = (step < 0.0) ? -step : step;
        linear = slew * tau;
        if (size <= linear)
            return target - step * $exp(-tset / tau);
        slewing = (size - linear) / slew;
        if (slewing >= tset)
            return start + ((step < 0.0) ? -1.0 : 1.0) * slew * tset;
        return target - ((step < 0.0) ? -1.0 : 1.0) * linear
                        * $exp(-(tset - slewing) / tau);
    endfunction

    // -------------------------------------------------------------------------
    // Phase 1: second integrator, input sample and decision
    // -------------------------------------------------------------------------
    always @(negedge clk or posedge rst) begin
        if (rst) begin
            y1 = 0.0;
            y2 = 0.0;
            v = 0;
            v_previous = 0;
            cycle = 0;
            started = 0;
            dout <= 1'bx;
        end else begin
            u = vin + amp * $sin(2.0 * PI * freq * real'(cycle) / fs);
            y2 = settle(y2,
                        integrate(y2, a2 * (y1 + noise2 * normal(1))
                                      - b2 * real'(v_previous) * vfs,
                                  gain2, a2 + b2),
                        slew2, tau2, tset2);
            v = (y2 + offset >= 0.0) ? 1 : -1;
            dout <= (v > 0);
            if (bits_file != 0) $fdisplay(bits_file, "%0d", (v > 0) ? 1 : 0);
            v_previous = v;
            cycle = cycle + 1;
            started = 1;
        end
    end

    // -------------------------------------------------------------------------
    // Phase 2: first integrator
    // -------------------------------------------------------------------------
    // The SVMA output is held at VCM until the DAC edge has passed, so every
    // phase 2 starts from zero and settles to the whole of y1, not its change.
    always @(posedge clk) begin
        if (!rst && started) begin
            y1 = settle(0.0,
                        integrate(y1, a1 * (u + noise1 * normal(0)
                                            - real'(v) * vfs) - g * y2,
                                  gain1, a1 + ((g < 0.0) ? -g : g)),
                        slew1, tau1, tset1);
        end
    end

endmodule
