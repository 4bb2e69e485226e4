// ---------------------------------------------------------------------------
// ctrl.sv  Frame timing, path select and on-time search
// ---------------------------------------------------------------------------
module ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       HI,
    input  logic       UP,
    input  logic       COLD,
    input  logic [4:0] NCODE,
    input  logic [6:0] INIT_OUT,
    input  logic [6:0] INIT_STO,
    output logic       FIRE,
    output logic       BIAS_EN,
    output logic       DIV_EN,
    output logic       CMP_CLK,
    output logic       ZRST,
    output logic       SEL,
    output logic [6:0] PCODE,
    output logic       START,
    output logic [4:0] NSHOT
);

    localparam logic [4:0] RESET_COUNT = 5'd30;
    localparam logic [6:0] CODE_MAX    = 7'd127;
    localparam logic [5:0] BASE_UNITS  = 6'd19;

    // reset request, held until a CLK rise finds RST_N high
    logic reset_request;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_request <= 1'b1;
        else        reset_request <= 1'b0;

    // FIRE window, a copy of FIRE's rising-edge flop that only a reset
    // with CLK low clears
    logic window_clear_n, fire_window;
    logic [4:0] count;

    assign window_clear_n = ~reset_request | CLK;

    always_ff @(posedge CLK or negedge window_clear_n)
        if (!window_clear_n) fire_window <= 1'b0;
        else                 fire_window <= (count == 5'd0);

    // reset synchroniser
    // A reset that lands while FIRE is high clears the controller at the CLK
    // fall that ends FIRE, so the packet under way keeps its path and codes.
    logic reset_clear_n, reset_meta, reset_n;

    assign reset_clear_n = ~reset_request | (CLK & fire_window);

    always_ff @(posedge CLK or negedge reset_clear_n)
        if (!reset_clear_n) {reset_n, reset_meta} <= 2'b00;
        else                {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // frame counter
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) count <= RESET_COUNT;
        else          count <= count + 5'd1;

    // rising-edge windows
    // Each output is the AND of a rising-edge flop and a falling-edge flop, so
    // only one input of the gate moves at any clock edge and no output glitches.
    logic rise_divider, rise_compare, rise_fire, rise_reset;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            rise_divider <= 1'b0;
            rise_compare <= 1'b0;
            rise_fire    <= 1'b0;
            rise_reset   <= 1'b0;
        end else begin
            rise_divider <= (count == 5'd30) || (count == 5'd31);
            rise_compare <= (count == 5'd31);
            rise_fire    <= (count == 5'd0);
            rise_reset   <= (count == 5'd1);
        end

    // falling-edge windows
    logic clk_n;
    logic fall_window, fall_fire, fall_decision;

    assign clk_n = ~CLK;

    // fall_fire is set by the reset, so FIRE cannot pulse while the two
    // flops that make it are cleared.
    always_ff @(posedge clk_n or negedge reset_n)
        if (!reset_n) begin
            fall_window   <= 1'b0;
            fall_fire     <= 1'b1;
            fall_decision <= 1'b0;
        end else begin
            fall_window   <= (count == 5'd0);
            fall_fire     <= (count == 5'd1);
            fall_decision <= (count == 5'd0) || (count == 5'd1);
        end

    assign DIV_EN  = rise_divider & ~fall_window;
    assign CMP_CLK = rise_compare & ~fall_window;
    assign FIRE    = rise_fire & ~fall_fire;
    assign BIAS_EN = fall_window;

    // The ZCS comparator is reset at cycle 2 rise, half a cycle after UP is
    // sampled, because a reset at the sampling edge races the code registers.
    assign ZRST    = ~(fall_decision & ~rise_reset);

    // once-a-frame registers
    logic warm_start;
    logic frame_enable, frame_clk;

    assign frame_enable = warm_start || (count == 5'd0) || (count == 5'd1);

    clock_gate frame_gate (.clk(clk_n), .enable(frame_enable), .gated_clk(frame_clk));

    always_ff @(posedge frame_clk or negedge reset_n)
        if (!reset_n) warm_start <= 1'b1;
        else          warm_start <= 1'b0;

    // path select at cycle 0 fall
    always_ff @(posedge frame_clk or negedge reset_n)
        if (!reset_n)                          SEL <= 1'b0;
        else if (!warm_start && count == 5'd0) SEL <= HI;

    // on-time search at cycle 1 fall
    function automatic logic [6:0] step(input logic [6:0] code, input logic up);
        if (up) return (code == CODE_MAX) ? code : code + 7'd1;
        else    return (code == 7'd0)     ? code : code - 7'd1;
    endfunction

    // Start from reset. Each path begins with both on-times short and lets
    // them grow together: a packet with current left at turn-off lengthens
    // the PMOS code by one step, a reversed one lengthens the NMOS start
    // length by one unit. The packet so never ends far from zero current
    // while the input falls from the open-circuit voltage. The path leaves start when
    // its start length reaches the trimmed NMOS on-time.
    // The rail path's first pair matches 600 mV into a 1.3 V rail, where a
    // long reset leaves it, at every corner, because both on-times scale
    // together. The storage voltage is not known here, so the storage path
    // starts at half its INIT code and the shortest start length, which
    // leaves reverse rather than forward current.
    localparam logic [5:0] OUT_FIRST_LENGTH = 6'd8;
    localparam logic [6:0] OUT_FIRST_CODE   = 7'd24;

    // one path's search state
    typedef struct packed {
        logic       start;
        logic [5:0] length;
        logic [6:0] code;
    } path_state_t;

    function automatic path_state_t search(input path_state_t now, input logic up,
                                           input logic [5:0] length_end);
        search = now;
        if (!now.start)                           search.code   = step(now.code, up);
        else if (up && now.code != CODE_MAX)      search.code   = step(now.code, 1'b1);
        else if (up && now.length != 6'd0)       search.length = now.length - 6'd1;
        else if (!up && now.length >= length_end) search.start  = 1'b0;
        else if (!up)                             search.length = now.length + 6'd1;
    endfunction

    path_state_t path_out, path_sto;
    logic [5:0]  length_end;

    assign length_end = BASE_UNITS + {1'b0, NCODE};

    always_ff @(posedge frame_clk or negedge reset_n)
        if (!reset_n) begin
            path_out <= '0;
            path_sto <= '0;
        end else if (warm_start) begin
            path_out <= COLD ? {1'b1, OUT_FIRST_LENGTH, OUT_FIRST_CODE} : {1'b0, 6'd0, INIT_OUT};
            path_sto <= COLD ? {1'b1, 6'd0, 1'b0, INIT_STO[6:1]}    : {1'b0, 6'd0, INIT_STO};
        end else if (count == 5'd1) begin
            if (SEL) path_sto <= search(path_sto, UP, length_end);
            else     path_out <= search(path_out, UP, length_end);
        end

    // codes to the one-shot
    // Below BASE_UNITS the start length drives the binary capacitors alone,
    // with START taking the base out. From there up the base is back in and
    // stands for BASE_UNITS of them, so the start ends on exactly the trimmed
    // configuration.
    path_state_t selected;
    logic        base_out;

    assign selected = SEL ? path_sto : path_out;
    assign base_out = selected.length < BASE_UNITS;
    assign START    = selected.start && base_out;
    assign NSHOT    = !selected.start ? NCODE :
                      base_out        ? selected.length[4:0] : 5'(selected.length - BASE_UNITS);
    assign PCODE    = selected.code;

endmodule
