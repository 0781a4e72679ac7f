// tb_trace: mdll_ctrl driven from a stimulus file, every output written each REF cycle
// (architecture, section 4, co-simulation: the Python model mirrors the RTL cycle by cycle).
// tests/test_ctrl_trace.py writes the stimulus, runs this bench and compares its output with
// model/ctrl.py.
//
//   iverilog -g2012 -Wall -o tb_trace.vvp rtl/mdll_cg.sv rtl/mdll_ctrl.sv tests/rtl/tb_trace.sv
//   vvp -n tb_trace.vvp +stim=STIM.hex +cycles=N +out=TRACE.txt
// Parameters (iverilog -Ptb_trace.NAME=N): SEED; UP_MIN for the gear-up rule that the logic's
// defaults switch off (0, the default here, keeps the logic's own UP_MIN); GEAR_MIN and LOL_GEAR
// (-1, the default here, keeps the logic's own). The first line of the log gives the parameters
// the logic runs with (its defaults where not set).
//
// Stimulus ($readmemh): N lines, one per REF cycle (N <= MAX_CYCLES), five hex digits
//   digit 4: {rst_n, early, slip, we}   digit 3: {0, addr[2:0]}   digits 2..0: wdata[11:0]
// The first line must hold rst_n low. Line i is applied 1 ns after REF rising edge i, as
// tests/rtl/tb_mdll_ctrl.sv does (a decision belongs to the edge before it and is sampled at the
// next one, edge i+1). A low rst_n acts at once (asynchronous reset) and through edge i+1.
//
// Output: one line per REF cycle, written 1 ns before edge i+1 (after line i is applied), hex
// fields separated by one space:
//   band[14:0] fine filt sel_nxt[9:0] clr pdn lock lol state gear integ[11:0] rdata[11:0]
// rdata is the read data for line i's addr. Edge 0 is the first REF rising edge of the run (at
// 8 ns; the registers are unknown until the first line's reset).

`timescale 1ns / 1ps

module tb_trace #(
    parameter logic [7:0]  SEED     = 8'h5A,  // the LFSR seed of the logic (iverilog -Ptb_trace.SEED=N)
    parameter int unsigned UP_MIN   = 0,      // the logic's UP_MIN; 0: the logic's default
    parameter int          GEAR_MIN = -1,     // the logic's GEAR_MIN; -1: the logic's default
    parameter int          LOL_GEAR = -1      // the logic's LOL_GEAR; -1: the logic's default
);

    localparam real T_REF      = 16.0;
    localparam int  MAX_CYCLES = 1 << 17;

    logic        clk = 1'b0, rst_n = 1'b1, early = 1'b0, slip = 1'b0, we = 1'b0;
    logic [2:0]  addr = 3'd0;
    logic [11:0] wdata = 12'd0;
    logic [11:0] rdata;
    logic [14:0] band;
    logic [3:0]  fine, gear;
    logic        filt, clr, pdn, lock, lol;
    logic [2:0]  state;
    logic [9:0]  sel_nxt;
    logic [11:0] integ;

    // One instance; each parameter set here overrides the logic's default, the others keep it
    // (an override list is fixed per instance, hence one branch per combination).
    localparam bit SET_UP = UP_MIN != 0, SET_GM = GEAR_MIN >= 0, SET_LG = LOL_GEAR >= 0;
    case ({SET_UP, SET_GM, SET_LG})
        3'b000: begin : g_dut mdll_ctrl #(.SEED(SEED)) dut (.*); end
        3'b001: begin : g_dut mdll_ctrl #(.SEED(SEED), .LOL_GEAR(LOL_GEAR)) dut (.*); end
        3'b010: begin : g_dut mdll_ctrl #(.SEED(SEED), .GEAR_MIN(GEAR_MIN)) dut (.*); end
        3'b011: begin : g_dut
            mdll_ctrl #(.SEED(SEED), .GEAR_MIN(GEAR_MIN), .LOL_GEAR(LOL_GEAR)) dut (.*);
        end
        3'b100: begin : g_dut mdll_ctrl #(.SEED(SEED), .UP_MIN(UP_MIN)) dut (.*); end
        3'b101: begin : g_dut mdll_ctrl #(.SEED(SEED), .UP_MIN(UP_MIN), .LOL_GEAR(LOL_GEAR)) dut (.*); end
        3'b110: begin : g_dut mdll_ctrl #(.SEED(SEED), .UP_MIN(UP_MIN), .GEAR_MIN(GEAR_MIN)) dut (.*); end
        default: begin : g_dut
            mdll_ctrl #(.SEED(SEED), .UP_MIN(UP_MIN), .GEAR_MIN(GEAR_MIN), .LOL_GEAR(LOL_GEAR)) dut (.*);
        end
    endcase

    always #(T_REF / 2) clk = ~clk;

    logic [19:0] stim [MAX_CYCLES];
    string       stim_file, out_file;
    int          fd, n;

    initial begin
        if (!$value$plusargs("stim=%s", stim_file)) $fatal(1, "no +stim=FILE");
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "no +out=FILE");
        if (!$value$plusargs("cycles=%d", n)) $fatal(1, "no +cycles=N");
        if (n < 1 || n > MAX_CYCLES) $fatal(1, "+cycles=%0d: must be 1..%0d", n, MAX_CYCLES);
        $readmemh(stim_file, stim, 0, n - 1);
        for (int i = 0; i < n; i++)
            if ($isunknown(stim[i]))
                $fatal(1, "stimulus %s: line %0d missing or not hex", stim_file, i + 1);
        if (stim[0][19]) $fatal(1, "stimulus %s: the first line must hold rst_n low", stim_file);
        $display("tb_trace: params seed %0d down_max %0d up_min %0d lock_max %0d lol_min %0d settle_cyc %0d vote_n %0d nolock_cyc %0d gear_min %0d lol_gear %0d wake_wait %0d wake_w %0d wake_down_max %0d wake_l %0d wake_lock_max %0d",
                 g_dut.dut.SEED_NZ, g_dut.dut.DOWN_MAX, g_dut.dut.UP_MIN, g_dut.dut.LOCK_MAX, g_dut.dut.LOL_MIN,
                 g_dut.dut.SETTLE_CYC, g_dut.dut.VOTE_N, g_dut.dut.NOLOCK_CYC, g_dut.dut.GEAR_MIN,
                 g_dut.dut.LOL_GEAR, g_dut.dut.WAKE_WAIT, g_dut.dut.WAKE_W, g_dut.dut.WAKE_DOWN_MAX,
                 g_dut.dut.WAKE_L, g_dut.dut.WAKE_LOCK_MAX);
        fd = $fopen(out_file, "w");
        if (fd == 0) $fatal(1, "cannot open %s", out_file);
        @(posedge clk);                               // edge 0
        #1;
        for (int i = 0; i < n; i++) begin
            {rst_n, early, slip, we} = stim[i][19:16];
            addr  = stim[i][14:12];
            wdata = stim[i][11:0];
            #(T_REF - 2.0);                           // 1 ns before edge i+1
            $fdisplay(fd, "%h %h %h %h %h %h %h %h %h %h %h %h",
                      band, fine, filt, sel_nxt, clr, pdn, lock, lol, state, gear, integ, rdata);
            @(posedge clk);                           // edge i+1 samples line i
            #1;
        end
        $fclose(fd);
        $display("tb_trace: %0d cycles written to %s", n, out_file);
        $finish;
    end

endmodule
