// =============================================================================
// decimator_tb.sv                    decimator checked against the model
// =============================================================================
`timescale 1ns / 1ps

module decimator_tb;

    localparam real PERIOD  = 156.25;
    localparam int  RATIO   = 128;
    localparam int  TAPS    = 3 * RATIO;
    localparam int  LATENCY = 4;
    localparam int  FULL    = 1 << 21;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        model_dout;
    logic        held_dout;
    logic        dout;
    logic [21:0] word;
    logic        valid;

    string  source   = "model";
    int     words    = 48;
    int     restart  = 0;
    bit     use_model;
    bit     level;

    longint weight [TAPS];
    bit     history [TAPS];
    longint expected [$];
    longint expected_edge [$];
    int     expected_number [$];

    longint edges;
    longint since_reset;
    longint decisions;
    int     issued;
    int     compared;
    int     failures;
    int     unknowns;
    bit     watching;

    longint value;
    int     number;
    bit     wrong;

    // -------------------------------------------------------------------------
    // Modulator, constant source and decimator
    // -------------------------------------------------------------------------
    chord_model model (
        .clk  (clk),
        .rst  (rst),
        .dout (model_dout)
    );

    // The constant source copies the model's timing: unknown while RST is high
    // and until the first falling edge after it.
    always @(negedge clk)
        held_dout <= rst ? 1'bx : level;

    assign dout = use_model ? model_dout : held_dout;

    chord_decimator dut (
        .clk   (clk),
        .rst   (rst),
        .dout  (dout),
        .word  (word),
        .valid (valid)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // sinc3 weights, three boxcars of 128 convolved
    // -------------------------------------------------------------------------
    function automatic void make_weights();
        longint once [TAPS];
        longint twice [TAPS];
        foreach (once[j]) once[j] = (j < RATIO) ? 1 : 0;
        foreach (twice[j]) begin
            twice[j] = 0;
            for (int k = 0; k < RATIO; k++)
                if (j - k >= 0) twice[j] += once[j - k];
        end
        foreach (weight[j]) begin
            weight[j] = 0;
            for (int k = 0; k < RATIO; k++)
                if (j - k >= 0) weight[j] += twice[j - k];
        end
    endfunction

    function automatic longint reference();
        longint total = 0;
        for (longint j = 0; j < TAPS && j < decisions; j++)
            if (history[(decisions - 1 - j) % TAPS]) total += weight[j];
        return total;
    endfunction

    // Words of a constant input, counted from 1 after reset
    function automatic longint constant_word(int number);
        if (!level) return 0;
        case (number)
            1:       return 357760;
            2:       return 1755776;
            default: return FULL;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Decisions, taken from the second rising edge after RST falls
    // -------------------------------------------------------------------------
    always @(posedge clk) begin
        edges++;
        if (rst) begin
            since_reset = 0;
            decisions   = 0;
            issued      = 0;
            expected.delete();
            expected_edge.delete();
            expected_number.delete();
        end else begin
            since_reset++;
            watching = 1'b1;
            if (since_reset >= 2) begin
                if ($isunknown(dout)) begin
                    failures++;
                    $display("unknown decision at %0t", $realtime);
                end
                history[decisions % TAPS] = (dout === 1'b1);
                decisions++;
                if (decisions % RATIO == 0) begin
                    issued++;
                    expected.push_back(reference());
                    expected_edge.push_back(edges);
                    expected_number.push_back(issued);
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Outputs, read at the falling edge
    // -------------------------------------------------------------------------
    always @(negedge clk) begin
        if (watching) begin
            foreach (word[bit_index])
                if ($isunknown(word[bit_index])) unknowns++;
            if ($isunknown(valid)) unknowns++;
        end

        if (valid === 1'b1 && !rst) begin
            if (expected.size() == 0) begin
                failures++;
                $display("word %0d at %0t with no reference", word, $realtime);
            end else begin
                value  = expected.pop_front();
                number = expected_number.pop_front();
                void'(expected_edge.pop_front());
                wrong = (word !== value[21:0]);
                if (!use_model && word !== constant_word(number)) wrong = 1'b1;
                if (wrong) begin
                    failures++;
                    if (failures <= 10)
                        $display("word %0d: got %0d, reference %0d", number, word, value);
                end
                compared++;
            end
        end

        while (expected.size() > 0 && edges - expected_edge[0] > LATENCY) begin
            failures++;
            $display("word %0d missing at %0t", expected_number[0], $realtime);
            void'(expected.pop_front());
            void'(expected_edge.pop_front());
            void'(expected_number.pop_front());
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    task automatic release_reset();
        repeat (8) @(posedge clk);
        #(PERIOD - 3.0) rst = 1'b0;
    endtask

    initial begin
        void'($value$plusargs("source=%s", source));
        void'($value$plusargs("words=%d", words));
        void'($value$plusargs("restart=%d", restart));
        use_model = (source == "model");
        level     = (source == "high");
        if (!use_model && source != "high" && source != "low") begin
            $display("unknown source %s", source);
            $fatal(1);
        end
        make_weights();

        release_reset();
        if (restart > 0) begin
            wait (compared == restart);
            @(posedge clk);
            #(PERIOD - 3.0) rst = 1'b1;
            release_reset();
        end

        fork
            wait (compared >= words);
            repeat ((words + 4) * RATIO) @(posedge clk);
        join_any
        disable fork;
        repeat (LATENCY + 2) @(posedge clk);

        if (compared < words) begin
            failures += words - compared;
            $display("%0d of %0d words compared", compared, words);
        end
        $display("words = %0d", compared);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
