// mdll_ctrl: the loop logic of the rotational MDLL, first cut (architecture, section 4).
//
// One decision each reference cycle, clocked by REF:
//   integrator  12-bit saturating: +2^gear on a late decision, -2^gear on an early one;
//               fine = integ[11:8]
//   gears       8, 6, 4, 2, 0 by sums of 16-decision windows (never by alternations)
//   lock / lol  sums of 32-decision windows
//   delta-sigma first order on integ[7:4] at the reference rate; dith drives the one-LSB
//               dither unit
//   PRNG        8-bit maximal LFSR, quantised to k = 0..9; sel_nxt = one-hot of k
//   clr         ring, INJ and detector held clear, select banks transparent: in reset, for two
//               cycles after it, and for one cycle as a watchdog after four slips in a row
//
// Not built yet (later issues; architecture, section 4): the start-up band search (band is the
// parameter BAND for now), the 64-cycle lol restart and the 512-cycle no-lock restart of the band
// search, band hops at a saturated integrator, the register block (scramble_en is a plain input
// here; a write to it will drop lock and re-enter at gear 4), standby and pdn.

`timescale 1ns / 1ps

module mdll_ctrl #(
    parameter int unsigned BAND     = 7,      // coarse band, 0..15: thermometer units on
    parameter logic [7:0]  SEED     = 8'h5A,  // LFSR seed, non-zero (zero is replaced by 1)
    parameter int unsigned DOWN_MAX = 4,      // |sum16| <= DOWN_MAX: one gear down
    parameter int unsigned UP_MIN   = 12,     // |sum16| >= UP_MIN: one gear up (toward 8)
    parameter int unsigned LOCK_MAX = 6,      // at gear 0, |sum32| <= LOCK_MAX: lock
    parameter int unsigned LOL_MIN  = 28      // while locked, |sum32| >= LOL_MIN: loss of lock
) (
    input  logic        clk,          // REF
    input  logic        rst_n,        // asynchronous reset, active low
    input  logic        early,        // detector: line early (PH9 before PH1 of the next cycle)
    input  logic        slip,         // inj_latch held a REF edge pending: counted as late
    input  logic        scramble_en,  // 0: k (the injection cell) is held
    output logic [14:0] band,         // thermometer: band[i] = (i < BAND)
    output logic [3:0]  fine,         // binary DAC units = integ[11:8]
    output logic        dith,         // delta-sigma bit for the one-LSB dither unit
    output logic [9:0]  sel_nxt,      // one-hot injection cell for the next cycle
    output logic        clr,          // ring, INJ and detector clear; select banks transparent
    output logic        lock,
    output logic        lol,
    output logic [3:0]  gear,         // readback: 8, 6, 4, 2 or 0
    output logic [11:0] integ         // readback: the integrator
);

    // ---- Coarse band: held at BAND until the band search is built.
    assign band = 15'((16'd1 << BAND) - 16'd1);

    // ---- Start-up and watchdog clear.
    // clr is 1 in reset and falls at the third REF edge after rst_n rises, so the ring stays clear
    // for the first two reference cycles while the banks take the seed's one-hot. It is also 1 for
    // one cycle after the fourth slip in a row: a REF edge lost during a ring reset can leave no
    // injection cell selected, and a ring reset with transparent banks restores one.
    logic [1:0] start_cnt;   // REF edges seen since reset, saturating at 3
    logic [1:0] slip_run;    // slips in a row, 0..3

    // A cycle in which clr was high carries no decision: the detector and inj_latch were held.
    logic decide;
    assign decide = ~clr;

    // slip counts as late and wins over early.
    logic late;
    assign late = slip | ~early;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_cnt <= 2'd0;
            slip_run  <= 2'd0;
            clr       <= 1'b1;
        end else begin
            if (start_cnt != 2'd3) start_cnt <= start_cnt + 2'd1;
            if (start_cnt < 2'd2) begin
                clr      <= 1'b1;                  // start-up: edges 1 and 2 after reset
            end else if (decide && slip && slip_run == 2'd3) begin
                clr      <= 1'b1;                  // watchdog: fourth slip in a row
                slip_run <= 2'd0;
            end else begin
                clr      <= 1'b0;
                if (decide) slip_run <= slip ? slip_run + 2'd1 : 2'd0;
            end
        end
    end

    // ---- Integrator: 12-bit saturating, step 2^gear, reset to mid-code.
    logic signed [13:0] inc, sum;
    assign inc  = late ? (14'sd1 <<< gear) : -(14'sd1 <<< gear);
    assign sum  = $signed({2'b00, integ}) + inc;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)      integ <= 12'h800;
        else if (decide) integ <= (sum < 0) ? 12'h000 : (sum > 14'sd4095) ? 12'hFFF : sum[11:0];
    end

    assign fine = integ[11:8];

    // ---- Gear shifting and lock detection: sums of decisions (+1 late, -1 early).
    // Gear windows are 16 decisions and restart at each gear change. The lock window is 32
    // decisions; it restarts when the gear steps down (so a lock window at gear 0 holds only gear-0
    // decisions) and at loss of lock, but not when the gear steps up, so a one-sided run that
    // raises the gear still completes a lock window and is seen as a loss of lock.
    logic [3:0]        n16;    // decisions in the gear window, 0..15
    logic [4:0]        n32;    // decisions in the lock window, 0..31
    logic signed [5:0] s16;    // sum over the gear window, -16..16
    logic signed [6:0] s32;    // sum over the lock window, -32..32

    logic signed [5:0] s16_new;
    logic signed [6:0] s32_new;
    logic [5:0]        a16;    // |s16_new|
    logic [6:0]        a32;    // |s32_new|
    logic              end16, end32, gear_dn, gear_up, lock_set, lol_set;

    assign s16_new  = s16 + (late ? 6'sd1 : -6'sd1);
    assign s32_new  = s32 + (late ? 7'sd1 : -7'sd1);
    assign a16      = s16_new < 0 ? 6'(-s16_new) : 6'(s16_new);
    assign a32      = s32_new < 0 ? 7'(-s32_new) : 7'(s32_new);
    assign end16    = decide && n16 == 4'd15;
    assign end32    = decide && n32 == 5'd31;
    assign lol_set  = end32 && lock && a32 >= 7'(LOL_MIN);
    assign lock_set = end32 && gear == 4'd0 && a32 <= 7'(LOCK_MAX);
    assign gear_dn  = end16 && gear != 4'd0 && a16 <= 6'(DOWN_MAX);
    assign gear_up  = end16 && gear != 4'd8 && a16 >= 6'(UP_MIN);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear <= 4'd8;
            n16  <= 4'd0;
            s16  <= 6'sd0;
            n32  <= 5'd0;
            s32  <= 7'sd0;
            lock <= 1'b0;
            lol  <= 1'b0;
        end else if (decide) begin
            // Gear window: restart at its end and at any gear change.
            if (end16 || lol_set) begin
                n16 <= 4'd0;
                s16 <= 6'sd0;
            end else begin
                n16 <= n16 + 4'd1;
                s16 <= s16_new;
            end
            // Lock window: restart at its end, at a gear step down and at loss of lock.
            if (end32 || gear_dn || lol_set) begin
                n32 <= 5'd0;
                s32 <= 7'sd0;
            end else begin
                n32 <= n32 + 5'd1;
                s32 <= s32_new;
            end
            // Gear: loss of lock returns to gear 8 and wins over the window rules.
            if (lol_set)      gear <= 4'd8;
            else if (gear_dn) gear <= gear - 4'd2;
            else if (gear_up) gear <= gear + 4'd2;
            // Lock and loss of lock: lol stays until the next lock.
            if (lol_set) begin
                lock <= 1'b0;
                lol  <= 1'b1;
            end else if (lock_set) begin
                lock <= 1'b1;
                lol  <= 1'b0;
            end
        end
    end

    // ---- First-order delta-sigma on integ[7:4] at the reference rate: acc += integ[7:4] and
    // dith is the carry, so over 16 cycles of a steady input dith is 1 for integ[7:4] of them.
    logic [3:0] acc;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {dith, acc} <= 5'd0;
        else        {dith, acc} <= {1'b0, acc} + {1'b0, integ[7:4]};
    end

    // ---- PRNG: 8-bit maximal LFSR, x^8 + x^6 + x^5 + x^4 + 1 (Fibonacci form, period 255).
    // It advances once a cycle, and holds while scramble_en is 0 (k held), while slip is 1 (the
    // select is frozen until the ring runs normally) and while clr is 1 (the banks keep the seed's
    // one-hot through start-up). A zero state, which the LFSR never reaches from a non-zero one,
    // reloads the seed, so no state is dead.
    localparam logic [7:0] SEED_NZ = (SEED == 8'h00) ? 8'h01 : SEED;

    logic [7:0] lfsr, lfsr_nxt;
    logic       advance;
    assign advance  = scramble_en && !slip && !clr;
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
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr    <= SEED_NZ;
            sel_nxt <= onehot10(quant10(SEED_NZ));
        end else begin
            lfsr    <= lfsr_nxt;
            sel_nxt <= onehot10(quant10(lfsr_nxt));
        end
    end

endmodule
