// ---------------------------------------------------------------------------
// ctrl_reset_tb.sv  Reset test of the controller, no unknown outputs
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module ctrl_reset_tb;

    localparam int HALF_PERIOD  = 5000;
    localparam int FRAME        = 64 * HALF_PERIOD;
    localparam int SAMPLE       = 250;
    localparam int REPORT_LIMIT = 20;

    logic       clock = 1'b0;
    logic       rst_n;
    logic       hi, up, cold;
    logic [4:0] ncode;
    logic [6:0] init_out, init_sto;
    logic       fire, bias_en, div_en, cmp_clk, zrst, sel, start;
    logic [6:0] pcode;
    logic [4:0] nshot;

    ctrl dut (
        .CLK      (clock),
        .RST_N    (rst_n),
        .HI       (hi),
        .UP       (up),
        .COLD     (cold),
        .NCODE    (ncode),
        .INIT_OUT (init_out),
        .INIT_STO (init_sto),
        .FIRE     (fire),
        .BIAS_EN  (bias_en),
        .DIV_EN   (div_en),
        .CMP_CLK  (cmp_clk),
        .ZRST     (zrst),
        .SEL      (sel),
        .PCODE    (pcode),
        .START    (start),
        .NSHOT    (nshot)
    );

    // The clock runs from time zero, through every reset.
    always #HALF_PERIOD clock = ~clock;

    // =======================================================================
    // Unknown outputs
    // =======================================================================
    // Every output is defined from 1 ns after RST_N is first asserted. They
    // are sampled every 250 ns, which falls 1 ns after each clock edge, and
    // on every change.
    logic checking = 1'b0;
    int   failures = 0;
    int   samples  = 0;

    task automatic check_known(input string when);
        samples++;
        // Icarus gives $isunknown of a concatenation wrongly, so any unknown
        // bit is found by the reduction XOR instead.
        if ((^{fire, bias_en, div_en, cmp_clk, zrst, sel, pcode, start, nshot}) === 1'bx) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("ctrl_reset_tb: unknown output %s at %0d ns: FIRE %b BIAS_EN %b DIV_EN %b CMP_CLK %b ZRST %b SEL %b PCODE %b START %b NSHOT %b",
                         when, $time, fire, bias_en, div_en, cmp_clk, zrst, sel, pcode, start, nshot);
        end
    endtask

    initial begin
        #1;
        forever begin
            if (checking) check_known("sampled");
            #SAMPLE;
        end
    end

    always @(fire, bias_en, div_en, cmp_clk, zrst, sel, pcode, start, nshot)
        if (checking) #0 check_known("on a change");

    // =======================================================================
    // Activity after release
    // =======================================================================
    // Each release must be followed by a FIRE pulse within two frames, so a
    // controller stuck at its reset values cannot pass.
    int fire_pulses = 0;

    always @(posedge fire) if (checking) fire_pulses++;

    // Every FIRE pulse lasts exactly one clock phase: a reset neither cuts
    // one short nor lets a glitch through.
    realtime fire_rose;

    always @(fire) begin
        if (fire === 1'b1) fire_rose = $realtime;
        if (fire === 1'b0 && checking && fire_rose > 0 &&
            ($realtime - fire_rose < HALF_PERIOD - 1 || $realtime - fire_rose > HALF_PERIOD + 1)) begin
            failures++;
            $display("ctrl_reset_tb: FIRE pulse of %0.1f ns ending at %0.1f ns", $realtime - fire_rose, $realtime);
        end
    end

    task automatic run_after_release(input string name, input int frames);
        int pulses_at_release;

        pulses_at_release = fire_pulses;
        #(frames * FRAME);
        if (fire_pulses == pulses_at_release) begin
            failures++;
            $display("ctrl_reset_tb: no FIRE within %0d frames after %s", frames, name);
        end
    endtask

    // =======================================================================
    // Stimulus
    // =======================================================================
    int half_cycles = 0;

    always @(posedge clock) begin
        #(HALF_PERIOD / 2);
        half_cycles++;
        hi = ~hi;
        up = hi ^ (half_cycles % 7 == 0);
    end

    initial begin
        rst_n    = 1'bx;
        hi       = 1'b0;
        up       = 1'b1;
        cold     = 1'b1;
        ncode    = 5'd13;
        init_out = 7'd33;
        init_sto = 7'd97;

        // power-up reset while the clock runs
        #2000;
        rst_n = 1'b0;
        #1;
        checking = 1'b1;
        #(9 * HALF_PERIOD - 1 + HALF_PERIOD / 2);
        rst_n = 1'b1;
        run_after_release("power-up reset", 2);

        // asserted with CLK high, in the middle of a frame, released with CLK low
        for (int edge_count = 0; edge_count < 64 && fire !== 1'b1; edge_count++) begin
            @(posedge clock);
            #1;
        end
        #(HALF_PERIOD / 2 - 1);
        init_out = 7'd127;
        init_sto = 7'd0;
        cold     = 1'b0;
        rst_n    = 1'b0;
        #(5 * HALF_PERIOD);
        rst_n = 1'b1;
        run_after_release("reset during FIRE", 2);

        // pulse of 1 us, shorter than a clock phase
        @(negedge clock);
        #(HALF_PERIOD * 17);
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        run_after_release("short reset pulse", 2);

        // released exactly at a CLK rise
        @(negedge clock);
        #(HALF_PERIOD / 3);
        init_out = 7'd0;
        init_sto = 7'd127;
        cold     = 1'b1;
        ncode    = 5'd31;
        rst_n    = 1'b0;
        @(posedge clock);
        @(posedge clock);
        rst_n = 1'b1;
        run_after_release("release at a CLK rise", 2);

        $display("ctrl_reset_tb: %0d samples, %0d FIRE pulses", samples, fire_pulses);
        $display("ctrl_reset_tb failures %0d", failures);
        $finish;
    end

endmodule
