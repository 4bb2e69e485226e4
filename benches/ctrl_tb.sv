// ---------------------------------------------------------------------------
// ctrl_tb.sv  Self-checking testbench of the controller
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module ctrl_tb;

    // =======================================================================
    // Settings
    // =======================================================================
    localparam int HALF_PERIOD    = 5000;
    localparam int FRAME_CYCLES   = 32;
    localparam int CODE_MAX       = 127;
    localparam int BASE_UNITS     = 19;
    localparam int OUT_FIRST_LEN  = 8;
    localparam int OUT_FIRST_CODE = 24;
    localparam int SEED           = 32'h5eed_c7a1;
    localparam int REPORT_LIMIT   = 20;

    localparam int PATH_OUT       = 0;
    localparam int PATH_STO       = 1;

    // phases of the run, in frames: unbiased with resets, UP mostly high,
    // UP mostly low, unbiased with resets, then the same for the start mode
    // after the cold reset at frame 1000
    localparam int PHASE_UP_START   = 160;
    localparam int PHASE_DOWN_START = 560;
    localparam int PHASE_LAST_START = 960;
    localparam int COLD_UP_START    = 1024;
    localparam int COLD_DOWN_START  = 1424;
    localparam int COLD_LAST_START  = 1824;
    localparam int FRAME_COUNT      = 2048;

    // =======================================================================
    // Device under test
    // =======================================================================
    // Every input of the controller is one field here. A new pin is added to
    // this struct, to drive_inputs and to the instance, and the model reads
    // it through the per-path rules.
    typedef struct packed {
        logic       rst_n;
        logic       hi;
        logic       up;
        logic       cold;
        logic [4:0] ncode;
        logic [6:0] init_out;
        logic [6:0] init_sto;
    } ctrl_inputs_t;

    ctrl_inputs_t inputs;
    logic         clock;
    logic         fire, bias_en, div_en, cmp_clk, zrst, sel, start;
    logic [6:0]   pcode;
    logic [4:0]   nshot;

    ctrl dut (
        .CLK      (clock),
        .RST_N    (inputs.rst_n),
        .HI       (inputs.hi),
        .UP       (inputs.up),
        .COLD     (inputs.cold),
        .NCODE    (inputs.ncode),
        .INIT_OUT (inputs.init_out),
        .INIT_STO (inputs.init_sto),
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

    // =======================================================================
    // Reference model
    // =======================================================================
    // The controller leaves reset on the third CLK rise after RST_N rises,
    // and that rise counts as cycle 30. The warm start loads both codes at
    // the next CLK fall. A reset asserted while FIRE is high takes effect at
    // the CLK fall that ends FIRE, so the packet keeps its path and codes.
    logic       model_in_reset;
    logic       model_reset_deferred;
    int         model_sync_rises;
    localparam int SYNC_RISES = 3;
    logic       model_warm_pending;
    int         model_cycle;
    logic [6:0] model_code [2];
    logic       model_starting [2];
    int         model_length [2];

    logic       expect_fire, expect_bias_en, expect_div_en, expect_cmp_clk;
    logic       expect_zrst, expect_sel;

    // coverage
    int frames_started;
    int warm_starts;
    int steps            [2];
    int saturated_high   [2];
    int saturated_low    [2];
    int cold_starts;
    int start_code_steps [2];
    int start_length_up  [2];
    int start_length_low [2];
    int start_code_high  [2];
    int handovers        [2];
    int deferred_resets;

    // -----------------------------------------------------------------------
    // Per-path rules
    // -----------------------------------------------------------------------
    // Code loaded by the warm start, at the first CLK fall out of reset. With
    // COLD the rail path takes a fixed pair and storage half its INIT code.
    function automatic logic [6:0] start_code(input int path, input ctrl_inputs_t sampled);
        if (sampled.cold)
            return (path == PATH_STO) ? sampled.init_sto / 2 : OUT_FIRST_CODE;
        return (path == PATH_STO) ? sampled.init_sto : sampled.init_out;
    endfunction

    function automatic int start_length(input int path, input ctrl_inputs_t sampled);
        return (sampled.cold && path == PATH_OUT) ? OUT_FIRST_LEN : 0;
    endfunction

    // Step of a path in the start mode: UP lengthens the PMOS code by one, or
    // shortens the NMOS length once the code is at its top; no UP lengthens
    // the NMOS length until it reaches the trimmed on-time, then hands over.
    function automatic void start_step(input int path, input ctrl_inputs_t sampled);
        if (sampled.up) begin
            if (model_code[path] != CODE_MAX) begin
                start_code_steps[path]++;
                model_code[path] = model_code[path] + 1;
            end else if (model_length[path] != 0) begin
                start_code_high[path]++;
                model_length[path]--;
            end else begin
                start_code_high[path]++;
                start_length_low[path]++;
            end
        end else if (model_length[path] >= BASE_UNITS + sampled.ncode) begin
            handovers[path]++;
            model_starting[path] = 1'b0;
        end else begin
            start_length_up[path]++;
            model_length[path]++;
        end
    endfunction

    // NMOS code and START seen by the one-shot for the path selected
    function automatic logic expected_start(input int path);
        return model_starting[path] && model_length[path] < BASE_UNITS;
    endfunction

    function automatic logic [4:0] expected_nshot(input int path, input ctrl_inputs_t now);
        if (!model_starting[path])             return now.ncode;
        if (model_length[path] < BASE_UNITS)   return model_length[path];
        return model_length[path] - BASE_UNITS;
    endfunction

    // Step of path SEL at cycle 1 fall
    function automatic logic [6:0] step_code(input int path, input logic [6:0] code,
                                             input ctrl_inputs_t sampled);
        steps[path]++;
        if (sampled.up) begin
            if (code == CODE_MAX) begin
                saturated_high[path]++;
                return code;
            end
            return code + 7'd1;
        end
        if (code == 7'd0) begin
            saturated_low[path]++;
            return code;
        end
        return code - 7'd1;
    endfunction

    // -----------------------------------------------------------------------
    // Frame timing
    // -----------------------------------------------------------------------
    function automatic void model_reset();
        model_in_reset     = 1'b1;
        model_reset_deferred = 1'b0;
        model_sync_rises   = 0;
        model_warm_pending = 1'b0;
        model_code[PATH_OUT] = 7'd0;
        model_code[PATH_STO] = 7'd0;
        model_starting[PATH_OUT] = 1'b0;
        model_starting[PATH_STO] = 1'b0;
        model_length[PATH_OUT]   = 0;
        model_length[PATH_STO]   = 0;
        expect_fire    = 1'b0;
        expect_bias_en = 1'b0;
        expect_div_en  = 1'b0;
        expect_cmp_clk = 1'b0;
        expect_zrst    = 1'b1;
        expect_sel     = 1'b0;
    endfunction

    function automatic void model_rise(input ctrl_inputs_t sampled);
        if (!sampled.rst_n) return;

        if (model_in_reset) begin
            model_sync_rises++;
            if (model_sync_rises == SYNC_RISES) begin
                model_in_reset     = 1'b0;
                model_cycle        = 30;
                model_warm_pending = 1'b1;
            end
            return;
        end

        model_cycle = (model_cycle + 1) % FRAME_CYCLES;
        case (model_cycle)
            31: expect_div_en = 1'b1;
            0: begin
                expect_cmp_clk = 1'b1;
                frames_started++;
            end
            1: expect_fire = 1'b1;
            // ZRST waits for cycle 2 rise, half a cycle after UP is sampled
            2: expect_zrst = 1'b1;
            default: ;
        endcase
    endfunction

    function automatic void model_fall(input ctrl_inputs_t sampled);
        if (model_reset_deferred) model_reset();
        if (model_in_reset) return;

        if (model_warm_pending) begin
            model_code[PATH_OUT]     = start_code(PATH_OUT, sampled);
            model_code[PATH_STO]     = start_code(PATH_STO, sampled);
            model_length[PATH_OUT]   = start_length(PATH_OUT, sampled);
            model_length[PATH_STO]   = start_length(PATH_STO, sampled);
            model_starting[PATH_OUT] = sampled.cold;
            model_starting[PATH_STO] = sampled.cold;
            model_warm_pending       = 1'b0;
            warm_starts++;
            if (sampled.cold) cold_starts++;
        end

        case (model_cycle)
            0: begin
                expect_sel     = sampled.hi;
                expect_div_en  = 1'b0;
                expect_cmp_clk = 1'b0;
                expect_bias_en = 1'b1;
                expect_zrst    = 1'b0;
            end
            1: begin
                if (model_starting[expect_sel]) start_step(expect_sel, sampled);
                else model_code[expect_sel] = step_code(expect_sel, model_code[expect_sel], sampled);
                expect_fire    = 1'b0;
                expect_bias_en = 1'b0;
            end
            default: ;
        endcase
    endfunction

    // =======================================================================
    // Checking
    // =======================================================================
    int failures;
    int checks;

    task automatic compare(input string name, input logic [6:0] actual, input logic [6:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("ctrl_tb: mismatch at %0d ns, frame %0d cycle %0d: %s is %b, expected %b",
                         $time, frames_started, model_cycle, name, actual, expected);
        end
    endtask

    task automatic check_outputs();
        compare("FIRE",    fire,    expect_fire);
        compare("BIAS_EN", bias_en, expect_bias_en);
        compare("DIV_EN",  div_en,  expect_div_en);
        compare("CMP_CLK", cmp_clk, expect_cmp_clk);
        compare("ZRST",    zrst,    expect_zrst);
        compare("SEL",     sel,     expect_sel);
        compare("PCODE",   pcode,   model_code[expect_sel]);
        compare("START",   start,   expected_start(expect_sel));
        compare("NSHOT",   nshot,   expected_nshot(expect_sel, inputs));
    endtask

    task automatic require(input string name, input int count);
        if (count == 0) begin
            failures++;
            $display("ctrl_tb: not covered: %s", name);
        end
    endtask

    // =======================================================================
    // Stimulus
    // =======================================================================
    logic [31:0] random_state = SEED;

    function automatic logic [31:0] next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    // chance of UP in eighths
    function automatic int up_eighths();
        if (frames_started >= COLD_LAST_START)  return 4;
        if (frames_started >= COLD_DOWN_START)  return 1;
        if (frames_started >= COLD_UP_START)    return 7;
        if (frames_started >= PHASE_LAST_START) return 4;
        if (frames_started >= PHASE_DOWN_START) return 1;
        if (frames_started >= PHASE_UP_START)   return 7;
        return 4;
    endfunction

    // Resets are asserted half-way through a phase of the given frame and
    // cycle (high is the CLK phase), held for a number of half cycles, and
    // load new INIT codes.
    typedef struct packed {
        int         frame;
        int         cycle;
        logic       high;
        int         hold;
        logic       cold;
        logic [4:0] ncode;
        logic [6:0] init_out;
        logic [6:0] init_sto;
    } reset_plan_t;

    localparam int RESET_COUNT = 8;
    reset_plan_t plans [RESET_COUNT];
    int          next_plan;
    int          hold_left;

    function automatic reset_plan_t plan(input int frame, input int cycle, input logic high,
                                         input int hold, input logic cold, input int ncode,
                                         input int init_out, input int init_sto);
        plan.frame    = frame;
        plan.cycle    = cycle;
        plan.high     = high;
        plan.hold     = hold;
        plan.cold     = cold;
        plan.ncode    = ncode;
        plan.init_out = init_out;
        plan.init_sto = init_sto;
    endfunction

    //                 frame  cycle  high  hold  COLD  NCODE  INIT_OUT  INIT_STO
    initial begin
        plans[0] = plan(  20,     0,    1,    3,    0,    13,       12,      100);
        plans[1] = plan(  45,     1,    1,    1,    1,     0,       64,       63);
        plans[2] = plan(  70,     1,    0,    6,    0,    31,        1,      126);
        plans[3] = plan(  95,    16,    0,    2,    1,    31,       77,      127);
        plans[4] = plan( 120,    31,    1,    4,    1,     5,       50,       90);
        plans[5] = plan( 140,     2,    1,   65,    0,    13,       40,       80);
        plans[6] = plan( 980,     0,    0,    5,    0,    20,      127,        0);
        plans[7] = plan(1000,    30,    0,    3,    1,    31,        0,      101);
    end

    // Inputs move only half-way through a phase, clear of both clock edges.
    task automatic drive_inputs();
        logic [31:0] draw;
        reset_plan_t upcoming;

        draw = next_random();
        inputs.hi = draw[0];
        inputs.up = (draw[10:8] < up_eighths());

        // The INIT codes are read only by the warm start, so they are also
        // moved now and then outside reset.
        if (draw[31:26] == 6'd0) begin
            inputs.init_out = draw[22:16];
            inputs.init_sto = draw[29:23];
        end
        if (draw[31:20] == 12'd1) inputs.ncode = draw[15:11];

        if (next_plan < RESET_COUNT) upcoming = plans[next_plan];

        if (hold_left > 0) begin
            hold_left--;
            if (hold_left == 0) inputs.rst_n = 1'b1;
        end else if (next_plan < RESET_COUNT && !model_in_reset &&
                     frames_started == upcoming.frame && model_cycle == upcoming.cycle &&
                     clock == upcoming.high) begin
            inputs.rst_n    = 1'b0;
            inputs.cold     = upcoming.cold;
            inputs.ncode    = upcoming.ncode;
            inputs.init_out = upcoming.init_out;
            inputs.init_sto = upcoming.init_sto;
            hold_left       = upcoming.hold;
            next_plan++;
        end
    endtask

    // =======================================================================
    // Sequence
    // =======================================================================
    // One process makes the clock, drives the inputs, steps the model and
    // checks, so nothing in the testbench races the clock edges. Outputs are
    // checked 1 ns after every edge and half-way through every phase.
    initial begin
        ctrl_inputs_t previous;

        failures       = 0;
        checks         = 0;
        frames_started = 0;
        warm_starts    = 0;
        next_plan      = 0;
        hold_left      = 0;
        steps          = '{0, 0};
        saturated_high = '{0, 0};
        saturated_low  = '{0, 0};
        cold_starts      = 0;
        start_code_steps = '{0, 0};
        start_length_up  = '{0, 0};
        start_length_low = '{0, 0};
        start_code_high  = '{0, 0};
        handovers        = '{0, 0};
        deferred_resets  = 0;
        model_cycle    = 0;

        clock  = 1'b0;
        inputs.rst_n    = 1'b0;
        inputs.hi       = 1'b0;
        inputs.up       = 1'b0;
        inputs.cold     = 1'b0;
        inputs.ncode    = 5'd13;
        inputs.init_out = 7'd40;
        inputs.init_sto = 7'd90;
        model_reset();

        // power-up reset, four cycles
        hold_left = 8;

        while (frames_started < FRAME_COUNT) begin
            #(HALF_PERIOD / 2 - 1);
            previous = inputs;
            drive_inputs();
            if (previous.rst_n && !inputs.rst_n) begin
                if (clock && model_cycle == 1 && !model_in_reset) begin
                    model_reset_deferred = 1'b1;
                    deferred_resets++;
                end else begin
                    model_reset();
                end
            end
            #1;
            check_outputs();

            #(HALF_PERIOD / 2 - 1);
            clock = ~clock;
            if (clock) model_rise(inputs);
            else       model_fall(inputs);
            #1;
            check_outputs();
        end

        // coverage
        require("warm start after every reset", warm_starts == RESET_COUNT + 1);
        require("rail path stepped",    steps[PATH_OUT]);
        require("storage path stepped", steps[PATH_STO]);
        require("rail code held at 127",    saturated_high[PATH_OUT]);
        require("storage code held at 127", saturated_high[PATH_STO]);
        require("rail code held at 0",      saturated_low[PATH_OUT]);
        require("storage code held at 0",   saturated_low[PATH_STO]);
        require("every planned reset taken", next_plan == RESET_COUNT);
        require("cold starts",                 cold_starts);
        require("rail start code stepped",     start_code_steps[PATH_OUT]);
        require("storage start code stepped",  start_code_steps[PATH_STO]);
        require("rail start length up",        start_length_up[PATH_OUT]);
        require("storage start length up",     start_length_up[PATH_STO]);
        require("rail start code at 127",      start_code_high[PATH_OUT]);
        require("storage start code at 127",   start_code_high[PATH_STO]);
        require("rail start length held at 0", start_length_low[PATH_OUT]);
        require("storage start length held at 0", start_length_low[PATH_STO]);
        require("rail path handed over",       handovers[PATH_OUT]);
        require("storage path handed over",    handovers[PATH_STO]);
        require("reset during FIRE held to its end", deferred_resets);

        $display("ctrl_tb: %0d frames, %0d checks, %0d warm starts, steps %0d/%0d, held at 127 %0d/%0d, held at 0 %0d/%0d",
                 frames_started, checks, warm_starts, steps[PATH_OUT], steps[PATH_STO],
                 saturated_high[PATH_OUT], saturated_high[PATH_STO],
                 saturated_low[PATH_OUT], saturated_low[PATH_STO]);
        $display("ctrl_tb: %0d cold starts, start steps %0d/%0d, lengths up %0d/%0d, held at 0 %0d/%0d, hand-overs %0d/%0d",
                 cold_starts, start_code_steps[PATH_OUT], start_code_steps[PATH_STO],
                 start_length_up[PATH_OUT], start_length_up[PATH_STO],
                 start_length_low[PATH_OUT], start_length_low[PATH_STO],
                 handovers[PATH_OUT], handovers[PATH_STO]);
        $display("ctrl_tb failures %0d", failures);
        $finish;
    end

endmodule
