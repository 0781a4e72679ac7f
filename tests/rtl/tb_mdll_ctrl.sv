// tb_mdll_ctrl: self-checking bench of mdll_ctrl (architecture, section 4). Row: logic_bench.
//
// Each check drives a decision sequence with a known answer. The windows, thresholds and cycle counts
// are read from the instances' parameters (the logic's defaults, the product's values), never
// repeated here. A rule that the defaults switch off (the gear-up: UP_MIN = 17 lies above any
// |sum16|) keeps its checks on a second instance with the gear-up on (dut_g, below). A failed check prints a line starting
// with "FAIL:". The bench ends with `failures = N` and then `N passed, N failed`. It exits non-zero
// only when it cannot run (a cycle bound is exceeded); a failed check is reported, not fatal.
//
// Decisions are written as strings, one character a REF cycle:
//   L  late  (early = 0, slip = 0)      E  early (early = 1, slip = 0)
//   S  slip  (early = 1, slip = 1: slip wins and counts as late)
// A decision belongs to the REF edge before it and is sampled at the next one: the bench changes
// early and slip 1 ns AFTER a REF rising edge (as inj_latch raises slip after the edge it held and
// keeps it until the logic has sampled it at the next edge, DR-16), never before it.
//
// The band-search cases drive a line model: I = 24 + 12 band + integ/256 in fine LSB (one band unit
// is 12 fine LSB, the base current two units), 8 td proportional to 1/I, lock at I = istar. The
// core reads early when the line is fast (any amount) and late when it is slow; a line more than
// X_SLIP slow finds the ring busy at REF (the ring takes its next injection about 7 td + 1.4 ns after
// the last, so at 62.5 MHz from 8 td = 1.043 T_ref on), and inj_latch holds REF and flags slip. The
// sign never wraps: the cycle bench's long-line parts read late (slip, or early low) on 39 of 40
// cycles from 8 td = 1.21 to 2.17 T_ref at tt, with one edge in the ring at a time (`signoff sim
// signoff/mdll.toml cycle --corner tt --at part=3` and part=4, runs build/h_harm/p3 and p4; the one
// early read, at 1.21, followed a REF that the held INJ swallowed). So the model has no harmonic.

`timescale 1ns / 1ps

module tb_mdll_ctrl;

    localparam real        T_REF = 16.0;     // 62.5 MHz
    localparam logic [7:0] SEED  = 8'h5A;
    localparam int         MAX_CYCLES = 60000;
    localparam logic [2:0] A_CTRL = 3'd0, A_START = 3'd1, A_STATUS = 3'd2, A_BAND = 3'd3,
                           A_FINE = 3'd4, A_INTEG = 3'd5, A_GEAR = 3'd6, A_PRE = 3'd7;
    localparam logic [2:0] S_START = 3'd0, S_SETTLE = 3'd1, S_VOTE = 3'd2, S_TRACK = 3'd3,
                           S_WAKE = 3'd4, S_STBY = 3'd5;

    logic clk = 1'b0, rst_n = 1'b1, early = 1'b0, slip = 1'b0, we = 1'b0;
    logic [2:0]  addr = 3'd0;
    logic [11:0] wdata = 12'd0;
    logic [11:0] rdata;

    logic [14:0] band;
    logic [3:0]  fine, gear;
    logic        filt, clr, pdn, lock, lol;
    logic [2:0]  state;
    logic [9:0]  sel_nxt;
    logic [11:0] integ;

    mdll_ctrl #(.SEED(SEED)) dut (
        .clk, .rst_n, .early, .slip, .we, .addr, .wdata, .rdata,
        .band, .fine, .filt, .sel_nxt, .clr, .pdn, .lock, .lol, .state, .gear, .integ
    );

    // A second instance only for a zero seed.
    logic [9:0] sel_z;
    mdll_ctrl #(.SEED(8'h00)) dut_z (
        .clk, .rst_n, .early, .slip, .we(1'b0), .addr(3'd0), .wdata(12'd0), .rdata(),
        .band(), .fine(), .filt(), .sel_nxt(sel_z), .clr(), .pdn(), .lock(), .lol(), .state(),
        .gear(), .integ()
    );

    // A second instance with the gear-up on: UP_MIN = UP_G (one above the default DOWN_MAX of 12, so
    // the two rules never meet), every other parameter its default. It sees every input of dut, so
    // it runs dut's stimulus and parts from it only where a window reaches UP_G at gear 6 or below;
    // the gear-up's checks read it.
    localparam int unsigned UP_G = 14;
    logic [3:0]  gear_g;
    logic        filt_g, lock_g, lol_g;
    logic [14:0] band_g;
    mdll_ctrl #(.SEED(SEED), .UP_MIN(UP_G)) dut_g (
        .clk, .rst_n, .early, .slip, .we, .addr, .wdata, .rdata(),
        .band(band_g), .fine(), .filt(filt_g), .sel_nxt(), .clr(), .pdn(), .lock(lock_g), .lol(lol_g),
        .state(), .gear(gear_g), .integ()
    );

    // A third instance with a one-cycle bias wait, only for the start-up's clear history (DR-28):
    // its first vote falls on the second edge after the start-up clear.
    logic [2:0]  state_s1;
    logic [11:0] integ_s1;
    mdll_ctrl #(.SEED(SEED), .SETTLE_CYC(1)) dut_s1 (
        .clk, .rst_n, .early, .slip, .we(1'b0), .addr(3'd0), .wdata(12'd0), .rdata(),
        .band(), .fine(), .filt(), .sel_nxt(), .clr(), .pdn(), .lock(), .lol(), .state(state_s1),
        .gear(), .integ(integ_s1)
    );

    // REF; clk_run = 0 stops it (low) for the disappearing-reference case.
    bit clk_run = 1'b1;
    always #(T_REF / 2) if (clk_run || clk) clk = ~clk;

    // ---- Bookkeeping.
    int passed = 0, failed = 0, cycles = 0;
    // Every cycle: fine == min(code[11:8] + dith, 15), with code the integrator plus or less PROP by
    // the proportional term's sign (saturating), the term cleared while filt is low, and filt ==
    // (TRACK and gear <= 2 and no hop in the last SETTLE_CYC edges), the registers' invariants
    // (header); counted here, checked at the end.
    int inv_fine_bad = 0, inv_prop_bad = 0, inv_filt_bad = 0, inv_filt_g_bad = 0;
    // The DAC code from the integrator and the proportional term's register ({valid, late}).
    function automatic logic [11:0] code_of(input logic [11:0] i, input logic [1:0] p);
        int c;
        c = int'(i) + (!p[1] ? 0 : p[0] ? int'(dut.PROP) : -int'(dut.PROP));
        return (c < 0) ? 12'h000 : (c > 4095) ? 12'hFFF : 12'(c);
    endfunction
    logic [11:0] code_b;
    // Per instance (0: dut, 1: dut_g): edges left with the bypass closed after a band hop (DR-24),
    // counted by the bench from the band and state it reads.
    int hop_left[2] = '{0, 0}, prev_bandn[2] = '{15, 15};
    logic [2:0] prev_seq[2] = '{3'd0, 3'd0};


    // dut's parameters, read at the start of the run (a constant expression cannot name them).
    int down_max, up_min, lock_max, lol_min, settle_cyc, vote_n, nolock_cyc, gear_min, lol_gear;
    int wake_wait, wake_w, wake_down_max, wake_l, wake_lock_max, up_g;

    // A band hop (the band moves between two TRACK edges) closes the bypass for SETTLE_CYC edges.
    task automatic count_hop(input int i, input logic [2:0] sq, input int bn);
        if (sq == S_TRACK && prev_seq[i] == S_TRACK && bn != prev_bandn[i]) hop_left[i] = settle_cyc;
        else if (hop_left[i] > 0) hop_left[i]--;
        if (sq != S_TRACK) hop_left[i] = 0;
        prev_seq[i] = sq;
        prev_bandn[i] = bn;
    endtask

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL: %s (t = %0t, state = %0d, band = %0d, integ = %h, gear = %0d, lock = %b, lol = %b, clr = %b, pdn = %b)",
                     what, $time, state, $countones(band), integ, gear, lock, lol, clr, pdn);
        end
    endtask

    function automatic int k_of(input logic [7:0] v);
        return (int'(v) * 10) >> 8;
    endfunction

    function automatic int index_of(input logic [9:0] oh);
        for (int i = 0; i < 10; i++) if (oh[i]) return i;
        return -1;
    endfunction

    function automatic int bandn();
        return $countones(band);
    endfunction

    // One REF cycle. Called 1 ns after a rising edge (or at time 0): the decision of the edge just
    // passed is presented now and sampled at the next edge; outputs are read 1 ns after it.
    task automatic cycle(input bit e, input bit s);
        early = e;
        slip  = s;
        @(posedge clk);
        #1;
        cycles++;
        if (cycles > MAX_CYCLES) $fatal(1, "bench ran past %0d cycles", MAX_CYCLES);
        code_b = code_of(integ, dut.prop);
        if (fine != ((code_b[11:8] == 4'hF) ? 4'hF : code_b[11:8] + 4'(dut.dith))) inv_fine_bad++;
        if (!filt && dut.prop != 2'b00) inv_prop_bad++;
        count_hop(0, dut.seq, $countones(band));
        count_hop(1, dut_g.seq, $countones(band_g));
        if (filt != (dut.seq == S_TRACK && gear <= 4'd2 && hop_left[0] == 0)) inv_filt_bad++;
        if (filt_g != (dut_g.seq == S_TRACK && gear_g <= 4'd2 && hop_left[1] == 0)) inv_filt_g_bad++;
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

    // A register write at the next REF edge, with one decision for that cycle.
    task automatic wr(input logic [2:0] a, input logic [11:0] d, input string dec = "E");
        we = 1'b1;
        addr = a;
        wdata = d;
        run(dec);
        we = 1'b0;
        addr = A_STATUS;
        wdata = 12'd0;
    endtask

    // Combinational reads (no clock): rdt(a) reads one address into rv, rdall() every address
    // into r[].
    logic [11:0] rv;
    logic [11:0] r [8];
    task automatic rdall();
        for (int a = 0; a < 8; a++) begin
            addr = 3'(a);
            #0.1;
            r[a] = rdata;
        end
        addr = A_STATUS;
    endtask
    task automatic rdt(input logic [2:0] a);
        addr = a;
        #0.1;
        rv = rdata;
    endtask

    function automatic string rep(input string s, input int n);
        string r = "";
        for (int i = 0; i < n; i++) r = {r, s};
        return r;
    endfunction

    // n decisions with sum s (+1 a late, -1 an early; n + s even): alternating pairs, then the
    // one-sided rest (|s| of them).
    function automatic string win(input int n, input int s);
        int a = (s < 0) ? -s : s;
        return {rep((s < 0) ? "EL" : "LE", (n - a) / 2), rep((s < 0) ? "E" : "L", a)};
    endfunction

    string BAL16;

    // ---- The line model (header).
    real istar = 100.0;
    localparam real X_SLIP = 0.043;  // 8 td / T_ref - 1 past which REF finds the ring busy (header)
    // The line model's decision: "E" early, "L" late, "S" slip (REF held: counted late).
    function automatic string plant_dec();
        real i_now, x;
        i_now = 24.0 + 12.0 * bandn() + real'(integ) / 256.0;
        x = istar / i_now - 1.0;                  // 8 td / T_ref - 1
        if (x <= 0.0) return "E";
        return (x > X_SLIP) ? "S" : "L";
    endfunction

    // Run the line model for up to n cycles; stops at the lock flag when stop_at_lock. Returns the
    // cycles run in ncyc.
    int ncyc;
    task automatic plant(input int n, input bit stop_at_lock);
        ncyc = 0;
        for (int i = 0; i < n; i++) begin
            run(plant_dec());
            ncyc++;
            if (stop_at_lock && lock) break;
        end
    endtask

    // From the edge that set lol, the line model until a lock or a band search, for at most n
    // cycles: m_srch = cycles from the loss to the search's edge (0: none), m_lock = to the lock's
    // edge with no search before it (0: none); loss_ok = 1 while every cycle before either tracks
    // with lol held (DR-35).
    int m_srch, m_lock;
    bit loss_ok;
    task automatic after_loss(input int n);
        m_srch = 0;
        m_lock = 0;
        loss_ok = 1'b1;
        for (int i = 1; i <= n; i++) begin
            plant(1, 1'b0);
            if (state == S_SETTLE) begin m_srch = i; break; end
            if (lock) begin m_lock = i; break; end
            if (state != S_TRACK || !lol) loss_ok = 1'b0;
        end
    endtask

    // Reset and release; edges 1 and 2 after release hold clr, edge 3 starts the band search. With
    // sb >= 0 the start-band register is written at edge 1.
    task automatic reset_release(input int sb = -1);
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
        if (sb >= 0) wr(A_START, 4'(sb), "L"); else run("L");
        run("LL");
    endtask

    // Reset, start-up, the bias wait at the start band (15, or sb) and one late vote: tracking at
    // integ 0x800, gear 8.
    task automatic reset_and_start(input int sb = -1);
        reset_release(sb);
        run(rep("L", settle_cyc));
        run("L");
    endtask

    // The gear after a loss of lock at gear g (DR-35): max(LOL_GEAR, g).
    function automatic int lol_to(input int g);
        return (g > lol_gear) ? g : lol_gear;
    endfunction

    // Balanced 16-decision windows from gear g (windows just restarted) down to GEAR_MIN.
    function automatic string descend(input int g);
        return rep(BAL16, (g - gear_min) / 2);
    endfunction

    // From reset to GEAR_MIN with integ = 0x9A0 (integ[7:4] = 10); each window's |sum| is at most
    // DOWN_MAX (12), so each steps down (GEAR_MIN = 2: the last window keeps gear 2 and 0x9A0).
    task automatic to_gear_min_at_9a0();
        reset_and_start();
        run(BAL16);                                   // gear 8, sum 0   -> gear 6, integ 0x800
        run(win(16, 4));                              // gear 6, sum +4  -> gear 4, integ 0x900
        run(win(16, 10));                             // gear 4, sum +10 -> gear 2, integ 0x9A0
        run(BAL16);                                   // gear 2, sum 0   -> gear 0 (GEAR_MIN 0)
    endtask

    // From reset to lock at GEAR_MIN, integ 0x800 (alternating decisions): the descent, then one
    // 32-decision lock window; both windows restart at the lock's edge.
    task automatic to_lock();
        reset_and_start();
        run({descend(8), BAL16, BAL16});
    endtask

    // Decisions that neither lock nor reach a rail (the no-lock cases), in TRACK from gear g with
    // both windows just restarted: balanced windows down to gear 4 (from 8 or 6), then 16-decision
    // windows of |sum| = nl_d (the least even value above DOWN_MAX) in pairs of one sign, ++--.
    // Above GEAR_MIN (gear 4) no lock is judged and no window steps down; at GEAR_MIN (a loss of
    // lock with LOL_GEAR = GEAR_MIN <= 2) each 32-decision lock window has |sum| = 2 nl_d, above
    // LOCK_MAX. The integrator swings by at most 2 nl_d steps of 2^gear (448 LSB at gear 4).
    int nl_d;
    function automatic string nolock_pat(input int n, input int g);
        string p = "";
        for (int k = g; k > 4; k -= 2) p = {p, BAL16};
        while (p.len() < n) p = {p, win(16, nl_d), win(16, nl_d), win(16, -nl_d), win(16, -nl_d)};
        return p.substr(0, n - 1);
    endfunction

    // The same from the edge that starts a band search (no preload): the bias wait and a late vote
    // (tracking at 0x800, gear 8), then as above.
    function automatic string nolock_search(input int n);
        string p = {rep("L", settle_cyc + 1), nolock_pat(n, 8)};
        return p.substr(0, n - 1);
    endfunction

    int   ones, lock_cyc, n, m;
    logic [7:0] l0;
    logic [9:0] s0;
    logic [11:0] i0;
    logic [3:0] g0;
    int   b0;
    logic d0;
    logic [3:0] a0;
    int   counts [10];
    bit   ok, ok_g, all_onehot, never_zero, one_sided_ok;
    int   n_relock, n_relock_g, lock_at, lock_at_g;
    string pat;
    int   period;

    initial begin
        BAL16 = rep("LE", 8);
        down_max = dut.DOWN_MAX;       up_min = dut.UP_MIN;         lock_max = dut.LOCK_MAX;
        lol_min = dut.LOL_MIN;         settle_cyc = dut.SETTLE_CYC; vote_n = dut.VOTE_N;
        nolock_cyc = dut.NOLOCK_CYC;   gear_min = dut.GEAR_MIN;     lol_gear = dut.LOL_GEAR;
        wake_wait = dut.WAKE_WAIT;     wake_w = dut.WAKE_W;         wake_down_max = dut.WAKE_DOWN_MAX;
        wake_l = dut.WAKE_L;           wake_lock_max = dut.WAKE_LOCK_MAX;
        up_g = dut_g.UP_MIN;
        nl_d = down_max + 1 + (down_max + 1) % 2;
        $display("note: dut's parameters: DOWN_MAX %0d, UP_MIN %0d, LOCK_MAX %0d, LOL_MIN %0d, SETTLE_CYC %0d, VOTE_N %0d, NOLOCK_CYC %0d, GEAR_MIN %0d, LOL_GEAR %0d",
                 down_max, up_min, lock_max, lol_min, settle_cyc, vote_n, nolock_cyc, gear_min, lol_gear);
        $display("note: dut's wake parameters: WAKE_WAIT %0d, WAKE_W %0d, WAKE_DOWN_MAX %0d, WAKE_L %0d, WAKE_LOCK_MAX %0d; dut_g: UP_MIN %0d",
                 wake_wait, wake_w, wake_down_max, wake_l, wake_lock_max, up_g);
        check(gear_min == 0 || gear_min == 2, $sformatf("GEAR_MIN = %0d is 0 or 2", gear_min));
        check(lol_gear >= gear_min && lol_gear <= 8 && lol_gear % 2 == 0,
              $sformatf("LOL_GEAR = %0d is a gear at or above GEAR_MIN", lol_gear));
        check(dut_g.GEAR_MIN == gear_min && dut_g.LOL_GEAR == lol_gear,
              "dut_g's GEAR_MIN and LOL_GEAR are dut's (the defaults)");
        check(nl_d <= 16 && 2 * nl_d > lock_max,
              $sformatf("the no-lock windows' |sum16| = %0d: above DOWN_MAX, at most 16, twice it above LOCK_MAX", nl_d));

        // ==== Reset values, register defaults and the start-up clear.
        #1;
        rst_n = 1'b0;                                 // a falling edge: the asynchronous reset acts
        #2;
        check(clr == 1'b1, "clr is 1 in reset (before any REF edge)");
        check(integ == 12'h000 && fine == 4'h0, "integ resets to 0 (F = 0, the band search's start)");
        check(band == 15'h7FFF, "band resets to 15 (all units on)");
        check(gear == 4'd8, "gear resets to 8");
        check(!lock && !lol && !dut.dith && !filt && !pdn, "lock, lol, dith, filt and pdn reset to 0");
        check(state == S_START, "state resets to START");
        check(sel_nxt == 10'(1) << k_of(SEED), "sel_nxt holds the seed's one-hot in reset");
        check(sel_z == 10'(1) << k_of(8'h01), "SEED = 0 is replaced by 1");
        rdall();
        check(r[A_CTRL] == 12'h001, "CTRL resets to scramble_en = 1, standby = 0, restart = 0");
        rdall();
        check(r[A_START] == 12'd15, "START resets to 15");
        rdall();
        check(r[A_STATUS] == 12'd0, "STATUS resets to 0 (state START, no werr, no slips)");
        rdall();
        check(r[A_BAND] == 12'd15 && r[A_FINE] == 12'd0 && r[A_INTEG] == 12'd0 && r[A_GEAR] == 12'd8,
              "readback of band, fine, integ and gear in reset");
        rdall();
        check(r[A_PRE] == 12'h00F, "PRE resets to preload band 15, not armed");
        run("LL");                                    // REF edges in reset
        check(clr && integ == 12'h000 && state == S_START, "reset holds through REF edges");
        rst_n = 1'b1;
        run("L");
        check(clr == 1'b1, "clr is 1 after the first REF edge after reset");
        run("L");
        check(clr == 1'b1 && state == S_START, "clr is 1 after the second REF edge after reset");
        check(sel_nxt == 10'(1) << k_of(SEED), "sel_nxt keeps the seed's one-hot while clr holds");
        run("L");
        check(clr == 1'b0, "clr falls at the third REF edge after reset");
        check(state == S_SETTLE && bandn() == 15 && integ == 12'h000, "the band search starts at band 15, F = 0");

        // ==== Band search: the bias wait (SETTLE_CYC) ignores decisions, VOTE_N early votes step one
        // band longer.
        run(rep("L", settle_cyc - 1));
        check(state == S_SETTLE && integ == 12'h000,
              $sformatf("decisions in the bias wait are ignored (%0d of %0d)", settle_cyc - 1, settle_cyc));
        run("L");
        check(state == S_VOTE && bandn() == 15, $sformatf("the vote starts after %0d cycles of bias wait (SETTLE_CYC)", settle_cyc));
        run(rep("E", vote_n - 1));
        check(state == S_VOTE && bandn() == 15, $sformatf("%0d early votes: still voting at band 15", vote_n - 1));
        run("E");
        check(state == S_SETTLE && bandn() == 14 && integ == 12'h000,
              $sformatf("%0d early votes (VOTE_N): band 14, bias wait again", vote_n));
        run(rep("E", settle_cyc));
        check(state == S_VOTE && bandn() == 14, $sformatf("band 14: voting after %0d cycles", settle_cyc));
        run(rep("E", vote_n - 1));
        run("L");
        check(state == S_TRACK && bandn() == 14 && integ == 12'h800 && gear == 4'd8,
              "a late vote after VOTE_N - 1 early ones: lock lies in band 14, fine search from mid-code at gear 8");
        reset_release();
        run(rep("E", settle_cyc));
        run({rep("E", vote_n - 1), "S"});
        check(state == S_TRACK && bandn() == 15 && integ == 12'h800, "a slip in the vote counts as late");

        // ==== Start-band register (DR-26): written in the start-up cycles, used at the search.
        reset_release(10);
        rdall();
        check(r[A_START] == 12'd10 && state == S_SETTLE && bandn() == 10,
              "start band 10 written at the first start-up edge: the search starts at band 10");
        wr(A_START, 4'd3);
        check(bandn() == 10, "a start-band write during a search leaves the search's band");
        reset_release(0);
        run(rep("E", settle_cyc));
        run(rep("E", vote_n));
        check(state == S_TRACK && bandn() == 0 && integ == 12'h800,
              "band 0 with VOTE_N early votes ends the search in band 0 (fine search)");

        // ==== A start at every possible lock band, full search from 15; the harmonic is never taken.
        for (int lb = 0; lb <= 15; lb++) begin
            istar = 24.0 + 12.0 * lb + 6.5;
            reset_release();
            plant(600, 1'b1);
            lock_cyc = ncyc + 3;
            check(lock && bandn() == lb,
                  $sformatf("lock band %0d: found band %0d, lock = %b", lb, bandn(), lock));
            check(lock_cyc <= 400, $sformatf("lock band %0d: cold lock in %0d cycles from reset (limit 400)", lb, lock_cyc));
            $display("note: lock band %2d (istar %.1f LSB): locked in band %0d at F = %0.2f, %0d cycles from reset release",
                     lb, istar, bandn(), real'(integ) / 256.0, lock_cyc);
        end
        // The same with a start two bands above the lock band (DR-26).
        istar = 24.0 + 12.0 * 8 + 6.5;
        reset_release(10);
        plant(600, 1'b1);
        check(lock && bandn() == 8, "start band 10, lock band 8: locks in band 8");
        $display("note: start band 10, lock band 8: %0d cycles from reset release", ncyc + 3);
        // Near the band edges: lock at F = 0.5 and F = 11.5 of its band.
        istar = 24.0 + 12.0 * 5 + 0.5;
        reset_release(7);
        plant(600, 1'b1);
        check(lock && bandn() == 5 && integ < 12'h100, "lock at F = 0.5 of band 5");
        istar = 24.0 + 12.0 * 5 + 11.5;
        reset_release(7);
        plant(600, 1'b1);
        check(lock && bandn() == 5 && integ > 12'hB00, "lock at F = 11.5 of band 5");
        // Started below the lock band (the line slow by 8 td = 1.8 T_ref): the search's first vote
        // reads slip and ends in band 7, and tracking climbs band by band to the lock band; the line
        // model, like the core (header), holds no harmonic there.
        istar = 24.0 + 12.0 * 15 + 6.5;
        reset_release(7);
        plant(3000, 1'b1);
        check(lock && bandn() == 15, $sformatf("a start below the lock band climbs to it (band %0d, lock = %b)", bandn(), lock));
        $display("note: start band 7, lock band 15: %0d cycles from reset release", ncyc + 3);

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
        check(gear == 4'(gear_min),
              $sformatf("balanced window at gear 2: gear %0d (GEAR_MIN = %0d, the lowest gear)", gear, gear_min));
        run(BAL16);
        check(gear == 4'(gear_min), $sformatf("balanced window at GEAR_MIN (%0d) stays there", gear_min));

        // Thresholds: dut (the defaults) steps down at |sum16| <= DOWN_MAX and never up (UP_MIN lies
        // above 16); dut_g, the same stimulus, also steps up at |sum16| >= UP_G.
        reset_and_start(8);                           // band 8: a rail hops (band 15 would search)
        run(win(16, 16));
        check(gear == 4'd8 && gear_g == 4'd8, "one-sided window (all late) keeps gear 8");
        run(win(16, -16));
        check(gear == 4'd8 && gear_g == 4'd8, "one-sided window (all early) keeps gear 8");
        run(win(16, down_max + 2));
        check(gear == 4'd8 && gear_g == 4'd8, $sformatf("window with |sum| = %0d (DOWN_MAX + 2) does not step down", down_max + 2));
        run(win(16, -down_max));
        check(gear == 4'd6 && gear_g == 4'd6, $sformatf("window with |sum| = %0d (DOWN_MAX) steps down", down_max));
        run(win(16, -up_g));
        check(gear == 4'd6, $sformatf("dut: window with |sum| = %0d (between DOWN_MAX and UP_MIN = %0d) keeps the gear", up_g, up_min));
        check(gear_g == 4'd8, $sformatf("dut_g: window with |sum| = %0d (its UP_MIN) raises the gear one step", up_g));
        run(win(16, 16));
        check(gear == 4'd6, $sformatf("dut: a one-sided window (|sum| = 16) at gear 6 keeps it: no gear-up with UP_MIN = %0d", up_min));
        run(BAL16);
        run(BAL16);
        check(gear_g == 4'd4 && gear == 4'd2, "down again after dut_g's gear rise (dut: 6 -> 4 -> 2)");
        run(win(16, 16));
        check(gear_g == 4'd6, "dut_g: one-sided window at gear 4 raises to 6");
        check(gear == 4'd2, "dut: a one-sided window at gear 2 keeps it");

        // ==== Lock at the lowest gear (GEAR_MIN), loss of lock, and what follows a loss (DR-35): band
        // and codes kept, the gear descent re-entered at max(LOL_GEAR, gear) with both windows
        // restarted, lol held until a lock clears it, and a band search only after NOLOCK_CYC cycles
        // without lock.
        reset_and_start(8);                           // band 8: the rails hop, no rail search
        run(rep("L", 40));
        check(!lol && !lock && state == S_TRACK, "no lol from a one-sided run before any lock");
        reset_and_start();
        run(descend(8));
        check(gear == 4'(gear_min) && !lock, $sformatf("GEAR_MIN (%0d) reached, lock not yet", gear_min));
        run(rep("LE", 15));
        run("L");                                     // 31 decisions at GEAR_MIN
        check(!lock, "no lock before 32 decisions at GEAR_MIN");
        run("E");
        check(lock && !lol, "lock after a 32-decision window at GEAR_MIN with |sum| = 0");
        rdt(A_STATUS);
        check(rv[0] == 1'b1 && rv[4:2] == S_TRACK, "STATUS reads lock = 1, state TRACK");
        run(rep("LE", 16));
        check(lock, "lock holds through a balanced window");
        one_sided_ok = 1'b1;
        for (int i = 0; i < 31; i++) begin
            run("L");
            if (!lock) one_sided_ok = 1'b0;
        end
        check(one_sided_ok, "lock holds until the one-sided lock window ends");
        check(gear == 4'(gear_min), "dut: a one-sided run at GEAR_MIN keeps it (no gear-up)");
        check(gear_g == 4'(gear_min + 2) && lock_g, "dut_g: a one-sided run at GEAR_MIN raises the gear after 16 decisions, lock kept");
        i0 = integ;
        b0 = bandn();
        run("L");
        check(lol && !lock, "32 one-sided decisions while locked: lol set, lock cleared");
        // (a) The loss keeps band and integrator (only the 32nd decision's own step) and re-enters
        // the descent with both windows and the no-lock count restarted.
        check(state == S_TRACK && bandn() == b0 && integ == i0 + 12'(1 << gear_min),
              $sformatf("loss of lock keeps the band (%0d) and the integrator (%h, its own step from %h) (DR-35)", bandn(), integ, i0));
        check(gear == 4'(lol_to(gear_min)),
              $sformatf("loss of lock at gear %0d: gear %0d, max(LOL_GEAR = %0d, gear) (DR-35)", gear_min, gear, lol_gear));
        check(dut.n16 == 4'd0 && dut.s16 == 6'sd0 && dut.n32 == 5'd0 && dut.s32 == 7'sd0 && dut.nolock_cnt == 9'd0,
              "loss of lock restarts both windows and the no-lock count");
        check(lol_g && !lock_g && gear_g == 4'(lol_to(gear_min + 2)) && $countones(band_g) == b0,
              $sformatf("dut_g: the lock window runs on through a gear-up: the one-sided run that raised the gear to %0d is a loss of lock (gear %0d, band kept)",
                        gear_min + 2, gear_g));
        rdt(A_STATUS);
        check(rv[1:0] == 2'b10, "STATUS reads lol = 1, lock = 0");
        // (b) A lock still within reach: balanced decisions after the loss relock in the same band
        // with no band search, after the descent from the re-entry gear and one lock window; lol
        // holds until that lock, which clears it.
        n_relock = 8 * (lol_to(gear_min) - gear_min) + 32;
        n_relock_g = 8 * (lol_to(gear_min + 2) - gear_min) + 32;
        lock_at = 0;
        lock_at_g = 0;
        ok = 1'b1;
        ok_g = 1'b1;
        for (int i = 1; i <= n_relock_g; i++) begin
            run((i % 2) ? "L" : "E");
            if (state != S_TRACK || bandn() != b0) ok = 1'b0;
            if (lock_at == 0 && lock) lock_at = i;
            if ((lock_at == 0) != lol) ok = 1'b0;     // lol until the lock, not after it
            if (dut_g.seq != S_TRACK || $countones(band_g) != b0) ok_g = 1'b0;
            if (lock_at_g == 0 && lock_g) lock_at_g = i;
            if ((lock_at_g == 0) != lol_g) ok_g = 1'b0;
        end
        check(ok, "after a loss, balanced decisions: tracking in the same band every cycle (no band search), lol held until the lock and cleared by it");
        check(lock_at == n_relock && lock && gear == 4'(gear_min) && bandn() == b0,
              $sformatf("relock in the same band %0d decisions after the loss (the descent from gear %0d and a lock window: %0d)",
                        lock_at, lol_to(gear_min), n_relock));
        check(ok_g && lock_at_g == n_relock_g && lock_g,
              $sformatf("dut_g: the same, relock %0d decisions after its loss (from gear %0d: %0d)", lock_at_g, lol_to(gear_min + 2), n_relock_g));
        // (c) No lock within reach: after a second loss, decisions that neither lock nor reach a
        // rail (nolock_pat): tracking in the same band with lol held, and a band search from the
        // start band NOLOCK_CYC cycles after the loss.
        while (dut.n32 != 5'd0 || dut.n16 != 4'd0) run("LE");
        check(lock, "set-up: locked at the start of a lock window");
        run(rep("E", 31));
        i0 = integ;
        run("E");
        check(lol && !lock && state == S_TRACK && bandn() == b0 && integ == i0 - 12'(1 << gear_min)
              && gear == 4'(lol_to(gear_min)), "a second loss (32 earlies): band and integrator kept, the re-entry gear");
        pat = nolock_pat(nolock_cyc, lol_to(gear_min));
        ok = 1'b1;
        for (int i = 0; i < nolock_cyc - 1; i++) begin
            run(pat.substr(i, i));
            if (state != S_TRACK || bandn() != b0 || lock || !lol) ok = 1'b0;
        end
        check(ok, $sformatf("%0d cycles after the loss without lock: tracking in the same band, lol held", nolock_cyc - 1));
        run(pat.substr(nolock_cyc - 1, nolock_cyc - 1));
        check(state == S_SETTLE && bandn() == 15 && integ == 12'h000 && gear == 4'd8 && !lol && !lock,
              $sformatf("%0d cycles after a loss without lock (NOLOCK_CYC): a band search from the start band, lol cleared", nolock_cyc));
        run(rep("L", settle_cyc));
        check(state == S_VOTE, "and it votes after the bias wait (a full search)");
        // Thresholds of lock and loss of lock.
        reset_and_start();
        run(descend(8));
        run(win(32, lock_max));
        check(lock, $sformatf("lock at |sum32| = %0d (LOCK_MAX)", lock_max));
        reset_and_start();
        run(descend(8));
        run(win(32, -(lock_max + 2)));
        check(!lock, $sformatf("no lock at |sum32| = %0d (LOCK_MAX + 2)", lock_max + 2));
        to_lock();
        run(win(32, lol_min - 2));
        check(lock && !lol, $sformatf("while locked, a lock window with |sum32| = %0d (LOL_MIN - 2) keeps lock", lol_min - 2));
        run(win(32, -lol_min));
        check(lol && !lock && gear == 4'(lol_to(gear_min)),
              $sformatf("while locked, |sum32| = %0d (LOL_MIN): loss of lock, gear %0d", lol_min, gear));

        // ==== NOLOCK_CYC cycles without lock from a start: a new band search (decisions that
        // neither lock nor reach a rail, nolock_search).
        pat = nolock_search(nolock_cyc);
        reset_release();                              // the search starts at this edge
        run(pat.substr(0, nolock_cyc - 2));
        check(state == S_TRACK && gear == 4'd4 && bandn() == 15 && !lock,
              $sformatf("%0d cycles without lock: still tracking (gear 4, band 15)", nolock_cyc - 1));
        run(pat.substr(nolock_cyc - 1, nolock_cyc - 1));
        check(state == S_SETTLE && bandn() == 15 && integ == 12'h000,
              $sformatf("%0d cycles without lock (NOLOCK_CYC): a new band search", nolock_cyc));
        run(pat.substr(0, nolock_cyc - 2));
        check(state == S_TRACK, "the no-lock count restarts at the new search (NOLOCK_CYC - 1 cycles later: tracking)");
        run(pat.substr(nolock_cyc - 1, nolock_cyc - 1));
        check(state == S_SETTLE, "and NOLOCK_CYC cycles after it, the next search");

        // ==== Rails: saturation, band hops where a band is left, and the rail search where none is
        // (DR-35: the integrator at 0xFFF in band 15 or at 0 in band 0 and a second decision past
        // it start a band search from the start band).
        reset_and_start();                            // band 15
        check(down_max >= 8, "set-up: a window of sum 8 steps down (DOWN_MAX >= 8)");
        pat = win(16, 8);                             // LE x 4, then L x 8
        wr(A_START, 4'd10, pat.substr(0, 0));         // the start band of the next search
        run(pat.substr(1, 14));
        check(integ == 12'hF00, "seven lates at gear 8 from 0x800: 0xF00");
        run(pat.substr(15, 15));
        check(integ == 12'hFFF && gear == 4'd6 && state == S_TRACK,
              "the eighth saturates at 0xFFF (not past it); the window's sum 8 steps the gear to 6");
        // Down to GEAR_MIN at the rail: alternating (E, L, ...) never pushes past it twice in a row.
        run(rep(rep("EL", 8), (6 - gear_min) / 2));
        check(integ == 12'hFFF && gear == 4'(gear_min) && state == S_TRACK && bandn() == 15,
              "balanced windows at the top rail of band 15 step down to GEAR_MIN: no search");
        ones = 0;
        m = 0;
        ok = 1'b1;
        for (int i = 0; i < 16; i++) begin
            m += int'(code_of(integ, dut.prop) >> 4) & 15;   // the delta-sigma's input at this edge
            run((i % 2) ? "L" : "E");                 // 0xFFF - 2^GEAR_MIN, 0xFFF; the code less or plus PROP
            ones += dut.dith;
            if (fine != 4'hF || state != S_TRACK || bandn() != 15) ok = 1'b0;
        end
        check(m % 16 == 0 && ones == m / 16, $sformatf("delta-sigma duty at the top rail: %0d/16, the mean of code[7:4] %0d/16", ones, m / 16));
        check(ok && integ == 12'hFFF, "fine = min(15 + dith, 15) holds at 15 at the top rail (DR-30), no search");
        run("L");
        check(state == S_TRACK && integ == 12'hFFF && bandn() == 15, "one late past the top rail of band 15: no search yet");
        run("L");
        check(state == S_SETTLE && bandn() == 10 && integ == 12'h000 && gear == 4'd8,
              "a second late past the top rail of band 15 (no band left): a band search from the start band (10) (DR-35)");
        // The bottom rail of band 15 hops (a band is left), and so does the top rail of band 14.
        reset_and_start();
        run(rep("E", 8));
        check(integ == 12'h000 && bandn() == 15, "eight earlies at gear 8 from 0x800: 0x000");
        run("E");
        check(integ == 12'h000 && bandn() == 15, "one more early at the rail: no hop yet");
        run("E");
        check(integ == 12'hC00 && bandn() == 14 && state == S_TRACK,
              "two more earlies at the rail: hop to band 14, F recentred by +12");
        run(rep("L", 4));                             // 0xC00 + 4 x 0x100 -> 0xFFF (saturated at the 4th)
        check(integ == 12'hFFF && bandn() == 14, "back to the top rail in band 14");
        run("L");
        check(bandn() == 14, "one late at the top rail: no hop yet");
        run("L");
        check(integ == 12'h3FF && bandn() == 15 && state == S_TRACK,
              "two lates at the top rail of band 14: hop to band 15, F recentred by -12 (no search)");
        // Band 0: the bottom rail, no band below.
        reset_release(0);
        run(rep("E", settle_cyc));
        run("L");                                     // tracking in band 0 at 0x800
        pat = win(16, -8);                            // EL x 4, then E x 8
        wr(A_START, 4'd5, pat.substr(0, 0));          // the start band of the next search
        run(pat.substr(1, 15));
        check(integ == 12'h000 && fine == 4'h0 && bandn() == 0 && gear == 4'd6 && state == S_TRACK,
              "band 0: eight earlies reach 0x000 (not past it); the window steps the gear to 6");
        run(rep(rep("LE", 8), (6 - gear_min) / 2));
        check(integ == 12'h000 && gear == 4'(gear_min) && state == S_TRACK && bandn() == 0,
              "balanced windows at the bottom rail of band 0 step down to GEAR_MIN: no search");
        ones = 0;
        m = 0;
        ok = 1'b1;
        for (int i = 0; i < 16; i++) begin
            m += int'(code_of(integ, dut.prop) >> 4) & 15;
            run((i % 2) ? "E" : "L");                 // 2^GEAR_MIN, 0x000; the code plus PROP, or 0
            ones += dut.dith;
            if (fine != 4'(dut.dith) || state != S_TRACK || bandn() != 0) ok = 1'b0;
        end
        check(m % 16 == 0 && ones == m / 16, $sformatf("delta-sigma duty at the bottom rail: %0d/16, the mean of code[7:4] %0d/16", ones, m / 16));
        check(ok && integ == 12'h000, "band 0: fine = dith (code[11:8] = 0) at the bottom rail, no search");
        run("E");
        check(state == S_TRACK && integ == 12'h000 && bandn() == 0, "one early past the bottom rail of band 0: no search yet");
        run("E");
        check(state == S_SETTLE && bandn() == 5 && integ == 12'h000 && gear == 4'd8,
              "a second early past the bottom rail of band 0 (no band left): a band search from the start band (5) (DR-35)");
        // A rail search takes an armed preload (a start of any kind does).
        reset_and_start();                            // band 15
        wr(A_INTEG, 12'h6A0, "L");
        wr(A_BAND, 12'd7, "L");
        run(rep("L", 6));
        run("L");
        check(state == S_TRACK && integ == 12'hFFF && bandn() == 15, "set-up: one late past the top rail of band 15, a preload armed");
        run("L");
        rdt(A_PRE);
        check(state == S_SETTLE && bandn() == 7 && integ == 12'h6A0 && rv == 12'h007,
              "the rail search takes the armed preload (band 7, integ 0x6A0) and disarms it");
        run(rep("L", settle_cyc));
        check(state == S_TRACK && gear == 4'd4 && bandn() == 7, "and tracks at gear 4 after the bias wait (a preloaded start)");
        // A forced hop at GEAR_MIN (DR-24): locked just above F = 0 of band 9, a drift of 0.1 LSB
        // walks the integrator to the rail at GEAR_MIN; the hop keeps the gear and the lock flag.
        istar = 24.0 + 12.0 * 9 + 0.03;
        reset_release(11);
        plant(600, 1'b1);
        plant(20, 1'b0);
        check(lock && gear == 4'(gear_min) && bandn() == 9 && integ < 12'h020, "set-up: locked at GEAR_MIN in band 9 just above F = 0");
        istar = istar - 0.1;
        n = 0;
        while (bandn() == 9 && n < 100) begin plant(1, 1'b0); n++; end
        check(bandn() == 8 && integ == 12'hC00 && gear == 4'(gear_min) && lock,
              $sformatf("hop at GEAR_MIN after %0d cycles: band 8, F recentred to 12, the gear and lock kept", n));
        // DR-24: the hop closes the fine filter's bypass (filt 0) for SETTLE_CYC edges, then
        // reopens it at GEAR_MIN (0 or 2: filt 1).
        n = 1;                             // the hop's own edge: filt 0
        while (!filt && n < 20) begin plant(1, 1'b0); n++; end
        check(n - 1 == settle_cyc && filt,
              $sformatf("the hop holds filt 0 for %0d edges (SETTLE_CYC = %0d, DR-24), then filt 1 at GEAR_MIN", n - 1, settle_cyc));
        plant(200, 1'b0);
        check(bandn() == 8 && lock, "still locked in band 8 after the hop");

        // ==== Slip counts as late, and wins over early; the slip count.
        reset_and_start();
        wr(A_STATUS, 4'd0, "S");                      // clears the slip count; this cycle's slip counts
        check(integ == 12'h900, "slip with early = 1 counts as late (+2^gear)");
        run("E");
        run(rep("SE", 7));
        check(gear == 4'd6 && integ == 12'h800, "slips count as late in the gear window sums");
        rdt(A_STATUS);
        check(rv[11:6] == 6'd8, $sformatf("STATUS slip count = 8, the slip at the clearing write's edge included (read %0d)", rv[11:6]));
        wr(A_STATUS, 4'd0);
        rdt(A_STATUS);
        check(rv[11:6] == 6'd0, "a STATUS write clears the slip count");

        // ==== Delta-sigma duty = integ[7:4] / 16 over 16 cycles.
        to_gear_min_at_9a0();
        check(gear == 4'(gear_min) && integ == 12'h9A0, "set-up: GEAR_MIN at integ 0x9A0");
        run(rep("LE", 8));                            // integ alternates 0x9A1 / 0x9A0 (0x9A4 at gear 2)
        ones = 0;
        m = 0;
        n = 0;
        ok = 1'b1;
        for (int i = 0; i < 16; i++) begin
            n += int'(code_of(integ, dut.prop) >> 4) & 15;
            run((i % 2) ? "E" : "L");
            ones += dut.dith;
            if (fine == 4'd10) m++;
            if (fine != 4'd9 + 4'(dut.dith)) ok = 1'b0;
        end
        check(integ[7:4] == 4'hA && code_of(integ, 2'b11) >> 8 == 12'h9 && code_of(integ, 2'b10) >> 8 == 12'h9,
              "set-up: integ[7:4] held at 10, the code plus or less PROP within F = 9");
        check(n % 16 == 0 && ones == n / 16, $sformatf("delta-sigma duty: %0d/16, the mean of code[7:4] %0d/16 (integ[7:4] = 10, PROP %0d)", ones, n / 16, dut.PROP));
        check(ok && m == ones, $sformatf("the dither joins the binary code: fine is 10 in %0d of 16 cycles, 9 in the rest (DR-30)", m));
        // The proportional term: with filt high a late decision puts the code PROP above the
        // integrator, an early one PROP below; the next edge's fine and delta-sigma read it.
        run("L");
        check(filt && dut.prop == 2'b11 && code_of(integ, dut.prop) == integ + 12'(dut.PROP),
              "filt high, a late decision: the DAC code is integ + PROP");
        run("E");
        check(filt && dut.prop == 2'b10 && code_of(integ, dut.prop) == integ - 12'(dut.PROP),
              "filt high, an early decision: the DAC code is integ - PROP");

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

        // ==== scramble_en (CTRL[0]): 0 holds k; a change drops lock and re-enters at gear 4.
        check(lock && gear == 4'(gear_min), "set-up: locked at GEAR_MIN");
        wr(A_CTRL, 4'b0001, "L");
        check(lock && gear == 4'(gear_min), "a CTRL write that keeps scramble_en leaves lock and gear");
        wr(A_CTRL, 4'b0000, "L");
        rdall();
        check(r[A_CTRL] == 12'h000, "CTRL reads scramble_en = 0");
        s0 = sel_nxt;
        l0 = dut.lfsr;
        run("L");
        check(!lock && gear == 4'd4, "scramble_en 1 -> 0 while locked: lock dropped, gear 4");
        all_onehot = 1'b1;
        for (int i = 0; i < 20; i++) begin
            run((i % 2) ? "L" : "E");
            if (sel_nxt != s0 || dut.lfsr != l0) all_onehot = 1'b0;
        end
        check(all_onehot, "scramble_en = 0 holds k for 20 cycles");
        run({BAL16, BAL16, BAL16, BAL16});
        check(lock && gear == 4'(gear_min), "relocked with scrambling off");
        wr(A_CTRL, 4'b0001, "L");
        run("L");
        check(!lock && gear == 4'd4, "scramble_en 0 -> 1 while locked: lock dropped, gear 4");
        check(sel_nxt == 10'(1) << k_of(dut.lfsr) && dut.lfsr != l0, "scramble_en = 1 advances again");
        reset_and_start();
        wr(A_CTRL, 4'b0000, "L");
        run("L");
        check(gear == 4'd8, "a scramble_en change above gear 4 leaves the gear");
        wr(A_CTRL, 4'b0001, "L");
        // A change taken at the edge of a window rule's gear change: the result is max(4, the gear
        // the window rules give at that edge).
        reset_and_start();
        run({BAL16, BAL16});                          // gear 8 -> 6 -> 4
        run(rep("LE", 7));
        wr(A_CTRL, 4'b0000, "L");                     // the window's 15th decision
        run("E");                                     // 16th, balanced: the window rules give 4 -> 2
        check(gear == 4'd4 && !lock, "scramble_en change at a gear step 4 -> 2: gear 4");
        reset_and_start();
        run({BAL16, BAL16});                          // gear 4
        run(rep("L", 14));
        wr(A_CTRL, 4'b0000, "L");
        run("L");                                     // one-sided window: dut_g's rules give 4 -> 6
        check(gear_g == 4'd6, "dut_g: scramble_en change at a gear step 4 -> 6: gear 6");
        check(gear == 4'd4, "dut: scramble_en change at a one-sided window's end at gear 4 (no gear-up): gear 4");
        to_lock();                                    // locked, both windows just restarted
        run(rep("L", 30));
        check(lock && gear == 4'(gear_min), "set-up: locked at GEAR_MIN through a one-sided run (no gear-up)");
        check(lock_g && gear_g == 4'(gear_min + 2), "set-up: dut_g locked, the gear raised one step by the one-sided run");
        wr(A_CTRL, 4'b0000, "L");                     // the lock window's 31st decision
        run("L");                                     // 32nd, one-sided: loss of lock
        check(lol && !lock && gear == 4'(lol_to(gear_min) > 4 ? lol_to(gear_min) : 4),
              $sformatf("scramble_en change at a loss of lock at GEAR_MIN: gear %0d, max(4, max(LOL_GEAR, GEAR_MIN))", gear));
        check(lol_g && !lock_g && gear_g == 4'(lol_to(gear_min + 2) > 4 ? lol_to(gear_min + 2) : 4),
              $sformatf("dut_g: scramble_en change at a loss of lock at GEAR_MIN + 2: gear %0d, max(4, max(LOL_GEAR, that gear))", gear_g));

        // ==== DR-16: slip is presented after the REF edge it belongs to and held until sampled.
        reset_and_start();
        run("LE");
        l0 = dut.lfsr;
        s0 = sel_nxt;
        slip = 1'b1;                                  // inj_latch held the REF edge just passed
        early = 1'b1;
        #2;
        check(sel_nxt == s0 && dut.lfsr == l0, "slip raised after its edge: sel_nxt keeps the value of that edge");
        @(posedge clk);
        #1;
        cycles++;
        check(sel_nxt == s0 && dut.lfsr == l0, "sampled at the next edge: sel_nxt frozen, the LFSR held");
        check(integ == 12'h900, "the slip counted as late at the next edge");
        run("E");
        check(dut.lfsr != l0 && sel_nxt == 10'(1) << k_of(dut.lfsr), "slip dropped: sel_nxt moves again");

        // ==== Watchdog clr after four slips in a row (band 8: the slips' steps reach the top rail,
        // where band 15 would start a search).
        reset_and_start(8);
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
        run("SS");
        check(clr == 1'b0 && dut.slip_run == 2'd0, "the two slips after the watchdog's clear are not counted in a row (DR-28)");
        run("SSS");
        check(clr == 1'b0, "slip run restarts after the watchdog: no clr after three more");
        run("S");
        check(clr == 1'b1, "four more slips: watchdog clr again");

        // ==== Restart (CTRL[2]).
        to_lock();
        check(lock, "set-up: locked");
        wr(A_START, 4'd9);
        wr(A_CTRL, 4'b0101);
        rdall();
        check(r[A_CTRL] == 12'h005 && lock, "restart written: CTRL reads it pending for one cycle");
        run("E");
        check(state == S_SETTLE && bandn() == 9 && integ == 12'h000 && !lock && gear == 4'd8,
              "restart: a new band search from the start band (9)");
        rdall();
        check(r[A_CTRL] == 12'h001, "the restart bit clears when the logic takes it");

        // ==== Bad writes: unknown or read-only address, standby while searching.
        rdall();
        rv = r[A_START];
        wr(3'd7, 4'hF);
        rdall();
        check(r[A_STATUS] >> 5 & 1, "a write to address 7 sets werr");
        rdall();
        check(r[A_START] == rv && r[A_CTRL] == 12'h001 && state == S_SETTLE, "a write to address 7 changes nothing");
        wr(A_STATUS, 4'd0);
        rdall();
        check(!(r[A_STATUS] >> 5 & 1), "a STATUS write clears werr");
        i0 = integ;
        wr(A_FINE, 12'hF);
        rdall();
        check((r[A_STATUS] >> 5 & 1) && integ == i0, "a write to the read-only FINE sets werr, changes nothing");
        wr(A_STATUS, 4'd0);
        wr(A_GEAR, 12'hF);
        rdall();
        check((r[A_STATUS] >> 5 & 1) && gear == 4'd8, "a write to the read-only GEAR sets werr, changes nothing");
        wr(A_STATUS, 4'd0);
        wr(A_CTRL, 4'b0011);
        rdall();
        check(!pdn && (r[A_STATUS] >> 5 & 1) && r[A_CTRL] == 12'h001,
              "standby while searching: refused (pdn stays 0, werr set, CTRL standby reads 0)");
        run(rep("E", 20));
        check(!pdn && state != S_STBY, "the refused standby stays refused");
        wr(A_STATUS, 4'd0);

        // ==== Standby: pdn, codes, gear, delta-sigma and PRNG state kept; logic clock gated.
        istar = 24.0 + 12.0 * 8 + 6.5;
        reset_release(10);
        plant(600, 1'b1);
        plant(20, 1'b0);
        check(lock && bandn() == 8, "set-up: locked in band 8");
        wr(A_CTRL, 4'b0011);
        check(pdn && clr && state == S_STBY && !lock, "standby: pdn = 1 at the write's edge, clr, state STBY, lock reads 0");
        rdt(A_STATUS);
        check(rv[4:2] == S_STBY, "STATUS reads state STBY");
        i0 = integ; g0 = gear; b0 = bandn(); l0 = dut.lfsr; s0 = sel_nxt; d0 = dut.dith; a0 = dut.acc;
        check(filt && gear <= 4'd2, "set-up: locked (gear 0 or 2) with filt = 1");
        ok = 1'b1;
        for (int i = 0; i < 50; i++) begin
            run((i % 3) ? "L" : "S");
            if (integ != i0 || gear != g0 || bandn() != b0 || dut.lfsr != l0 || sel_nxt != s0
                || dut.dith != d0 || dut.acc != a0 || !pdn || !filt) ok = 1'b0;
        end
        check(ok, "50 cycles of standby: band, integ, gear, delta-sigma, LFSR, sel_nxt and filt kept");
        rdall();
        check(r[A_INTEG] == i0 && r[A_BAND] == b0 && r[A_GEAR] == g0, "the register block reads the kept codes in standby");
        wr(A_START, 4'd12);
        rdall();
        check(r[A_START] == 12'd12 && pdn, "the register block takes writes in standby (its clock runs)");
        wr(A_START, 4'd10);
        // Wake with a drift of 5 fine LSB (DR-6).
        istar = istar + 5.0;
        wr(A_CTRL, 4'b0001);                          // standby 0: pdn falls at this edge
        check(!pdn && clr, "wake: pdn falls at the write's edge, clr holds");
        rdt(A_STATUS);
        check(state == S_WAKE && rv[4:2] == S_WAKE && !lock && !rv[0],
              "wake: state reads WAKE and lock reads 0 from the wake write's edge");
        n = 0;
        while (clr && n < 20) begin run("L"); n++; end
        check(n == wake_wait, $sformatf("wake: clr holds for %0d cycles from pdn falling (WAKE_WAIT = %0d)", n, wake_wait));
        check(state == S_TRACK && gear == 4'd8 && integ == i0 && bandn() == b0,
              "wake: tracking at gear 8 from the kept codes");
        plant(200, 1'b1);
        check(lock && bandn() == 8, $sformatf("relock after a 5-LSB drift in %0d cycles after the wake wait (%0d from pdn falling; budget 36)",
                                                ncyc, ncyc + wake_wait));
        $display("note: wake with a 5-LSB drift: lock %0d cycles from pdn falling", ncyc + wake_wait);
        check(ncyc + wake_wait <= 48, "relock within the 48-cycle limit");
        // Restart written in standby: the wake wait, then a band search from the start band.
        wr(A_CTRL, 4'b0011);
        check(pdn, "set-up: standby again");
        wr(A_CTRL, 4'b0111);
        rdall();
        check(!pdn && clr && (r[A_STATUS] >> 5 & 1), "restart with standby = 1 in standby: wakes, the standby bit ignored, werr");
        run(rep("E", wake_wait - 2));
        check(clr && state == S_WAKE, "restart from standby: clr through the wake wait");
        run("EE");
        check(!clr && state == S_SETTLE && bandn() == 10 && integ == 12'h000,
              "restart from standby: the band search from the start band after the wake wait");
        wr(A_STATUS, 4'd0);

        // ==== lol in standby; standby in a wake wait.
        to_lock();
        run(rep("L", 32));
        check(lol && !lock, "set-up: lol after a one-sided lock window");
        wr(A_CTRL, 4'b0011, "L");
        rdt(A_STATUS);
        check(pdn && !lol && rv[1:0] == 2'b00, "standby with lol set: lol reads 0 (masked like lock)");
        run(rep("L", 5));
        wr(A_CTRL, 4'b0001, "L");
        check(!lol && state == S_WAKE, "wake: lol reads 0 from the wake write's edge");
        run("LL");
        wr(A_CTRL, 4'b0011, "L");
        check(pdn && state == S_STBY, "standby in a wake wait: accepted");
        run(rep("L", 3));
        wr(A_CTRL, 4'b0001, "L");
        n = 0;
        while (clr && n < 20) begin run("L"); n++; end
        check(n == wake_wait && state == S_TRACK && !lol,
              "wake after a standby in a wake wait (no search due): tracking after the wait");
        // The logic stopped inside a band search (standby at the edge of the NOLOCK_CYC no-lock
        // restart, which starts the search), then standby again in the wake wait: the next wake
        // still starts the band search anew.
        pat = nolock_search(nolock_cyc);
        reset_release();
        run(pat.substr(0, nolock_cyc - 2));
        wr(A_CTRL, 4'b0011, pat.substr(nolock_cyc - 1, nolock_cyc - 1));
        check(pdn && dut.seq == S_SETTLE, "set-up: standby at the edge that starts a band search");
        run(rep("L", 5));
        wr(A_CTRL, 4'b0001, "L");
        run("LL");
        check(state == S_WAKE && clr, "set-up: in the wake wait of a wake that starts a search");
        wr(A_CTRL, 4'b0011, "L");
        check(pdn, "set-up: standby in that wake wait");
        run(rep("L", 5));
        wr(A_CTRL, 4'b0001, "L");
        n = 0;
        while (clr && n < 20) begin run("L"); n++; end
        check(n == wake_wait && state == S_SETTLE && bandn() == 15 && integ == 12'h000 && gear == 4'd8,
              "standby in the wake wait of a stopped search: the next wake starts the band search anew");
        // The same with standby written at the edge after the wake write (state reads WAKE there,
        // so it is accepted).
        pat = nolock_search(nolock_cyc);
        reset_release();
        run(pat.substr(0, nolock_cyc - 2));
        wr(A_CTRL, 4'b0011, pat.substr(nolock_cyc - 1, nolock_cyc - 1));
        run(rep("L", 5));
        wr(A_CTRL, 4'b0001, "L");
        check(state == S_WAKE, "wake of a stopped search: state reads WAKE from the wake write's edge");
        wr(A_CTRL, 4'b0011, "L");
        rdt(A_STATUS);
        check(pdn && !rv[5], "standby at the edge after the wake write: accepted, no werr");
        run(rep("L", 5));
        wr(A_CTRL, 4'b0001, "L");
        n = 0;
        while (clr && n < 20) begin run("L"); n++; end
        check(n == wake_wait && state == S_SETTLE && bandn() == 15 && integ == 12'h000,
              "and the next wake starts the band search anew");

        // ==== The reference disappears for 100 cycles.
        istar = 24.0 + 12.0 * 8 + 6.5;
        reset_release(10);
        plant(600, 1'b1);
        plant(20, 1'b0);
        check(lock, "set-up: locked");
        i0 = integ; g0 = gear; b0 = bandn(); l0 = dut.lfsr;
        clk_run = 1'b0;
        #(100 * T_REF);
        check(integ == i0 && gear == g0 && bandn() == b0 && dut.lfsr == l0 && lock,
              "no REF for 100 cycles: every state held (the logic runs on REF)");
        clk_run = 1'b1;
        @(posedge clk);
        #1;
        plant(100, 1'b0);
        check(lock && bandn() == 8, "REF back, same line: lock holds");
        // Back at another frequency: the detector reads late for good (a slower reference's line is
        // 30 % fast); loss of lock, then tracking from the kept band (DR-35): a lock, or a band
        // search NOLOCK_CYC cycles after the loss; relock in the new band.
        clk_run = 1'b0;
        #(100 * T_REF);
        clk_run = 1'b1;
        @(posedge clk);
        #1;
        istar = 24.0 + 12.0 * 12 + 6.5;
        n = 0;
        while (!lol && n < 100) begin plant(1, 1'b0); n++; end
        check(lol && !lock && bandn() == 8, $sformatf("REF back at another frequency: lol after %0d cycles, band 8 kept", n));
        after_loss(nolock_cyc + 10);
        check(loss_ok && (m_srch == nolock_cyc || (m_srch == 0 && m_lock > 0 && !lol)),
              $sformatf("after the loss: tracking with lol held, then a lock (after %0d cycles) or a band search NOLOCK_CYC cycles after the loss (after %0d)",
                        m_lock, m_srch));
        plant(600, 1'b1);
        check(lock && bandn() == 12, $sformatf("relocked in band %0d (lock band 12)", bandn()));
        if (m_srch) $display("note: REF back at another frequency (lock band 8 -> 12): a band search %0d cycles after the loss, lock in band %0d %0d cycles after the search",
                             m_srch, bandn(), ncyc);
        else $display("note: REF back at another frequency (lock band 8 -> 12): a lock without search %0d cycles after the loss, in band %0d",
                      m_lock, bandn());

        // ==== Reference steps (DR-8): 75 -> 50 MHz and back, as a step of the line model's lock point
        // (lock band 12 -> 4 -> 12) with REF running; start band 15. After the loss the logic tracks
        // from the kept band (DR-35) and relocks, or searches NOLOCK_CYC cycles after the loss.
        wr(A_START, 4'd15);
        foreach (counts[i]) counts[i] = 0;
        for (int k = 0; k < 2; k++) begin
            istar = 24.0 + 12.0 * (k == 0 ? 4 : 12) + 6.5;
            n = 0;
            while (!lol && n < 200) begin plant(1, 1'b0); n++; end
            check(lol, $sformatf("reference step to lock band %0d: lol after %0d cycles", k == 0 ? 4 : 12, n));
            after_loss(nolock_cyc + 10);
            check(loss_ok && (m_srch == nolock_cyc || (m_srch == 0 && m_lock > 0 && !lol)),
                  $sformatf("reference step: tracking with lol held, then a lock (after %0d cycles) or a band search NOLOCK_CYC cycles after the loss (after %0d)",
                            m_lock, m_srch));
            plant(600, 1'b1);
            check(lock && bandn() == (k == 0 ? 4 : 12),
                  $sformatf("reference step to lock band %0d: relocked in band %0d", k == 0 ? 4 : 12, bandn()));
            if (m_srch) begin
                check(ncyc <= 400, $sformatf("reference step: lock %0d cycles after the new search (cold-lock limit 400)", ncyc));
                $display("note: reference step to lock band %0d: lol after %0d cycles, a band search %0d cycles after the loss, lock in band %0d %0d cycles after the search",
                         k == 0 ? 4 : 12, n, m_srch, bandn(), ncyc);
            end else
                $display("note: reference step to lock band %0d: lol after %0d cycles, a lock without search %0d cycles after the loss, in band %0d (integ %h)",
                         k == 0 ? 4 : 12, n, m_lock, bandn(), integ);
            plant(40, 1'b0);
        end


        // ==== DR-28: the decisions of the two REF edges after any clear are ignored (no integrator
        // step, no window count, no vote count, no slip-in-a-row count); the third counts.
        // Reset's start-up: clr falls at edge 3 (the search starts), so edges 4 and 5 carry no
        // decision. The bias wait ignores decisions anyway: the instance with a one-cycle bias wait
        // votes from edge 5, where a late must not end its vote.
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
        run("LLL");                                   // edges 1 to 3
        check(!clr && state == S_SETTLE && !dut.decide && !dut_s1.decide,
              "start-up: clr falls at edge 3; the decision at edge 4 is ignored");
        run("L");                                     // edge 4: dut_s1's bias wait ends
        check(state_s1 == S_VOTE && !dut_s1.decide && !dut.decide,
              "start-up: the decision at edge 5 is ignored (dut_s1 votes from here)");
        run("L");                                     // edge 5: a late, ignored
        check(state_s1 == S_VOTE && integ_s1 == 12'h000 && dut_s1.cnt == 4'd0,
              "start-up: a late on the second edge after the clear ends no vote and counts no vote");
        check(dut.decide && dut_s1.decide, "start-up: the decision at edge 6 counts");
        run("L");                                     // edge 6: a late, counted
        check(state_s1 == S_TRACK && integ_s1 == 12'h800,
              "start-up: a late on the third edge after the clear ends the vote (fine search)");
        // The watchdog: locked-in tracking at gear 8; four slips (the fourth counts as late), the
        // clear cycle, two ignored edges, then the integrator moves again.
        reset_and_start();
        run("LE");
        wr(A_STATUS, 12'd0);                          // slip count cleared (that edge decides E)
        run("SSS");
        i0 = integ;
        n = dut.n16;
        run("S");
        check(clr && integ == i0 + 12'h100 && dut.n16 == 4'(n + 1), "set-up: the fourth slip counts as late and starts the watchdog clr");
        i0 = integ;
        n = dut.n16;
        m = dut.n32;
        run("L");
        check(!clr && integ == i0 && dut.n16 == 4'(n), "watchdog: the clr cycle's edge carries no decision");
        run("L");
        check(integ == i0 && dut.n16 == 4'(n) && dut.n32 == 5'(m), "watchdog: the first edge after the clear is ignored (no step, no window count)");
        run("S");
        check(integ == i0 && dut.n16 == 4'(n) && dut.n32 == 5'(m) && dut.slip_run == 2'd0,
              "watchdog: the second edge after the clear is ignored (a slip there neither steps nor counts in a row)");
        rdt(A_STATUS);
        check(rv[11:6] == 6'd4, $sformatf("watchdog: a slip on an ignored edge is not in the status slip count (read %0d, 4)", rv[11:6]));
        run("L");
        check(integ == i0 + 12'h100 && dut.n16 == 4'(n + 1), "watchdog: the third edge after the clear steps the integrator and counts in the window");
        // The wake: locked, standby, wake; the wake wait's clear ends, two edges are ignored.
        to_lock();
        wr(A_CTRL, 12'b0011);
        run("LLL");
        wr(A_CTRL, 12'b0001);
        n = 0;
        while (clr && n < 20) begin run("L"); n++; end
        check(state == S_TRACK && gear == 4'd8 && !filt, "set-up: tracking at gear 8 after the wake wait");
        i0 = integ;
        run("L");
        check(integ == i0 && dut.n16 == 4'd0 && dut.n32 == 5'd0, "wake: the first edge after the clear is ignored");
        run("L");
        check(integ == i0 && dut.n16 == 4'd0 && dut.n32 == 5'd0, "wake: the second edge after the clear is ignored");
        run("L");
        check(integ == i0 + 12'h100 && dut.n16 == 4'd1 && dut.n32 == 5'd1, "wake: the third edge after the clear steps the integrator and counts");

        // ==== filt: the fine DAC's low-pass in circuit in TRACK at gears 0 and 2 only, switched at
        // the edge that changes the gear (DR-30).
        reset_release();
        check(!filt, "filt = 0 in the band search (bias wait)");
        run(rep("L", settle_cyc));
        check(state == S_VOTE && !filt, "filt = 0 in the vote");
        run("L");
        check(state == S_TRACK && gear == 4'd8 && !filt, "filt = 0 at gear 8");
        run(BAL16);
        check(gear == 4'd6 && !filt, "filt = 0 at gear 6");
        run(BAL16.substr(0, 14));
        check(gear == 4'd6 && !filt, "set-up: gear 6, one decision before its window ends");
        run("E");
        check(gear == 4'd4 && !filt, "filt = 0 at gear 4");
        run(BAL16);
        check(gear == 4'd2 && filt, "filt = 1 from the edge that steps the gear to 2");
        run(BAL16);
        check(gear == 4'(gear_min) && filt, "filt = 1 at GEAR_MIN");
        run(rep("L", 16));
        check(gear == 4'(gear_min) && filt, "dut: a one-sided window at GEAR_MIN keeps the gear and filt (no gear-up)");
        check(gear_g == 4'(gear_min + 2) && filt_g == (gear_min + 2 <= 2),
              $sformatf("dut_g: a one-sided window at GEAR_MIN: gear %0d, filt %0d (1 at gear 2 or below)", gear_g, filt_g));
        run(rep("L", 16));
        check(gear_g == 4'(gear_min + 4) && !filt_g,
              $sformatf("dut_g: a one-sided window at gear %0d: gear %0d, filt = 0 (from the edge that steps above gear 2)", gear_min + 2, gear_g));
        to_lock();
        check(filt, "set-up: locked at GEAR_MIN, filt = 1");
        wr(A_CTRL, 12'b0000, "L");
        run("L");
        check(gear == 4'd4 && !filt, "a scramble_en change at GEAR_MIN: gear 4, filt = 0");
        wr(A_CTRL, 12'b0001, "L");
        to_lock();
        wr(A_CTRL, 12'b0011);
        check(pdn && filt, "standby: filt keeps its value (1)");
        run("LLL");
        wr(A_CTRL, 12'b0001);
        check(filt && state == S_WAKE, "the wake write's edge: filt still 1 (the logic takes the wake at the next edge)");
        run("L");
        check(!filt && clr, "the wake taken: filt = 0 in the wake wait");
        to_lock();
        wr(A_CTRL, 12'b0101);
        run("E");
        check(state == S_SETTLE && !filt, "a restart: filt = 0 from the edge that starts the search");

        // ==== Preload: addr 5 the integrator, addr 3 the band (arms it), addr 7 reads it back.
        // At reset's start-up: written in the two start-up cycles, taken at edge 3.
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
        wr(A_INTEG, 12'h5A3, "L");                    // edge 1
        rdall();
        check(r[A_PRE] == 12'h00F && r[A_INTEG] == 12'h000,
              "preload integrator written: PRE reads band 15, not armed; INTEG reads the live integrator");
        wr(A_BAND, 12'd6, "L");                       // edge 2
        rdall();
        check(r[A_PRE] == 12'h016 && r[A_BAND] == 12'd15 && !(r[A_STATUS] >> 5 & 1),
              "preload band 6 written: PRE reads it armed, BAND reads the live band 15, no werr");
        run("L");                                     // edge 3
        rdall();
        check(state == S_SETTLE && bandn() == 6 && integ == 12'h5A3 && !clr,
              "start-up takes the preload: band 6, integ 0x5A3, the bias wait");
        check(r[A_PRE] == 12'h006 && r[A_BAND] == 12'd6 && r[A_INTEG] == 12'h5A3,
              "the preload disarms when taken; BAND and INTEG read the live codes");
        run(rep("L", settle_cyc - 1));
        check(state == S_SETTLE && integ == 12'h5A3, "preloaded start: no decisions in the bias wait");
        run("L");
        check(state == S_TRACK && gear == 4'd4 && integ == 12'h5A3 && bandn() == 6 && !dut.wake_win,
              "preloaded start: tracking at gear 4 after SETTLE_CYC cycles, no vote, cold-start windows");
        run(BAL16.substr(0, 14));
        check(gear == 4'd4, "preloaded start: no gear step before the 16th decision");
        run("E");
        check(gear == 4'd2, "preloaded start: a balanced 16-decision window steps 4 -> 2");
        run({BAL16, BAL16, BAL16});
        check(lock && bandn() == 6, "preloaded start: locked");
        n = 0;
        while (!lol && n < 64) begin run("L"); n++; end
        check(lol && bandn() == 6, "set-up: loss of lock");
        run(nolock_pat(nolock_cyc, gear));
        check(state == S_SETTLE && bandn() == 15 && integ == 12'h000 && !dut.pre_entry,
              "a later no-lock restart after a loss (the preload disarmed): the band search from the start band");
        run(rep("L", settle_cyc));
        check(state == S_VOTE, "and it votes after the bias wait (a full search)");
        // At a restart: armed while locked (nothing moves), taken by the restart.
        to_lock();
        i0 = integ;
        wr(A_INTEG, 12'h3C0, "L");                    // a late and an early: the integrator returns
        wr(A_BAND, 12'd11, "E");
        rdt(A_PRE);
        check(lock && integ == i0 && bandn() == 15 && rv == 12'h01B, "preload armed while locked: nothing moves until a start");
        wr(A_CTRL, 12'b0101);
        run("E");
        rdt(A_PRE);
        check(state == S_SETTLE && bandn() == 11 && integ == 12'h3C0 && rv == 12'h00B,
              "a restart takes the preload (band 11, integ 0x3C0) and disarms it");
        run(rep("E", settle_cyc));
        check(state == S_TRACK && gear == 4'd4 && integ == 12'h3C0, "restart with a preload: tracking at gear 4");
        // Disarm: a BAND write with bit 4 set; the next restart searches from the start band.
        wr(A_INTEG, 12'hABC);
        wr(A_BAND, 12'd9);
        wr(A_BAND, 12'h010);
        rdt(A_PRE);
        check(rv == 12'h009, "a BAND write with bit 4 disarms the preload (its band kept)");
        wr(A_CTRL, 12'b0101);
        run("E");
        check(state == S_SETTLE && bandn() == 15 && integ == 12'h000, "disarmed: the restart searches from the start band");
        // At a wake: written in standby, loaded at the edge that takes the wake.
        to_lock();
        wr(A_CTRL, 12'b0011);
        i0 = integ;
        run("LLL");
        wr(A_INTEG, 12'h456);
        wr(A_BAND, 12'd9);
        rdt(A_PRE);
        check(pdn && integ == i0 && bandn() == 15 && rv == 12'h019, "preload written in standby: armed, codes kept");
        wr(A_CTRL, 12'b0001);
        check(integ == i0 && bandn() == 15, "the wake write's edge: the codes not yet loaded");
        run("L");
        rdt(A_PRE);
        check(state == S_WAKE && clr && bandn() == 9 && integ == 12'h456 && rv == 12'h009,
              "the edge that takes the wake loads the preload (band 9, integ 0x456) and disarms it");
        n = 1;
        while (clr && n < 20) begin run("L"); n++; end
        check(n == wake_wait && state == S_TRACK && gear == 4'd4 && dut.wake_win && integ == 12'h456,
              $sformatf("preloaded wake: the wake wait (%0d cycles from pdn falling), then tracking at gear 4 with the wake windows", n));
        run("LL");                                    // the two edges after the clear (DR-28)
        check(integ == 12'h456, "preloaded wake: the two edges after the clear are ignored");
        // The wake windows at their thresholds: gear windows of WAKE_W decisions, then at GEAR_MIN
        // lock windows of WAKE_L (the lock window restarts at the step down to GEAR_MIN).
        run(win(wake_w, wake_down_max + 2));
        check(gear == 4'd4 && dut.wake_win,
              $sformatf("preloaded wake: a %0d-decision wake window with |sum| = %0d (WAKE_DOWN_MAX + 2) keeps gear 4", wake_w, wake_down_max + 2));
        run(win(wake_w, -wake_down_max));
        check(gear == 4'd2 && filt,
              $sformatf("preloaded wake: a %0d-decision wake window with |sum| = %0d (WAKE_DOWN_MAX) steps 4 -> 2", wake_w, wake_down_max));
        if (gear_min == 0) begin
            run(win(wake_w, 0));
            check(gear == 4'd0 && !lock, "preloaded wake: a balanced wake window steps 2 -> 0");
        end
        run(win(wake_l, wake_lock_max + 2));
        check(gear == 4'(gear_min) && !lock && dut.wake_win,
              $sformatf("wake: no lock at |sum| = %0d (WAKE_LOCK_MAX + 2) over a %0d-decision wake lock window", wake_lock_max + 2, wake_l));
        run(win(wake_l, -wake_lock_max));
        check(lock && !dut.wake_win,
              $sformatf("wake: lock at |sum| = %0d (WAKE_LOCK_MAX) over a %0d-decision wake lock window; the cold-start windows again", wake_lock_max, wake_l));
        // A restart written in standby with a preload armed: the wake takes the preload in place of
        // the search.
        wr(A_CTRL, 12'b0011);
        wr(A_INTEG, 12'h700);
        wr(A_BAND, 12'd8);
        wr(A_CTRL, 12'b0101);
        run("L");
        rdall();
        check(state == S_WAKE && bandn() == 8 && integ == 12'h700 && r[A_CTRL] == 12'h001,
              "restart in standby with a preload: the wake takes it, the restart is served by it");
        n = 1;
        while (clr && n < 20) begin run("L"); n++; end
        check(n == wake_wait && state == S_TRACK && gear == 4'd4 && bandn() == 8 && integ == 12'h700,
              "and tracks at gear 4 after the wake wait (no band search)");
        wr(A_PRE, 12'd0);
        rdt(A_STATUS);
        check(rv[5], "a write to PRE sets werr");
        wr(A_STATUS, 12'd0);
        // Closed loop: a preload near the lock point of band 8 (stored codes) locks fast.
        istar = 24.0 + 12.0 * 8 + 6.5;
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
        wr(A_INTEG, 12'h640, "L");
        wr(A_BAND, 12'd8, "L");
        run("L");
        plant(600, 1'b1);
        check(lock && bandn() == 8, "preloaded start near the lock point: locked in band 8");
        check(ncyc + 3 <= 120, $sformatf("preloaded start: lock %0d cycles from reset release (at most 120)", ncyc + 3));
        $display("note: preloaded start (band 8, integ 0x640, lock at F = 6.5): lock %0d cycles from reset release", ncyc + 3);

        // ==== The registers' invariants, every cycle of the bench.
        check(inv_fine_bad == 0, $sformatf("fine == min(code[11:8] + dith, 15) after every edge (%0d of %0d cycles differ)", inv_fine_bad, cycles));
        check(inv_prop_bad == 0, $sformatf("no proportional term while filt is low (%0d of %0d cycles)", inv_prop_bad, cycles));
        check(inv_filt_bad == 0, $sformatf("filt == (TRACK and gear <= 2 and no hop in the last SETTLE_CYC edges) after every edge (%0d of %0d cycles differ)", inv_filt_bad, cycles));
        check(inv_filt_g_bad == 0, $sformatf("dut_g: filt == (TRACK and gear <= 2 and no hop in the last SETTLE_CYC edges) after every edge (%0d of %0d cycles differ)", inv_filt_g_bad, cycles));

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
