// mdll_cosim: mdll_ctrl as the top of an ngspice d_cosim instance (architecture, section 4,
// co-simulation). d_cosim's shims take ports in their own order, so the top has exactly one input
// vector and one output vector (at most 64 bits each: the build's shim shifts 64-bit words).
//
//   din[0]     clk (REF)       dout[14:0]  band[14:0]
//   din[1]     rst_n           dout[18:15] fine[3:0] (the DAC code, dither included)
//   din[2]     early           dout[19]    filt (1: the fine DAC's low-pass in circuit)
//   din[3]     slip            dout[29:20] sel_nxt[9:0]
//   din[4]     we              dout[30]    clr
//   din[7:5]   addr[2:0]       dout[31]    lock
//   din[19:8]  wdata[11:0]     dout[32]    lol
//                              dout[44:33] integ[11:0]
//                              dout[45]    pdn
//                              dout[48:46] state[2:0]
//                              dout[60:49] rdata[11:0]
//
// The gear is read through the register port (addr 6); the register map is in mdll_ctrl's header.
//
// In the d_cosim instance line the nodes of a vector are listed from its MOST significant bit:
//   a1 [wd11 .. wd0 a2 a1 a0 we slip early rst_n ref]
//   +  [rdata11 .. rdata0 state2 state1 state0 pdn integ11 .. integ0 lol lock clr sel_nxt9 .. sel_nxt0
//   +   filt fine3 .. fine0 band14 .. band0]
//   +  mdll_cosim
//
// The object is built with Verilator (`make cosim`, build/cosim/mdll_cosim.so). The band is no longer
// a parameter: the logic searches for it from its start-band register (default 15), which a bench
// writes in the two start-up cycles after reset (we = 1, addr = 1, wdata = band); a preload
// (addr 5 the integrator, then addr 3 the band, which arms it) is written in the same cycles.
//
// Under Verilator the flip-flops start at 0 and an asynchronous reset acts only on a falling edge
// of rst_n, so a bench starts rst_n high for a moment and then pulls it low (otherwise the reset
// takes effect at the first REF edge seen with rst_n low, and until then every output reads 0).

`timescale 1ns / 1ps

module mdll_cosim #(
    parameter logic [7:0] SEED = 8'h5A
) (
    input  logic [19:0] din,
    output logic [60:0] dout
);

    /* verilator lint_off UNUSEDSIGNAL */
    logic [3:0] gear;   // read through the register port, not brought out
    /* verilator lint_on UNUSEDSIGNAL */

    mdll_ctrl #(.SEED(SEED)) u_ctrl (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .early   (din[2]),
        .slip    (din[3]),
        .we      (din[4]),
        .addr    (din[7:5]),
        .wdata   (din[19:8]),
        .band    (dout[14:0]),
        .fine    (dout[18:15]),
        .filt    (dout[19]),
        .sel_nxt (dout[29:20]),
        .clr     (dout[30]),
        .lock    (dout[31]),
        .lol     (dout[32]),
        .integ   (dout[44:33]),
        .pdn     (dout[45]),
        .state   (dout[48:46]),
        .rdata   (dout[60:49]),
        .gear    (gear)
    );

endmodule
