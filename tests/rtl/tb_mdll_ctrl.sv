// tb_mdll_ctrl: self-checking bench of mdll_ctrl (architecture, section 4). Row: logic_bench.
//
// Each check drives a decision sequence with a known answer. A failed check prints a line starting
// with "FAIL:". The bench ends with `failures = N` and then `N passed, N failed`. It exits non-zero
// only when it cannot run (a cycle bound is exceeded); a failed check is reported, not fatal.
//
// Decisions are written as strings, one character a REF cycle:
//   L  late  (early = 0, slip = 0)      E  early (early = 1, slip = 0)
//   S  slip  (early = 1, slip = 1: slip wins and counts as late)

`timescale 1ns / 1ps

module tb_mdll_ctrl;

    localparam real        T_REF = 16.0;     // 62.5 MHz
    localparam logic [7:0] SEED  = 8'h5A;
    localparam int         MAX_CYCLES = 20000;

    logic clk = 1'b0, rst_n = 1'b1, early = 1'b0, slip = 1'b0, scramble_en = 1'b1;

    logic [14:0] band;
    logic [3:0]  fine, gear;
    logic        dith, clr, lock, lol;
    logic [9:0]  sel_nxt;
    logic [11:0] integ;

    mdll_ctrl #(.BAND(7), .SEED(SEED)) dut (
        .clk, .rst_n, .early, .slip, .scramble_en,
        .band, .fine, .dith, .sel_nxt, .clr, .lock, .lol, .gear, .integ
    );

    // Two more instances only for the band thermometer and a zero seed.
    logic [14:0] band0, band15;
    logic [9:0]  sel_z;
    mdll_ctrl #(.BAND(0), .SEED(8'h00)) dut_b0 (
        .clk, .rst_n, .early, .slip, .scramble_en,
        .band(band0), .fine(), .dith(), .sel_nxt(sel_z), .clr(), .lock(), .lol(), .gear(), .integ()
    );
    mdll_ctrl #(.BAND(15), .SEED(SEED)) dut_b15 (
        .clk, .rst_n, .early, .slip, .scramble_en,
        .band(band15), .fine(), .dith(), .sel_nxt(), .clr(), .lock(), .lol(), .gear(), .integ()
    );

    always #(T_REF / 2) clk = ~clk;

    // ---- Bookkeeping.
    int passed = 0, failed = 0, cycles = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL: %s (t = %0t, integ = %h, gear = %0d, lock = %b, lol = %b, clr = %b, sel_nxt = %b)",
                     what, $time, integ, gear, lock, lol, clr, sel_nxt);
        end
    endtask

    // The bench's own model of the quantiser: k = (lfsr * 10) >> 8.
    function automatic int k_of(input logic [7:0] v);
        return (int'(v) * 10) >> 8;
    endfunction

    function automatic int index_of(input logic [9:0] oh);
        for (int i = 0; i < 10; i++) if (oh[i]) return i;
        return -1;
    endfunction

    // One REF cycle: inputs change at the falling edge, outputs are read 1 ns after the rising one.
    // Every other input change (rst_n, scramble_en) is made between cycles, 1 ns after a rising edge.
    task automatic cycle(input bit e, input bit s);
        @(negedge clk);
        early = e;
        slip  = s;
        @(posedge clk);
        #1;
        cycles++;
        if (cycles > MAX_CYCLES) $fatal(1, "bench ran past %0d cycles", MAX_CYCLES);
    endtask

    task automatic run(input string pat);
        for (int i = 0; i < pat.len(); i++)
            case (pat[i])
                "L": cycle(1'b0, 1'b0);
                "E": cycle(1'b1, 1'b0);
                "S": cycle(1'b1, 1'b1);
                default: $fatal(1, "bad decision character '%c'", pat[i]);
            endcase
    endtask

    function automatic string rep(input string s, input int n);
        string r = "";
        for (int i = 0; i < n; i++) r = {r, s};
        return r;
    endfunction

    // Balanced 16-decision window: sum 0, integrator back where it started.
    string BAL16;

    // Reset, then release and run the two start-up cycles in which clr holds (decisions ignored).
    task automatic reset_and_start();
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
        run("LLL");   // REF edges 1..3 after release: clr falls at the third
    endtask

    // From reset to gear 0 with integ = 0x9A0 (integ[7:4] = 10).
    task automatic to_gear0_at_9a0();
        reset_and_start();
        run(BAL16);                                   // gear 8, sum 0   -> gear 6, integ 0x800
        run({rep("LE", 6), "LLLL"});                  // gear 6, sum +4  -> gear 4, integ 0x900
        run({rep("LE", 3), rep("L", 10)});            // gear 4, sum +10 -> stays 4, integ 0x9A0
        run(BAL16);                                   // gear 4, sum 0   -> gear 2
        run(BAL16);                                   // gear 2, sum 0   -> gear 0
    endtask

    int   ones;
    logic [7:0] l0;
    logic [9:0] s0;
    int   counts [10];
    bit   all_onehot, never_zero, one_sided_ok;
    int   period;

    initial begin
        BAL16 = rep("LE", 8);
        scramble_en = 1'b1;

        // ==== Reset values and the start-up clear.
        #1;
        rst_n = 1'b0;                                 // a falling edge: the asynchronous reset acts
        #2;
        check(clr == 1'b1, "clr is 1 in reset (before any REF edge)");
        check(integ == 12'h800, "integ resets to mid-code 0x800");
        check(fine == 4'h8, "fine = integ[11:8] in reset");
        check(gear == 4'd8, "gear resets to 8");
        check(!lock && !lol && !dith, "lock, lol and dith reset to 0");
        check(sel_nxt == 10'(1) << k_of(SEED), "sel_nxt holds the seed's one-hot in reset");
        check(band == 15'h007F, "BAND = 7: band[6:0] on, band[14:7] off");
        check(band0 == 15'h0000, "BAND = 0: no band unit on");
        check(band15 == 15'h7FFF, "BAND = 15: all band units on");
        check(sel_z == 10'(1) << k_of(8'h01), "SEED = 0 is replaced by 1");
        run("LL");                                    // REF edges in reset
        check(clr && integ == 12'h800 && sel_nxt == 10'(1) << k_of(SEED), "reset holds through REF edges");
        rst_n = 1'b1;
        run("L");
        check(clr == 1'b1, "clr is 1 after the first REF edge after reset");
        run("L");
        check(clr == 1'b1, "clr is 1 after the second REF edge after reset");
        check(sel_nxt == 10'(1) << k_of(SEED), "sel_nxt keeps the seed's one-hot while clr holds");
        run("L");
        check(clr == 1'b0, "clr falls at the third REF edge after reset");
        check(integ == 12'h800, "decisions in clr cycles are ignored");
        run("L");
        check(integ == 12'h900, "first decision after clr: late adds 2^8");

        // ==== Gear: down on balanced windows, never on one-sided ones; thresholds at their edges.
        reset_and_start();
        run(BAL16.substr(0, 14));                     // 15 decisions
        check(gear == 4'd8, "no gear step before the 16th decision");
        run("E");
        check(gear == 4'd6, "balanced window at gear 8 steps down to 6");
        check(integ == 12'h800, "balanced window returns the integrator to its start");
        run(BAL16);
        check(gear == 4'd4, "balanced window at gear 6 steps down to 4");
        run(BAL16);
        check(gear == 4'd2, "balanced window at gear 4 steps down to 2");
        run(BAL16);
        check(gear == 4'd0, "balanced window at gear 2 steps down to 0");
        run(BAL16);
        check(gear == 4'd0, "balanced window at gear 0 stays at 0");

        reset_and_start();
        run(rep("L", 16));
        check(gear == 4'd8, "one-sided window (all late) keeps gear 8");
        run(rep("E", 16));
        check(gear == 4'd8, "one-sided window (all early) keeps gear 8");
        run({rep("LE", 5), "LLLLLL"});                // sum +6 (> DOWN_MAX)
        check(gear == 4'd8, "window with |sum| = 6 does not step down");
        run({rep("EL", 6), "EEEE"});                  // sum -4 (= DOWN_MAX)
        check(gear == 4'd6, "window with |sum| = 4 steps down");
        run({rep("LE", 3), rep("L", 10)});            // sum +10: between the thresholds
        check(gear == 4'd6, "window with |sum| = 10 keeps the gear");
        run({rep("EL", 2), rep("E", 12)});            // sum -12 (= UP_MIN)
        check(gear == 4'd8, "window with |sum| = 12 raises the gear one step");
        run(BAL16);
        run(BAL16);
        check(gear == 4'd4, "down again after the gear rise");
        run({rep("LE", 2), "E", rep("L", 11)});       // sum +10: the window ends without change
        check(gear == 4'd4, "no change at |sum| = 10 at gear 4");
        run({"LE", rep("L", 14)});                    // +14
        check(gear == 4'd6, "one-sided window at gear 4 raises to 6");

        // ==== Lock at gear 0 and loss of lock on a one-sided run.
        reset_and_start();
        run(rep("L", 40));
        check(!lol && !lock, "no lol from a one-sided run before any lock");
        reset_and_start();
        run({BAL16, BAL16, BAL16, BAL16});
        check(gear == 4'd0 && !lock, "gear 0 reached, lock not yet");
        run(rep("LE", 15));
        run("L");                                     // 31 decisions at gear 0
        check(!lock, "no lock before 32 decisions at gear 0");
        run("E");
        check(lock && !lol, "lock after a 32-decision window at gear 0 with |sum| = 0");
        run(rep("LE", 16));
        check(lock, "lock holds through a balanced window");
        one_sided_ok = 1'b1;
        for (int i = 0; i < 31; i++) begin
            run("L");
            if (!lock) one_sided_ok = 1'b0;
        end
        check(one_sided_ok, "lock holds until the one-sided lock window ends");
        check(gear == 4'd2, "one-sided run at gear 0 raises the gear after 16 decisions");
        run("L");
        check(lol && !lock, "32 one-sided decisions while locked: lol set, lock cleared");
        check(gear == 4'd8, "loss of lock returns to gear 8");
        reset_and_start();
        run({BAL16, BAL16, BAL16, BAL16});
        run({rep("LE", 13), rep("L", 6)});            // 32 decisions, sum +6 (= LOCK_MAX)
        check(lock, "lock at |sum32| = 6");
        reset_and_start();
        run({BAL16, BAL16, BAL16, BAL16});
        run({rep("LE", 12), rep("L", 8)});            // 32 decisions, sum +8
        check(!lock, "no lock at |sum32| = 8");

        // ==== Saturation at both ends.
        reset_and_start();
        run(rep("L", 7));
        check(integ == 12'hF00, "seven lates at gear 8: 0xF00");
        run("L");
        check(integ == 12'hFFF, "eighth late saturates at 0xFFF");
        run(rep("L", 8));
        check(integ == 12'hFFF && fine == 4'hF, "integrator stays at 0xFFF, fine = 15");
        ones = 0;
        for (int i = 0; i < 16; i++) begin run("L"); ones += dith; end
        check(ones == 15, $sformatf("delta-sigma duty at integ[7:4] = 15: %0d/16", ones));
        run(rep("E", 15));
        check(integ == 12'h0FF, "fifteen earlies from 0xFFF: 0x0FF");
        run("E");
        check(integ == 12'h000, "sixteenth early saturates at 0x000");
        run(rep("E", 8));
        check(integ == 12'h000 && fine == 4'h0, "integrator stays at 0x000, fine = 0");
        ones = 0;
        for (int i = 0; i < 16; i++) begin run("E"); ones += dith; end
        check(ones == 0, $sformatf("delta-sigma duty at integ[7:4] = 0: %0d/16", ones));

        // ==== Slip counts as late, and wins over early.
        reset_and_start();
        run("S");
        check(integ == 12'h900, "slip with early = 1 counts as late (+2^gear)");
        run("E");
        run(rep("SE", 7));
        check(gear == 4'd6 && integ == 12'h800, "slips count as late in the gear window sums");

        // ==== Delta-sigma duty = integ[7:4] / 16 over 16 cycles.
        to_gear0_at_9a0();
        check(gear == 4'd0 && integ == 12'h9A0, "set-up: gear 0 at integ 0x9A0");
        run(rep("LE", 8));                            // integ alternates 0x9A1 / 0x9A0
        ones = 0;
        for (int i = 0; i < 8; i++) begin
            run("L"); ones += dith;
            run("E"); ones += dith;
        end
        check(integ[7:4] == 4'hA, "set-up: integ[7:4] held at 10");
        check(ones == 10, $sformatf("delta-sigma duty at integ[7:4] = 10: %0d/16", ones));

        // ==== PRNG: period 255, never zero; quantiser near-uniform; sel_nxt one-hot.
        reset_and_start();
        l0 = dut.lfsr;
        period = 0;
        never_zero = 1'b1;
        all_onehot = 1'b1;
        foreach (counts[i]) counts[i] = 0;
        for (int i = 1; i <= 300; i++) begin
            run((i % 2) ? "L" : "E");
            if (dut.lfsr == 8'h00) never_zero = 1'b0;
            if (!$onehot(sel_nxt)) all_onehot = 1'b0;
            if (i <= 255) counts[index_of(sel_nxt)]++;
            if (sel_nxt != 10'(1) << k_of(dut.lfsr)) all_onehot = 1'b0;
            if (period == 0 && dut.lfsr == l0) period = i;
        end
        check(period == 255, $sformatf("LFSR period is 255 (measured %0d)", period));
        check(never_zero, "LFSR never reaches zero");
        check(all_onehot, "sel_nxt is the one-hot of (lfsr * 10) >> 8 every cycle");
        for (int k = 0; k < 10; k++)
            check(counts[k] == 25 || counts[k] == 26,
                  $sformatf("quantiser: k = %0d comes %0d times in a period (25 or 26)", k, counts[k]));

        // ==== scramble_en = 0 holds k.
        s0 = sel_nxt;
        l0 = dut.lfsr;
        scramble_en = 1'b0;
        all_onehot = 1'b1;
        for (int i = 0; i < 20; i++) begin
            run((i % 2) ? "L" : "E");
            if (sel_nxt != s0 || dut.lfsr != l0) all_onehot = 1'b0;
        end
        check(all_onehot, "scramble_en = 0 holds k for 20 cycles");
        scramble_en = 1'b1;
        run("L");
        check(sel_nxt == 10'(1) << k_of(dut.lfsr) && dut.lfsr != l0, "scramble_en = 1 advances again");

        // ==== sel_nxt frozen while slip; watchdog clr after four slips in a row.
        reset_and_start();
        run("LE");
        s0 = sel_nxt;
        l0 = dut.lfsr;
        run("SSS");
        check(sel_nxt == s0 && dut.lfsr == l0, "sel_nxt frozen through three slips");
        check(clr == 1'b0, "no watchdog clr after three slips");
        run("E");
        check(dut.lfsr != l0 && sel_nxt == 10'(1) << k_of(dut.lfsr), "sel_nxt moves again after the slips");
        run("SSS");
        check(clr == 1'b0, "three slips again: no clr");
        s0 = sel_nxt;
        run("S");
        check(clr == 1'b1, "fourth slip in a row: watchdog clr");
        check(sel_nxt == s0, "sel_nxt frozen at the watchdog clr");
        run("S");
        check(clr == 1'b0, "watchdog clr lasts one cycle");
        check(sel_nxt == s0, "sel_nxt frozen while slip stays 1");
        run("SSS");
        check(clr == 1'b0, "slip run restarts after the watchdog: no clr after three more");
        run("S");
        check(clr == 1'b1, "four more slips: watchdog clr again");

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
