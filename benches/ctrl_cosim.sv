// ---------------------------------------------------------------------------
// ctrl_cosim.sv  Controller and bench clock for ngspice d_cosim
// ---------------------------------------------------------------------------
// d_cosim maps the first node of an instance's list to the leftmost bit of a
// vector, so both vectors are declared [0:N] and the buses are spelled out.
// The 100 kHz clock is made here, because an analog clock edge that the
// solver later rejects makes the Icarus shim report a time reversal.
`timescale 1ns/1ps

module ctrl_cosim (
    input  logic [0:16] in,
    output logic [0:12] out
);

    logic clock = 1'b0;
    logic [6:0] init_out, init_sto, pcode;

    always #5000 clock = ~clock;

    assign init_out  = {in[9], in[8], in[7], in[6], in[5], in[4], in[3]};
    assign init_sto  = {in[16], in[15], in[14], in[13], in[12], in[11], in[10]};
    assign out[6:12] = {pcode[0], pcode[1], pcode[2], pcode[3], pcode[4], pcode[5], pcode[6]};

    ctrl core (
        .CLK      (clock),
        .RST_N    (in[0]),
        .HI       (in[1]),
        .UP       (in[2]),
        .INIT_OUT (init_out),
        .INIT_STO (init_sto),
        .FIRE     (out[0]),
        .BIAS_EN  (out[1]),
        .DIV_EN   (out[2]),
        .CMP_CLK  (out[3]),
        .ZRST     (out[4]),
        .SEL      (out[5]),
        .PCODE    (pcode)
    );

endmodule
