// mdll_ctrl: the loop logic of the rotational MDLL (architecture, section 4).
//
// One decision each reference cycle, clocked by REF. Two clock domains on the same clock:
//   the register block on REF itself (never gated), and the loop logic on REF gated off in standby
//   (mdll_cg, rtl/mdll_cg.sv: a latch and an AND; the flow maps it to the library's gating cell).
//
// Loop logic
//   sequencer   START (reset clear) -> band search (SETTLE, VOTE) -> TRACK; WAKE after standby;
//               with a preload armed, a start is SETTLE -> TRACK at gear 4 (preload, below)
//   band search start at the start-band register (default 15, shortest delay) with F = 0 (longest
//               delay of the band); wait SETTLE_CYC cycles for the bias, then vote up to VOTE_N
//               decisions: VOTE_N early -> next longer band; any late or slip -> lock lies in this
//               band, fine search from mid-code at gear 8. Band 0 with VOTE_N early ends the
//               search in band 0.
//               Starting from the shortest delay, the first band that reads late is the fundamental
//               (8 td = T_ref), never a harmonic (8 td = 2 T_ref).
//   integrator  12-bit saturating: +2^gear on a late decision, -2^gear on an early one
//   band hop    in TRACK, the integrator at a rail and two more decisions pushing past it: next band
//               (shorter delay at 0xFFF, longer at 0x000), F recentred by 12 LSB (one band unit)
//   gears       8, 6, 4, 2, 0 by sums of 16-decision windows (never by alternations), down to
//               GEAR_MIN (the lowest gear in tracking, 2 by default: DR-35): one gear down at
//               |sum16| <= DOWN_MAX, one gear up (toward 8) at |sum16| >= UP_MIN. With the
//               defaults the gear-up never fires (UP_MIN = 17 lies above any |sum16|, parameters
//               below); the rule stays in the logic and a parameter UP_MIN <= 16 brings it back.
//   lock / lol  sums of 32-decision windows: at GEAR_MIN lock at |sum32| <= LOCK_MAX; while
//               locked lol at |sum32| >= LOL_MIN. A loss of lock keeps band and integrator and
//               re-enters the gear descent at LOL_GEAR (or keeps a higher gear) with both windows
//               restarted; a lock clears lol (design review, DR-35: the fourth build's lol restart
//               threw the band away and searched from the start band). A new band search from the
//               start band (or a preloaded start, with a preload armed) starts only after
//               NOLOCK_CYC cycles without lock after any start (search, restart, wake) or loss, or
//               when the integrator pushes past a rail with no band left to hop to (0xFFF in band
//               15, 0 in band 0, a second decision past it as a hop would need)
//   code        the DAC code: integ, plus PROP after a late decision or less PROP after an early
//               one while the low-pass is in circuit (the sign of the last decision taken with filt
//               high; cleared with filt low; saturating): the filter's lead (below)
//   delta-sigma first order on code[7:4] at the reference rate (acc += code[7:4], dith = its
//               carry); dith adds to the binary code itself (design review, DR-30):
//               fine = min(code[11:8] + dith, 15), so the mean current lies between the real I(F)
//               and I(F+1) whatever the units' mismatch; there is no separate dither unit. fine is a
//               register loaded with that sum of the integrator's and dith's next values (no adder
//               glitch reaches the DAC): after every edge fine == min(code[11:8] + dith, 15).
//   filt        the fine DAC's low-pass: 1 puts it in circuit (TRACK at gear 0 or 2), 0 shorts its
//               resistor (TRACK at gear 8, 6 or 4, for SETTLE_CYC edges from a band hop (DR-24),
//               and every other state: START, SETTLE, VOTE, WAKE). A register loaded with the next
//               state, gear and hop count (no decode glitch reaches the switch): after every
//               enabled edge filt == (state TRACK and gear <= 2 and no hop in the last SETTLE_CYC
//               edges). In standby it keeps its value (the loop logic's clock is stopped).
//   PRNG        8-bit maximal LFSR, quantised to k = 0..9; sel_nxt = one-hot of k
//   clr         ring, INJ and detector held clear, select banks transparent: in reset, for two
//               cycles after it, for one cycle as a watchdog after four slips in a row, in standby
//               and while the bias settles after it
//   clr history the decisions of the two REF edges after any clear of the logic (clr_q: reset's
//               start-up, the watchdog, the wake wait) are ignored (design review, DR-28): the
//               first reads EARLY as the clear left it, the second compares PH1 with a PH9 that never
//               ran. Two flops (clr_h) hold clr_q of the two edges before; decide = no clear in
//               the cycle and none in the two before. An ignored edge makes no integrator step, no
//               window count, no vote count, no slip-in-a-row count and no lock or lol change; a
//               slip on it is not counted in the status slip count either (it is not a decision).
//               Cycle counts (bias wait, wake wait, lol and no-lock counts) run as always.
//   preload     the host's fast start from stored codes (architecture, section 4, registers): an
//               armed preload is taken at the next start of any kind (reset's start-up, a restart,
//               a wake, a no-lock or rail restart) and disarms there. At a start: band and
//               integrator load, the bias settles SETTLE_CYC cycles as in the band search (SETTLE,
//               no decisions), then TRACK at gear 4 with the cold-start windows (no vote). At a
//               wake: band and integrator load at the edge that takes the wake, the wake wait as
//               always, then TRACK at gear 4 with the wake windows; the preload stands for the
//               search that a wake of a stopped search or with a restart would otherwise start.
//
// Register block (writes on REF rising with we = 1; reads are combinational from addr):
//   addr 0 CTRL   rw  [0] scramble_en (reset 1)  [1] standby (reset 0)  [2] restart (write 1;
//                     reads 1 while the restart is pending)
//   addr 1 START  rw  [3:0] start band of every band search (reset 15; DR-26)
//   addr 2 STATUS r   [0] lock  [1] lol  [4:2] state  [5] werr  [11:6] slip count (saturating);
//                     a write (any data) clears werr and the slip count (a slip at the
//                     write's edge counts after the clear)
//   addr 3 BAND   r   [3:0] band (0..15, the live band)
//                 w   [3:0] preload band, and arms the preload; with [4] = 1 the write disarms
//                     the preload instead (the preload band kept)
//   addr 4 FINE   r   [3:0] fine (the DAC code, dither included)
//   addr 5 INTEG  r   [11:0] integrator (the live one)
//                 w   [11:0] preload integrator (reset 0x800); arms nothing
//   addr 6 GEAR   r   [3:0] gear
//   addr 7 PRE    r   [3:0] preload band (reset 15)  [4] preload armed (reset 0)
//   Write data is 12 bits; CTRL, START and BAND use their low bits and ignore the rest.
//   state: 0 START, 1 SETTLE, 2 VOTE, 3 TRACK, 4 WAKE, 5 STBY (standby); WAKE from the wake
//          write's edge on (the loop logic takes the wake one edge later)
//   lock and lol read 0 in standby and in the cycle after the wake write (the logic clears both
//   when it takes the wake)
//
// Register writes and their results
//   scramble_en  a change drops lock and re-enters the gear descent at gear 4 (DR-7): in TRACK,
//                lock := 0, gear := max(4, the gear the window rules give at that edge: a step down
//                or up, or 8 at a loss of lock), both windows restart, the no-lock count restarts.
//                In standby the change waits for the wake (which starts at gear 8).
//   standby 1    pdn := 1 at this edge; the loop logic's clock stops from the next edge, so codes,
//                gear, delta-sigma and PRNG state are kept. Refused while the band search runs
//                (state START, SETTLE, VOTE) or a restart is pending: pdn stays 0 and werr := 1.
//   standby 0    pdn := 0 at this edge (wake): the loop logic runs again from the next edge, holds
//                clr for WAKE_WAIT cycles from pdn falling (the bias settles, INJ gated), then
//                tracks at gear 8 with the short wake windows; hops work as always (two
//                saturated decisions). A wake whose logic stopped inside a band search, or with a
//                restart pending, starts the band search anew after the wait. Standby is accepted
//                in the wake wait (WAKE); the next wake then keeps what the interrupted wake would
//                have done: a search anew if the logic had stopped inside a band search.
//   restart 1    new band search from the start band (after the wake wait if in standby: the
//                write ends standby). A standby bit of 1 in the same write is ignored, werr := 1.
//   START        takes effect at the next band search (reset's start-up, restart, no-lock or rail
//                restart): a bench writes it in the two start-up cycles after reset.
//   STATUS       clears werr and the slip count.
//   BAND, INTEG  set the preload (INTEG first, then BAND, which arms it). A host writes both in
//                the two start-up cycles after reset, or at any time before a restart or a wake
//                (in standby too: the register block's clock runs). A preload armed at the edge
//                that takes a start is kept for the next start (that start uses the values before
//                the edge, as the start band does); the start band is then only for later searches.
//   addr 4, 6, 7 a write changes nothing and sets werr.
//
// Parameters. The defaults are the product's values. The loop model chose the window and threshold
// values marked "loop model" with the circuit's latency (DR-29), the fine DAC's switched low-pass
// (DR-30) and scrambling on, over ten noise draws at tt, ss_hot and ff_cold (architecture, section 4;
// the model bench, issue 14's runs: cold lock, the lock sweep of 50 to 75 MHz, relock). GEAR_MIN
// and LOL_GEAR were chosen in the model with the DAC's mismatch samples (issue "A lock that holds",
// docs/bringup.md): with GEAR_MIN = 2 the model's cold lock took at worst 318, 309 and 284 cycles
// at tt, ss_hot and ff_cold over 30 DAC samples (limit 400), every point of the lock sweep locked,
// and three runs of 10^5 locked cycles with device noise lost lock 1, 5 and 0 times with no band
// search (runs `python3 benches/loop.py --model --from build/lead/F_C --corner C`).
//   DOWN_MAX      = 12   loop model: down one gear unless 15 or 16 of the 16 decisions agree
//   UP_MIN        = 17   loop model: no gear-up (above any |sum16|); with any threshold up to
//                        16 the model's gears cycled between 2 and 4 through the fine filter's
//                        delay
//   GEAR_MIN      = 2    loop model: at 0 (1/256 fine LSB a cycle) the cold lock took 431 cycles
//                        at ff_cold on a DAC sample and 10^5 locked cycles lost lock 0 to 2 times
//                        on most draws; 4 (filter bypassed) scattered rj_loop to 11 to 28 ps
//   LOL_GEAR      = 4    architecture, section 4 (gear 4 or 8); a loss keeps band and codes
//   LOCK_MAX      = 12   loop model: lock at |sum32| <= 12 (22 of 32 on one side at most: a mean
//                        error within about half the per-cycle scatter); at 10 one draw of ten at
//                        tt and at ff_cold missed its lock window and took 430 cycles (gear 0)
//   LOL_MIN       = 32   loop model: loss of lock only when all 32 decisions agree (the largest
//                        threshold of a 32-decision window)
//   SETTLE_CYC    = 6    the bias wait: six cycles, 80 ns at 75 MHz, cover the slowest large band
//                        step (the start band's write: 68.5 ns to 0.25 % at ss_hot, idac bench,
//                        DR-33); the model's 4 locked faster but leaves ss_hot's first votes on a
//                        moving line
//   VOTE_N        = 4    loop model, with SETTLE_CYC = 6 (architecture, section 4 reads 8 decisions)
//   WAKE_WAIT     = 8    loop model
//   WAKE_W        = 4    loop model
//   WAKE_DOWN_MAX = 2    loop model
//   WAKE_L        = 4    loop model
//   WAKE_LOCK_MAX = 2    loop model
//   NOLOCK_CYC    = 512  architecture, section 4 (the model left it unchanged)
//   PROP          = 64   loop model, tt fit, 50 to 75 MHz: at 0 the loop at gear 2 hunts through
//                        the low-pass (without noise the integrator swings 92 to 116 LSB, one-sided
//                        runs of up to 29 decisions, 14 to 52 % of 32-decision windows above
//                        LOCK_MAX); at 32 none without noise, but with device noise 1.9, 7.4 and
//                        12.7 % of windows above it when tau_filt is 235, 338 (the whole core's, the
//                        cycle bench's part 5) and 530 ns; at 64 (a quarter of a fine LSB) 0, 0.9
//                        and 2.1 %, relock 74 / 90 / 66 cycles (82 / 90 / 102 at 32), the window's
//                        scatter without noise 4.9 / 2.2 / 6.2 ps (2.5 / 1.5 / 3.7 at 32)
//
// Wake windows (DR-6; loop model, above): clr for WAKE_WAIT = 8 cycles from pdn falling (the bias
// settles), then gear windows of WAKE_W = 4 decisions (down at |sum4| <= 2, that is unless
// one-sided; no gear-up, the wake starts at gear 8) and a lock window of WAKE_L = 4 (lock at
// |sum4| <= 2): with GEAR_MIN = 2 at least 8 + 2 (the two edges after the clear, DR-28) + 3 x 4 + 4
// = 26 cycles against the 36-cycle relock budget; a preloaded wake enters at gear 4:
// 8 + 2 + 4 + 4 = 18. Once locked the cold-start windows apply again. Of the wake sets the
// model tried (wait 6 to 10, windows 2 to 8, thresholds 0 and 2) this
// one had the least worst case, but relock is not met: worst of 30 DAC samples 74 / 90 / 66 cycles
// at tt / ss_hot / ff_cold with PROP = 64 (limit 48; CI 2f89a92), for wakes at the model's lock
// codes that stay in their band; a wake whose drift carries the code across a band edge can hunt at
// gear 8 with one-sided wake windows and relock only through the no-lock restart and a new band
// search (seen failing, no project run). The gear descent in windows of four leaves
// an error of up to about 100 ps at the lowest gear: the two decisions in flight (DR-29) and the
// delta-sigma bit unfiltered at gears above 2 (about one fine LSB a cycle at PH9) make a window
// mixed before the line is near lock (docs/bringup.md).

`timescale 1ns / 1ps

module mdll_ctrl #(
    parameter logic [7:0]  SEED          = 8'h5A,  // LFSR seed, non-zero (zero is replaced by 1)
    parameter int unsigned DOWN_MAX      = 12,     // |sum16| <= DOWN_MAX: one gear down (loop model)
    parameter int unsigned UP_MIN        = 17,     // |sum16| >= UP_MIN: one gear up; 17: never
                                                   // (loop model; header)
    parameter int unsigned LOCK_MAX      = 12,     // at GEAR_MIN, |sum32| <= LOCK_MAX: lock (loop model)
    parameter int unsigned LOL_MIN       = 32,     // locked, |sum32| >= LOL_MIN: lol (loop model)
    parameter int unsigned SETTLE_CYC    = 6,      // band search: cycles for the bias (DR-33)
    parameter int unsigned VOTE_N        = 4,      // band search: decisions in a band's vote
                                                   // (loop model)
    parameter int unsigned NOLOCK_CYC    = 512,    // cycles without lock before a new band search
    parameter int unsigned GEAR_MIN      = 2,      // the lowest gear in tracking, where lock is
                                                   // judged (0 or 2; loop model, DR-35)
    parameter int unsigned LOL_GEAR      = 4,      // a loss of lock re-enters the gear descent
                                                   // here (>= GEAR_MIN; loop model, DR-35)
    parameter int unsigned WAKE_WAIT     = 8,      // cycles of clr from pdn falling (>= 2; loop model)
    parameter int unsigned WAKE_W        = 4,      // wake: gear window (decisions, <= 16; loop model)
    parameter int unsigned WAKE_DOWN_MAX = 2,      // wake: |sum| <= this steps one gear down
                                                   // (loop model)
    parameter int unsigned WAKE_L        = 4,      // wake: lock window (decisions, <= 32; loop model)
    parameter int unsigned WAKE_LOCK_MAX = 2,      // wake: at GEAR_MIN, |sum| <= this: lock (loop model)
    parameter int unsigned PROP          = 64      // the low-pass's lead: +-PROP on the DAC code after
                                                   // a decision with filt high (< 256; loop model)
) (
    input  logic        clk,          // REF
    input  logic        rst_n,        // asynchronous reset, active low
    input  logic        early,        // detector: line early (PH9 before PH1 of the next cycle)
    input  logic        slip,         // inj_latch held a REF edge pending: counted as late
    input  logic        we,           // register port: write at REF rising
    input  logic [2:0]  addr,
    input  logic [11:0] wdata,
    output logic [11:0] rdata,        // combinational from addr
    output logic [14:0] band,         // thermometer: band[i] = (i < band number)
    output logic [3:0]  fine,         // fine DAC code: min(code[11:8] + dith, 15), a register
    output logic        filt,         // 1: the fine DAC's low-pass in circuit; 0: its resistor shorted
    output logic [9:0]  sel_nxt,      // one-hot injection cell for the next cycle
    output logic        clr,          // ring, INJ and detector clear; select banks transparent
    output logic        pdn,          // standby: idac off, ring in reset, INJ gated, CLKOUT low
    output logic        lock,
    output logic        lol,
    output logic [2:0]  state,        // status: sequencer state (5 = standby)
    output logic [3:0]  gear,         // 8, 6, 4, 2 or 0
    output logic [11:0] integ         // the integrator
);

    localparam logic [2:0] S_START = 3'd0, S_SETTLE = 3'd1, S_VOTE = 3'd2, S_TRACK = 3'd3,
                           S_WAKE = 3'd4, S_STBY = 3'd5;
    localparam logic [2:0] A_CTRL = 3'd0, A_START = 3'd1, A_STATUS = 3'd2, A_BAND = 3'd3,
                           A_FINE = 3'd4, A_INTEG = 3'd5, A_GEAR = 3'd6, A_PRE = 3'd7;

    // ============================================================================================
    // Register block (clock REF, never gated).
    // ============================================================================================
    logic       scramble_en;     // CTRL[0]
    logic [3:0] start_band;      // START
    logic       rst_req;         // restart written, not yet taken by the loop logic
    logic       scr_req;         // scramble_en changed, not yet taken by the loop logic
    logic       wake_req;        // standby ended, not yet taken by the loop logic
    logic       werr;            // a refused or misaddressed write since the last STATUS write
    logic [5:0] slip_cnt;        // slips counted as decisions, saturating
    logic [3:0] pre_band;        // preload band (BAND write)
    logic [11:0] pre_integ;      // preload integrator (INTEG write)
    logic       pre_arm;         // preload armed: taken at the next start

    // From the loop logic.
    logic [2:0] seq;             // sequencer state
    logic       clr_q;           // the logic's own clear (start-up, watchdog, wake)
    logic       lock_q;
    logic [3:0] band_n;          // band number 0..15
    logic       lol_q;           // lol before the standby mask
    logic       search_go;       // this enabled edge starts a band search (or a preloaded start)
    logic       decide;          // the decision at this edge counts (no clear, DR-28)
    logic       searching;
    assign searching = seq == S_START || seq == S_SETTLE || seq == S_VOTE;

    // Standby, or the wake written but not yet taken by the loop logic: its registers still hold
    // the values from before standby.
    logic stopped;
    assign stopped = pdn | wake_req;

    // The loop logic's clock runs at an edge when pdn was 0 before it (run), as the gate's latch
    // captured in the low phase before that edge.
    logic run;
    assign run = ~pdn;

    logic wr_ctrl, wr_start, wr_status, wr_pband, wr_pinteg, wr_bad;
    assign wr_ctrl   = we && addr == A_CTRL;
    assign wr_start  = we && addr == A_START;
    assign wr_status = we && addr == A_STATUS;
    assign wr_pband  = we && addr == A_BAND;
    assign wr_pinteg = we && addr == A_INTEG;
    assign wr_bad    = we && (addr == A_FINE || addr == A_GEAR || addr == A_PRE);

    // The loop logic takes a start (a search or a wake) at this edge with the preload armed.
    logic pre_take;
    assign pre_take = run && pre_arm && (search_go || wake_req);

    // The standby bit of a CTRL write: 1 is refused while searching (as the state reads: not in
    // the cycle after a wake write, which reads WAKE), with a restart pending or written in the
    // same write; refused and ignored writes set werr.
    logic stby_refused;
    assign stby_refused = wr_ctrl && wdata[1]
                          && (wdata[2] || (!pdn && ((searching && !wake_req) || rst_req)));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            scramble_en <= 1'b1;
            pdn         <= 1'b0;
            start_band  <= 4'd15;
            rst_req     <= 1'b0;
            scr_req     <= 1'b0;
            wake_req    <= 1'b0;
            werr        <= 1'b0;
            slip_cnt    <= 6'd0;
            pre_band    <= 4'd15;
            pre_integ   <= 12'h800;
            pre_arm     <= 1'b0;
        end else begin
            // Requests that the loop logic takes at this edge (it runs at this edge). A preload
            // taken at a wake stands for a restart written with the wake.
            if (run && search_go) rst_req <= 1'b0;
            if (pre_take && wake_req) rst_req <= 1'b0;
            if (run) begin
                scr_req  <= 1'b0;
                wake_req <= 1'b0;
            end
            if (pre_take) pre_arm <= 1'b0;
            // Slips that the loop logic counts at this edge (decisions only, DR-28).
            if (run && decide && slip && slip_cnt != 6'd63) slip_cnt <= slip_cnt + 6'd1;
            // Writes.
            if (wr_ctrl) begin
                if (wdata[0] != scramble_en) scr_req <= 1'b1;
                scramble_en <= wdata[0];
                if (wdata[2]) rst_req <= 1'b1;
                if (pdn && (wdata[2] || !wdata[1])) begin
                    pdn      <= 1'b0;               // wake (a restart also ends standby)
                    wake_req <= 1'b1;
                end else if (!pdn && wdata[1] && !stby_refused) begin
                    pdn      <= 1'b1;               // standby
                end
                if (stby_refused) werr <= 1'b1;
            end
            if (wr_start) start_band <= wdata[3:0];
            if (wr_status) begin
                werr     <= 1'b0;
                slip_cnt <= {5'd0, run && decide && slip};   // a slip at this edge still counts
            end
            if (wr_pband) begin
                if (wdata[4]) pre_arm <= 1'b0;               // disarm, the preload band kept
                else begin
                    pre_band <= wdata[3:0];
                    pre_arm  <= 1'b1;
                end
            end
            if (wr_pinteg) pre_integ <= wdata;
            if (wr_bad) werr <= 1'b1;
        end
    end

    assign state = pdn ? S_STBY : wake_req ? S_WAKE : seq;
    assign lock  = lock_q & ~stopped;
    assign lol   = lol_q & ~stopped;
    assign clr   = clr_q | stopped;

    always_comb begin
        case (addr)
            A_CTRL:   rdata = {9'd0, rst_req, pdn, scramble_en};
            A_START:  rdata = {8'd0, start_band};
            A_STATUS: rdata = {slip_cnt, werr, state, lol, lock};
            A_BAND:   rdata = {8'd0, band_n};
            A_FINE:   rdata = {8'd0, fine};
            A_INTEG:  rdata = integ;
            A_GEAR:   rdata = {8'd0, gear};
            default:  rdata = {7'd0, pre_arm, pre_band};     // A_PRE
        endcase
    end

    // ============================================================================================
    // Loop logic (clock REF gated by run).
    // ============================================================================================
    logic gclk;
    mdll_cg u_cg (.clk, .en(run), .gclk);

    assign band = 15'((16'd1 << band_n) - 16'd1);

    // A cycle in which clr was high carries no decision (the detector and inj_latch were held),
    // nor do the two after it (DR-28): clr_h holds clr_q of the two edges before.
    logic [1:0] clr_h;
    assign decide = ~clr_q & ~clr_h[0] & ~clr_h[1];

    // slip counts as late and wins over early.
    logic late;
    assign late = slip | ~early;

    logic [1:0] start_cnt;     // start-up: REF edges since reset, 0..2
    logic [1:0] slip_run;      // slips in a row, 0..3
    logic [3:0] cnt;           // SETTLE and WAKE: cycles left; VOTE: decisions taken
    logic [8:0] nolock_cnt;    // cycles without lock since the last start or loss, 0..511
    logic       hop_cnt;       // one decision past a rail already seen
    logic       wake_win;      // the short wake windows apply (until lock)
    logic       wake_search;   // the wake ends in a new band search
    logic       pre_entry;     // this bias wait (SETTLE) or wake wait ends in TRACK at gear 4

    // ---- Windows: sums of decisions (+1 late, -1 early).
    // Gear windows restart at each gear change. The lock window restarts when the gear steps down
    // (so a lock window at GEAR_MIN holds only its decisions) and at loss of lock, but not when
    // the gear steps up, so a one-sided run that raises the gear still completes a lock window and
    // is seen as a loss of lock.
    logic [3:0]        n16;    // decisions in the gear window
    logic [4:0]        n32;    // decisions in the lock window
    logic signed [5:0] s16;    // sum over the gear window, -16..16
    logic signed [6:0] s32;    // sum over the lock window, -32..32

    logic signed [5:0] s16_new;
    logic signed [6:0] s32_new;
    logic [5:0]        a16;
    logic [6:0]        a32;
    logic              tdec, end16, end32, gear_dn, gear_up, lock_set, lol_set;

    assign tdec     = seq == S_TRACK && decide;
    assign s16_new  = s16 + (late ? 6'sd1 : -6'sd1);
    assign s32_new  = s32 + (late ? 7'sd1 : -7'sd1);
    assign a16      = s16_new < 0 ? 6'(-s16_new) : 6'(s16_new);
    assign a32      = s32_new < 0 ? 7'(-s32_new) : 7'(s32_new);
    assign end16    = tdec && n16 == (wake_win ? 4'(WAKE_W - 1) : 4'd15);
    assign end32    = tdec && n32 == (wake_win ? 5'(WAKE_L - 1) : 5'd31);
    assign lol_set  = end32 && lock_q && a32 >= 7'(LOL_MIN);
    assign lock_set = end32 && gear == 4'(GEAR_MIN)
                      && a32 <= (wake_win ? 7'(WAKE_LOCK_MAX) : 7'(LOCK_MAX));
    assign gear_dn  = end16 && gear > 4'(GEAR_MIN)
                      && a16 <= (wake_win ? 6'(WAKE_DOWN_MAX) : 6'(DOWN_MAX));
    assign gear_up  = end16 && gear != 4'd8 && !wake_win && a16 >= 6'(UP_MIN);

    // ---- Gear in TRACK at this edge: the window rules (a loss of lock re-enters the gear descent
    // at LOL_GEAR, or keeps a higher gear, and wins over the steps; DR-35), then a change of
    // scramble_en re-enters at gear 4 or above (DR-7), applied to the gear the window rules give
    // at this edge.
    logic [3:0] gear_win, gear_trk;
    assign gear_win = lol_set ? ((gear > 4'(LOL_GEAR)) ? gear : 4'(LOL_GEAR))
                    : gear_dn ? gear - 4'd2 : gear_up ? gear + 4'd2 : gear;
    assign gear_trk = (scr_req && gear_win < 4'd4) ? 4'd4 : gear_win;

    // ---- Integrator step, rails and hops.
    logic signed [13:0] inc, sum;
    logic               at_top, at_bot, push_out, hop_up, hop_dn;
    assign inc      = late ? (14'sd1 <<< gear) : -(14'sd1 <<< gear);
    assign sum      = $signed({2'b00, integ}) + inc;
    assign at_top   = integ == 12'hFFF;
    assign at_bot   = integ == 12'h000;
    assign push_out = (at_top && late) || (at_bot && !late);
    assign hop_up   = tdec && at_top && late && hop_cnt && band_n != 4'd15;
    assign hop_dn   = tdec && at_bot && !late && hop_cnt && band_n != 4'd0;

    // ---- Events that start a band search (from the start band, or a preloaded start): NOLOCK_CYC
    // cycles without lock after any start or loss, or a push past a rail with no band left to hop
    // to (the integrator at 0xFFF in band 15 or at 0 in band 0 and a second decision past it, as a
    // hop would need; DR-35). A loss of lock alone starts none.
    logic rail_end, nolock_expire, wake_end;
    assign rail_end      = tdec && hop_cnt && ((at_top && late && band_n == 4'd15)
                                               || (at_bot && !late && band_n == 4'd0));
    assign nolock_expire = (seq == S_SETTLE || seq == S_VOTE || seq == S_TRACK) && !lock_q
                           && nolock_cnt == 9'(NOLOCK_CYC - 1);
    assign wake_end      = seq == S_WAKE && cnt == 4'd0;
    assign search_go     = !wake_req && ((seq == S_START && start_cnt == 2'd2)
                                         || (rst_req && seq != S_WAKE && seq != S_START)
                                         || rail_end || nolock_expire
                                         || (wake_end && (wake_search || rst_req)));

    logic vote_late, vote_end, vote_track;
    assign vote_late  = seq == S_VOTE && decide && late;
    assign vote_end   = seq == S_VOTE && decide && !late && cnt == 4'(VOTE_N - 1);
    assign vote_track = vote_late || (vote_end && band_n == 4'd0);   // fine search in this band

    // ---- The integrator's next value, one place for every branch of the sequencer below: a wake
    // takes an armed preload, a start the preload or 0 (the search's F = 0), the vote's end
    // mid-code, tracking steps, saturates and hops.
    logic [11:0] integ_nxt, integ_step;
    assign integ_step = (sum < 0) ? 12'h000 : (sum > 14'sd4095) ? 12'hFFF : sum[11:0];
    always_comb begin
        if (wake_req)        integ_nxt = pre_arm ? pre_integ : integ;
        else if (search_go)  integ_nxt = pre_arm ? pre_integ : 12'h000;
        else if (vote_track) integ_nxt = 12'h800;
        else if (tdec)       integ_nxt = hop_up ? integ - 12'hC00
                                       : hop_dn ? integ + 12'hC00 : integ_step;
        else                 integ_nxt = integ;
    end

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            seq         <= S_START;
            start_cnt   <= 2'd0;
            slip_run    <= 2'd0;
            clr_q       <= 1'b1;
            cnt         <= 4'd0;
            band_n      <= 4'd15;
            gear        <= 4'd8;
            n16         <= 4'd0;
            s16         <= 6'sd0;
            n32         <= 5'd0;
            s32         <= 7'sd0;
            lock_q      <= 1'b0;
            lol_q       <= 1'b0;
            nolock_cnt  <= 9'd0;
            hop_cnt     <= 1'b0;
            wake_win    <= 1'b0;
            wake_search <= 1'b0;
            pre_entry   <= 1'b0;
        end else if (wake_req) begin
            // Wake: clr while the bias settles (WAKE_WAIT edges from pdn falling, one is gone).
            // An armed preload loads here (integ_nxt too), so the bias settles at its codes.
            seq         <= S_WAKE;
            clr_q       <= 1'b1;
            cnt         <= 4'(WAKE_WAIT - 2);
            if (pre_arm) band_n <= pre_band;
            // A search interrupted by standby stays due through a standby in the wake wait; so
            // does gear 4 of a preloaded wake, or of a preloaded start's bias wait interrupted by
            // standby. A preload taken here stands for any search due.
            wake_search <= !pre_arm && ((searching && !(seq == S_SETTLE && pre_entry))
                                        || (seq == S_WAKE && wake_search));
            pre_entry   <= pre_arm || ((seq == S_SETTLE || seq == S_WAKE) && pre_entry);
            lock_q      <= 1'b0;
            lol_q       <= 1'b0;
            slip_run    <= 2'd0;
        end else if (search_go) begin
            // A band search from the start band, or with the preload armed a preloaded start: the
            // same bias wait at the preload's codes (integ_nxt), then tracking at gear 4.
            seq        <= S_SETTLE;
            clr_q      <= 1'b0;
            cnt        <= 4'(SETTLE_CYC - 1);
            band_n     <= pre_arm ? pre_band : start_band;
            pre_entry  <= pre_arm;
            gear       <= 4'd8;
            {n16, s16, n32, s32} <= '0;
            lock_q     <= 1'b0;
            lol_q      <= 1'b0;
            nolock_cnt <= 9'd0;
            hop_cnt    <= 1'b0;
            wake_win   <= 1'b0;
            slip_run   <= 2'd0;
        end else begin
            // ---- Start-up clear: edges 1 and 2 after reset (edge 3 starts the search).
            if (seq == S_START) start_cnt <= start_cnt + 2'd1;

            // ---- Watchdog: clr for one cycle after the fourth slip in a row (a REF edge lost in
            // a ring reset can leave no injection cell selected; a reset with transparent banks
            // restores one).
            if (seq != S_START && seq != S_WAKE) begin
                if (decide && slip && slip_run == 2'd3) begin
                    clr_q    <= 1'b1;
                    slip_run <= 2'd0;
                end else begin
                    clr_q    <= 1'b0;
                    if (decide) slip_run <= slip ? slip_run + 2'd1 : 2'd0;
                end
            end

            // ---- No-lock count (every running state but START and WAKE).
            if (lock_q || seq == S_START || seq == S_WAKE) nolock_cnt <= 9'd0;
            else                                          nolock_cnt <= nolock_cnt + 9'd1;

            case (seq)
                S_SETTLE: begin
                    if (cnt == 4'd0 && pre_entry) begin
                        // Preloaded start: tracking at gear 4 from the preload's codes.
                        seq       <= S_TRACK;
                        gear      <= 4'd4;
                        {n16, s16, n32, s32} <= '0;
                        hop_cnt   <= 1'b0;
                        pre_entry <= 1'b0;
                    end else if (cnt == 4'd0) begin
                        seq <= S_VOTE;
                        cnt <= 4'd0;
                    end else cnt <= cnt - 4'd1;
                end
                S_VOTE: begin
                    if (vote_track) begin
                        // Lock lies in this band: fine search from mid-code at gear 8.
                        seq     <= S_TRACK;
                        gear    <= 4'd8;
                        {n16, s16, n32, s32} <= '0;
                        hop_cnt <= 1'b0;
                    end else if (vote_end) begin
                        seq    <= S_SETTLE;
                        band_n <= band_n - 4'd1;
                        cnt    <= 4'(SETTLE_CYC - 1);
                    end else if (decide) cnt <= cnt + 4'd1;
                end
                S_WAKE: begin
                    if (cnt == 4'd0) begin
                        // Wake ends in tracking (a search would have been search_go above), at
                        // gear 4 after a preload, else at gear 8.
                        seq       <= S_TRACK;
                        clr_q     <= 1'b0;
                        gear      <= pre_entry ? 4'd4 : 4'd8;
                        {n16, s16, n32, s32} <= '0;
                        hop_cnt   <= 1'b0;
                        wake_win  <= 1'b1;
                        pre_entry <= 1'b0;
                    end else cnt <= cnt - 4'd1;
                end
                S_TRACK: begin
                    if (tdec) begin
                        // Band hops (the integrator's step and recentring are in integ_nxt).
                        if (hop_up) begin
                            band_n  <= band_n + 4'd1;
                            hop_cnt <= 1'b0;
                        end else if (hop_dn) begin
                            band_n  <= band_n - 4'd1;
                            hop_cnt <= 1'b0;
                        end else hop_cnt <= push_out;
                        // Gear window: restart at its end and at loss of lock.
                        if (end16 || lol_set) begin
                            n16 <= 4'd0;
                            s16 <= 6'sd0;
                        end else begin
                            n16 <= n16 + 4'd1;
                            s16 <= s16_new;
                        end
                        // Lock window: restart at its end, at a gear step down, at loss of lock.
                        if (end32 || gear_dn || lol_set) begin
                            n32 <= 5'd0;
                            s32 <= 7'sd0;
                        end else begin
                            n32 <= n32 + 5'd1;
                            s32 <= s32_new;
                        end
                        // Lock and loss of lock: a loss keeps band and integrator and re-enters
                        // the gear descent (gear_win); lol stays until the next lock (DR-35).
                        if (lol_set) begin
                            lock_q     <= 1'b0;
                            lol_q      <= 1'b1;
                            nolock_cnt <= 9'd0;
                        end else if (lock_set) begin
                            lock_q <= 1'b1;
                            lol_q  <= 1'b0;
                            if (wake_win) begin
                                // Locked after a wake: the cold-start windows apply again.
                                wake_win <= 1'b0;
                                {n16, s16, n32, s32} <= '0;
                            end
                        end
                    end
                    // Gear: the window rules, then the scramble rule (gear_trk above).
                    gear <= gear_trk;
                    // A change of scramble_en drops lock and restarts the windows (DR-7).
                    if (scr_req) begin
                        lock_q     <= 1'b0;
                        nolock_cnt <= 9'd0;
                        {n16, s16, n32, s32} <= '0;
                    end
                end
                default: ;
            endcase
        end
    end

    // ---- Integrator, clear history, delta-sigma, the fine code and filt (clock REF gated by run).
    // The DAC code is the integrator plus the proportional term: code = integ + PROP after a late
    // decision, integ - PROP after an early one, saturating at 0 and 0xFFF, while the low-pass is
    // in circuit (prop holds the sign of the last decision taken with filt high; an edge without a
    // decision keeps it; filt low clears it). Through the low-pass alone the integrator's steps
    // reach PH9 some tau_filt + 2 cycles late, and the loop at gear 2 hunts in a limit cycle of
    // about 4 (tau_filt + 2) cycles and +-20 ps (docs/failures.md); the proportional step reverses
    // the filter's output at the decision that turns, as a PI loop filter's zero does.
    // First-order delta-sigma on code[7:4] at the reference rate: acc += code[7:4] and dith is
    // the carry, so over 16 cycles of a steady input dith is 1 for code[7:4] of them. fine and
    // filt are registers loaded with their next values (header: fine == min(code[11:8] + dith,
    // 15), filt == (TRACK and gear <= 2 and byp == 0) after every edge). In TRACK the next gear
    // is gear_trk.
    logic [3:0] acc, acc_nxt;
    logic       dith_nxt;
    logic       filt_nxt;
    logic [1:0] prop, prop_nxt;      // {valid, late}
    // the DAC code before and after this edge: the delta-sigma reads code[7:4] and fine reads
    // code_nxt[11:8]; synthesis removes the other bits
    /* verilator lint_off UNUSEDSIGNAL */
    logic [11:0] code, code_nxt;
    /* verilator lint_on UNUSEDSIGNAL */
    // dith, the delta-sigma bit that fine holds, is kept as a register for the benches (fine at 15
    // hides it); nothing reads it, synthesis removes it.
    /* verilator lint_off UNUSEDSIGNAL */
    logic       dith;
    /* verilator lint_on UNUSEDSIGNAL */
    assign {dith_nxt, acc_nxt} = {1'b0, acc} + {1'b0, code[7:4]};
    // DR-24: a band hop moves the band on the fast path and recentres F by 12 LSB; with the
    // low-pass in circuit the fine part would follow some 15 cycles later, a kick of about a band.
    // The bypass closes at the hop for SETTLE_CYC edges, so both settle with the band path's tau;
    // the capacitor holds the present value throughout, so reopening it moves nothing.
    logic [3:0] byp, byp_nxt;
    assign byp_nxt = (wake_req || search_go) ? 4'd0
                   : (hop_up || hop_dn) ? 4'(SETTLE_CYC)
                   : (byp != 4'd0) ? byp - 4'd1 : 4'd0;
    assign filt_nxt = !wake_req && !search_go && seq == S_TRACK && gear_trk <= 4'd2 && byp_nxt == 4'd0;
    assign prop_nxt = !filt_nxt ? 2'b00 : tdec ? {1'b1, late} : prop;
    function automatic logic [11:0] dac_code(input logic [11:0] i, input logic [1:0] p);
        logic signed [13:0] c;
        c = $signed({2'b00, i}) + (!p[1] ? 14'sd0 : p[0] ? 14'(PROP) : -14'(PROP));
        return (c < 0) ? 12'h000 : (c > 14'sd4095) ? 12'hFFF : c[11:0];
    endfunction
    assign code     = dac_code(integ, prop);
    assign code_nxt = dac_code(integ_nxt, prop_nxt);
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            integ <= 12'h000;
            clr_h <= 2'b11;
            {dith, acc} <= 5'd0;
            fine  <= 4'd0;
            filt  <= 1'b0;
            byp   <= 4'd0;
            prop  <= 2'b00;
        end else begin
            integ <= integ_nxt;
            clr_h <= {clr_h[0], clr_q};
            {dith, acc} <= {dith_nxt, acc_nxt};
            fine  <= (code_nxt[11:8] == 4'hF) ? 4'hF : code_nxt[11:8] + {3'd0, dith_nxt};
            byp   <= byp_nxt;
            filt  <= filt_nxt;
            prop  <= prop_nxt;
        end
    end

    // ---- PRNG: 8-bit maximal LFSR, x^8 + x^6 + x^5 + x^4 + 1 (Fibonacci form, period 255).
    // It advances once a cycle, and holds while scramble_en is 0 (k held), while slip is 1 (the
    // select is frozen until the ring runs normally) and while clr is 1 (the banks keep their
    // one-hot through start-up, the watchdog and the wake). A zero state, which the LFSR never
    // reaches from a non-zero one, reloads the seed, so no state is dead.
    localparam logic [7:0] SEED_NZ = (SEED == 8'h00) ? 8'h01 : SEED;

    logic [7:0] lfsr, lfsr_nxt;
    logic       advance;
    assign advance  = scramble_en && !slip && !clr_q && !wake_req;
    assign lfsr_nxt = (lfsr == 8'h00) ? SEED_NZ
                    : advance ? {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]} : lfsr;

    // 10-level quantiser: k = (lfsr * 10) >> 8. Over one period (lfsr = 1..255) each k in 0..9
    // comes up 25 or 26 times.
    function automatic logic [3:0] quant10(input logic [7:0] v);
        return 4'((12'(v) * 12'd10) >> 8);
    endfunction

    function automatic logic [9:0] onehot10(input logic [3:0] k);
        return 10'(1) << k;
    endfunction

    // sel_nxt is a register (no decoder glitches reach the select banks); in reset it holds the
    // seed's one-hot.
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr    <= SEED_NZ;
            sel_nxt <= onehot10(quant10(SEED_NZ));
        end else begin
            lfsr    <= lfsr_nxt;
            sel_nxt <= onehot10(quant10(lfsr_nxt));
        end
    end

endmodule
