// mdll_cosim: mdll_ctrl as the top of an ngspice d_cosim instance (architecture, section 4,
// co-simulation). d_cosim's shims take ports in their own order, so the top has exactly one input
// vector and one output vector.
//
//   din[0]  clk (REF)        dout[14:0]  band[14:0]
//   din[1]  rst_n            dout[18:15] fine[3:0]
//   din[2]  early            dout[19]    dith
//   din[3]  slip             dout[29:20] sel_nxt[9:0]
//   din[4]  scramble_en      dout[30]    clr
//                            dout[31]    lock
//                            dout[32]    lol
//                            dout[36:33] gear[3:0]
//                            dout[48:37] integ[11:0]
//
// In the d_cosim instance line the nodes of a vector are listed from its MOST significant bit:
//   a1 [scramble_en slip early rst_n ref] [integ11 .. integ0 gear3 .. band0] mdll_cosim
//
// The object is built with Verilator (`make cosim`, build/cosim/mdll_cosim.so, BAND = 7). BAND and
// SEED are parameters of this top: `make cosim COSIM_BAND=N` builds build/cosim/mdll_cosim_bandN.so
// (verilator -GBAND=N), and a bench that needs another band names that object in its d_cosim model.
//
// Under Verilator the flip-flops start at 0 and an asynchronous reset acts only on a falling edge
// of rst_n, so a bench starts rst_n high for a moment and then pulls it low (otherwise the reset
// takes effect at the first REF edge seen with rst_n low, and until then every output reads 0).

`timescale 1ns / 1ps

module mdll_cosim #(
    parameter int unsigned BAND = 7,
    parameter logic [7:0]  SEED = 8'h5A
) (
    input  logic [4:0]  din,
    output logic [48:0] dout
);

    mdll_ctrl #(.BAND(BAND), .SEED(SEED)) u_ctrl (
        .clk         (din[0]),
        .rst_n       (din[1]),
        .early       (din[2]),
        .slip        (din[3]),
        .scramble_en (din[4]),
        .band        (dout[14:0]),
        .fine        (dout[18:15]),
        .dith        (dout[19]),
        .sel_nxt     (dout[29:20]),
        .clr         (dout[30]),
        .lock        (dout[31]),
        .lol         (dout[32]),
        .gear        (dout[36:33]),
        .integ       (dout[48:37])
    );

endmodule
