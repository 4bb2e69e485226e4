// ---------------------------------------------------------------------------
// ctrl_cosim.sv  Controller and bench clock for ngspice d_cosim
// ---------------------------------------------------------------------------
// d_cosim maps the first node of an instance's list to the leftmost bit of a
// vector, so both vectors are declared [0:N] and the buses are spelled out.
// The 100 kHz clock is made here, because an analog clock edge that the
// solver later rejects makes the Icarus shim report a time reversal.
`timescale 1ns/1ps

module ctrl_cosim (
    input  logic [0:22] in,
    output logic [0:18] out
);

    logic clock = 1'b0;
    logic [6:0] init_out, init_sto, pcode;
    logic [4:0] ncode, nshot;

    always #5000 clock = ~clock;

    assign init_out   = {in[9], in[8], in[7], in[6], in[5], in[4], in[3]};
    assign init_sto   = {in[16], in[15], in[14], in[13], in[12], in[11], in[10]};
    assign ncode      = {in[22], in[21], in[20], in[19], in[18]};
    assign out[6:12]  = {pcode[0], pcode[1], pcode[2], pcode[3], pcode[4], pcode[5], pcode[6]};
    assign out[14:18] = {nshot[0], nshot[1], nshot[2], nshot[3], nshot[4]};

    ctrl core (
        .CLK      (clock),
        .RST_N    (in[0]),
        .HI       (in[1]),
        .UP       (in[2]),
        .COLD     (in[17]),
        .NCODE    (ncode),
        .INIT_OUT (init_out),
        .INIT_STO (init_sto),
        .FIRE     (out[0]),
        .BIAS_EN  (out[1]),
        .DIV_EN   (out[2]),
        .CMP_CLK  (out[3]),
        .ZRST     (out[4]),
        .SEL      (out[5]),
        .PCODE    (pcode),
        .START    (out[13]),
        .NSHOT    (nshot)
    );

endmodule
