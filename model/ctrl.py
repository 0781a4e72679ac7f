"""ctrl: the Python mirror of the loop logic rtl/mdll_ctrl.sv (architecture, section 4).

`Ctrl.step` is one REF rising edge. Its arguments are the inputs as they stand at that edge (the
decision of the cycle before it, a register write, rst_n); after the call the attributes hold the
RTL's outputs as they stand after that edge. rst_n = 0 at an edge is the asynchronous reset held:
the call leaves the reset state (`reset()` is the same without an edge). tests/test_ctrl_trace.py
compares every output of this class with the RTL's, cycle by cycle, under Icarus.

The names and the order of the code follow the RTL's:
  register block  on REF, never gated: scramble_en, standby (pdn), the start band, the restart,
                  scramble and wake requests, werr and the slip count, the preload (band,
                  integrator, armed)
  loop logic      on REF gated by run = not pdn (pdn as it was before the edge): sequencer, band
                  search, preloaded starts, integrator with gears down to gear_min, band hops,
                  lock and lol by window sums (a loss keeps band and codes and re-enters the gear
                  descent at lol_gear, DR-35), restarts (NOLOCK_CYC cycles without lock, a push
                  past a rail with no band left), watchdog clr, the clear history (the two edges after a clear decide
                  nothing, DR-28), wake windows, the proportional term, first-order delta-sigma on
                  the DAC code, the 8-bit LFSR and its
                  one-hot select
Every value read in one edge is the value before that edge (the RTL's non-blocking assignments);
where the RTL assigns one register twice in an edge, the later assignment wins here too.

Outputs after `step`: band (number 0..15; `band_therm` is the RTL's 15-bit thermometer port), fine
(the DAC code, dither included: min(code[11:8] + dith, 15), DR-30, where code is the integrator plus
prop after a late decision or less prop after an early one while the low-pass is in circuit, the
proportional term; saturating), filt (1: the fine DAC's
low-pass in circuit, in TRACK at gear 0 or 2), k and sel_nxt (the one-hot 1 << k), clr, pdn, lock,
lol, state, gear, integ; `rdata(addr)` is the register port's read data for an address. The RTL
holds fine and filt in registers loaded with their next values; here they are computed from the
registers after the edge, which is the same value. dith, the delta-sigma bit, is internal (model
code that needs the bit alone may read it). lock and lol are the registers lock_q and lol_q masked
in standby and in the cycle after a wake write, where state reads WAKE. Parameters are the RTL's,
lower case, with the same defaults; a zero seed is replaced by 1 as in the RTL. Write data is
12 bits (0..4095).
"""

# Sequencer states (STATUS[4:2]; 5 = standby) and register addresses.
S_START, S_SETTLE, S_VOTE, S_TRACK, S_WAKE, S_STBY = range(6)
A_CTRL, A_START, A_STATUS, A_BAND, A_FINE, A_INTEG, A_GEAR, A_PRE = range(8)

# 10-level quantiser k = (lfsr * 10) >> 8, and the LFSR x^8 + x^6 + x^5 + x^4 + 1 (Fibonacci:
# shift left, new bit 0 = lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]), both as tables of the 8-bit state.
K_OF = tuple((v * 10) >> 8 for v in range(256))
LFSR_SHIFT = tuple(((v << 1) & 0xFF) | (((v >> 7) ^ (v >> 5) ^ (v >> 4) ^ (v >> 3)) & 1)
                   for v in range(256))


class Ctrl:
    """mdll_ctrl, one REF rising edge a `step` call."""

    # The defaults are the RTL's, the product's values: the windows and thresholds the loop model
    # chose (rtl/mdll_ctrl.sv's header; architecture, section 4; the model bench, issue 14's runs
    # and, for gear_min and lol_gear, the issue "A lock that holds").
    # up_min = 17 lies above any |sum16|: no gear-up (the rule stays; up_min <= 16 brings it back).
    def __init__(self, seed=0x5A, down_max=12, up_min=17, lock_max=12, lol_min=32, settle_cyc=6,
                 vote_n=4, nolock_cyc=512, gear_min=2, lol_gear=4, wake_wait=8, wake_w=4,
                 wake_down_max=2, wake_l=4, wake_lock_max=2, prop=64):
        # Each parameter must fit where the RTL casts it (a value the cast would wrap is refused).
        for name, v, lo, hi in (("seed", seed, 0, 255), ("down_max", down_max, 0, 63),
                                ("up_min", up_min, 0, 63), ("lock_max", lock_max, 0, 127),
                                ("lol_min", lol_min, 0, 127), ("settle_cyc", settle_cyc, 1, 16),
                                ("vote_n", vote_n, 1, 16), ("nolock_cyc", nolock_cyc, 1, 512),
                                ("wake_wait", wake_wait, 2, 17),
                                ("wake_w", wake_w, 1, 16), ("wake_down_max", wake_down_max, 0, 63),
                                ("wake_l", wake_l, 1, 32),
                                ("wake_lock_max", wake_lock_max, 0, 127),
                                ("prop", prop, 0, 255)):
            if not isinstance(v, int) or not lo <= v <= hi:
                raise ValueError(f"{name} = {v!r}: must be an int in {lo}..{hi}")
        for name, v in (("gear_min", gear_min), ("lol_gear", lol_gear)):
            if v not in (0, 2, 4, 6, 8):
                raise ValueError(f"{name} = {v!r}: must be a gear, 0, 2, 4, 6 or 8")
        if lol_gear < gear_min:
            raise ValueError(f"lol_gear = {lol_gear} lies below gear_min = {gear_min}")
        self.seed_nz = seed if seed != 0 else 1          # SEED_NZ
        self.down_max, self.up_min = down_max, up_min
        self.lock_max, self.lol_min = lock_max, lol_min
        self.settle_cyc, self.vote_n = settle_cyc, vote_n
        self.nolock_cyc = nolock_cyc
        self.gear_min, self.lol_gear = gear_min, lol_gear
        self.wake_wait, self.wake_w, self.wake_down_max = wake_wait, wake_w, wake_down_max
        self.wake_l, self.wake_lock_max = wake_l, wake_lock_max
        self.prop = prop
        self.reset()

    # ---- Asynchronous reset ------------------------------------------------------------------

    def reset(self):
        """rst_n low: every register at its reset value (both clock domains)."""
        # Register block.
        self.scramble_en = 1
        self.pdn = 0
        self.start_band = 15
        self.rst_req = 0
        self.scr_req = 0
        self.wake_req = 0
        self.werr = 0
        self.slip_cnt = 0
        self.pre_band = 15
        self.pre_integ = 0x800
        self.pre_arm = 0
        # Loop logic.
        self.seq = S_START
        self.start_cnt = 0
        self.slip_run = 0
        self.clr_q = 1
        self.clr_h1 = 1                  # clr_q of the edge before (clr_h[0])
        self.clr_h2 = 1                  # and of the one before that (clr_h[1])
        self.cnt = 0
        self.band = 15                   # band_n
        self.integ = 0
        self.gear = 8
        self.n16 = 0
        self.s16 = 0
        self.n32 = 0
        self.s32 = 0
        self.lock_q = 0
        self.lol_q = 0
        self.nolock_cnt = 0
        self.hop_cnt = 0
        self.byp = 0                     # edges left with the bypass closed after a hop (DR-24)
        self.wake_win = 0
        self.wake_search = 0
        self.pre_entry = 0
        self.pre_take = 0
        self.dith = 0
        self.acc = 0
        self.prop_s = 0                  # the proportional term's sign: +1 late, -1 early, 0 none
        self.lfsr = self.seed_nz
        self.k = K_OF[self.seed_nz]
        self._outputs()

    def _outputs(self):
        """The RTL's combinational outputs from the registers."""
        # stopped: standby, or the wake written and not yet taken by the loop logic.
        stopped = self.pdn | self.wake_req
        self.filt = 1 if (self.seq == S_TRACK and self.gear <= 2 and self.byp == 0) else 0
        c = self.integ + self.prop_s * self.prop
        self.code = 0 if c < 0 else 0xFFF if c > 0xFFF else c
        self.fine = min((self.code >> 8) + self.dith, 15)
        self.sel_nxt = 1 << self.k
        self.clr = self.clr_q | stopped
        self.lock = self.lock_q & (stopped ^ 1)
        self.lol = self.lol_q & (stopped ^ 1)
        self.state = S_STBY if self.pdn else S_WAKE if self.wake_req else self.seq

    @property
    def band_therm(self):
        """The band port: a 15-bit thermometer, bit i = (i < band number)."""
        return (1 << self.band) - 1

    def rdata(self, addr):
        """The register port's combinational read data for addr (0..7)."""
        if addr == A_CTRL:
            return (self.rst_req << 2) | (self.pdn << 1) | self.scramble_en
        if addr == A_START:
            return self.start_band
        if addr == A_STATUS:
            return (self.slip_cnt << 6) | (self.werr << 5) | (self.state << 2) | (self.lol << 1) \
                | self.lock
        if addr == A_BAND:
            return self.band
        if addr == A_FINE:
            return self.fine
        if addr == A_INTEG:
            return self.integ
        if addr == A_GEAR:
            return self.gear
        if addr == A_PRE:
            return (self.pre_arm << 4) | self.pre_band
        raise ValueError(f"addr = {addr!r}: must be 0..7")

    # ---- One REF rising edge -----------------------------------------------------------------

    def step(self, rst_n=1, early=0, slip=0, we=0, addr=0, wdata=0):
        """One REF rising edge with these inputs at it; the outputs after it are the attributes."""
        if not rst_n:
            self.reset()
            return
        if we and not (0 <= addr <= 7 and 0 <= wdata <= 4095):
            raise ValueError(f"write of {wdata!r} to {addr!r}: addr 0..7, wdata 0..4095")
        early = 1 if early else 0
        slip = 1 if slip else 0
        # Values before the edge.
        pdn, seq, clr_q, cnt = self.pdn, self.seq, self.clr_q, self.cnt
        rst_req, scr_req, wake_req = self.rst_req, self.scr_req, self.wake_req
        band, integ, gear, lock_q, lol = self.band, self.integ, self.gear, self.lock_q, self.lol_q
        wake_win, start_band, scramble_en = self.wake_win, self.start_band, self.scramble_en
        pre_arm, pre_band, pre_integ = self.pre_arm, self.pre_band, self.pre_integ
        pre_entry = self.pre_entry
        code = self.code

        run = not pdn
        searching = seq <= S_VOTE                          # START, SETTLE or VOTE
        # A cycle with clr carries no decision, nor do the two after it (DR-28).
        decide = not (clr_q or self.clr_h1 or self.clr_h2)
        late = slip or not early                           # slip counts as late, wins over early

        # ---- Loop logic, combinational (windows, integrator, events).
        tdec = seq == S_TRACK and decide
        end16 = end32 = lol_set = lock_set = gear_dn = gear_up = False
        if tdec:
            s16_new = self.s16 + (1 if late else -1)
            s32_new = self.s32 + (1 if late else -1)
            a16 = -s16_new if s16_new < 0 else s16_new
            a32 = -s32_new if s32_new < 0 else s32_new
            if wake_win:
                end16 = self.n16 == self.wake_w - 1
                end32 = self.n32 == self.wake_l - 1
            else:
                end16 = self.n16 == 15
                end32 = self.n32 == 31
            lol_set = end32 and lock_q and a32 >= self.lol_min
            lock_set = end32 and gear == self.gear_min and \
                a32 <= (self.wake_lock_max if wake_win else self.lock_max)
            gear_dn = end16 and gear > self.gear_min and \
                a16 <= (self.wake_down_max if wake_win else self.down_max)
            gear_up = end16 and gear != 8 and not wake_win and a16 >= self.up_min
        # Gear in TRACK: the window rules (a loss of lock re-enters the descent at
        # max(lol_gear, gear) and wins over the steps; DR-35), then a change of scramble_en re-enters
        # at max(4, that gear) (DR-7).
        gear_win = max(self.lol_gear, gear) if lol_set else gear - 2 if gear_dn else \
            gear + 2 if gear_up else gear
        gear_trk = max(4, gear_win) if scr_req else gear_win

        # A push past a rail with no band left to hop to (DR-35): the integrator at 0xFFF in band
        # 15 or at 0 in band 0, and a second decision past it (as a hop would need).
        rail_end = tdec and self.hop_cnt and ((integ == 0xFFF and late and band == 15)
                                              or (integ == 0 and not late and band == 0))
        nolock_expire = S_SETTLE <= seq <= S_TRACK and not lock_q and \
            self.nolock_cnt == self.nolock_cyc - 1
        wake_end = seq == S_WAKE and cnt == 0
        search_go = not wake_req and ((seq == S_START and self.start_cnt == 2)
                                      or (rst_req and seq != S_WAKE and seq != S_START)
                                      or rail_end or nolock_expire
                                      or (wake_end and (self.wake_search or rst_req)))

        # The loop logic takes a start (a search or a wake) at this edge with the preload armed
        # (kept as an attribute for the trace test's coverage).
        pre_take = run and pre_arm and (search_go or wake_req)
        self.pre_take = 1 if pre_take else 0

        # ---- Register block (clock REF, never gated).
        if run:
            if search_go:
                self.rst_req = 0
            if pre_take and wake_req:
                self.rst_req = 0                           # served by the preloaded wake
            self.scr_req = 0
            self.wake_req = 0
            if pre_take:
                self.pre_arm = 0
            if decide and slip and self.slip_cnt != 63:
                self.slip_cnt += 1
        if we:
            if addr == A_CTRL:
                scr_w, stby_w, rst_w = wdata & 1, (wdata >> 1) & 1, (wdata >> 2) & 1
                # Refused while searching as the state reads (not in the cycle after a wake write).
                stby_refused = stby_w and (rst_w or (not pdn and ((searching and not wake_req)
                                                                  or rst_req)))
                if scr_w != scramble_en:
                    self.scr_req = 1
                self.scramble_en = scr_w
                if rst_w:
                    self.rst_req = 1
                if pdn and (rst_w or not stby_w):
                    self.pdn = 0                           # wake (a restart also ends standby)
                    self.wake_req = 1
                elif not pdn and stby_w and not stby_refused:
                    self.pdn = 1                           # standby
                if stby_refused:
                    self.werr = 1
            elif addr == A_START:
                self.start_band = wdata & 15
            elif addr == A_STATUS:
                self.werr = 0
                self.slip_cnt = 1 if (run and decide and slip) else 0
            elif addr == A_BAND:
                if wdata & 16:
                    self.pre_arm = 0                       # disarm, the preload band kept
                else:
                    self.pre_band = wdata & 15
                    self.pre_arm = 1
            elif addr == A_INTEG:
                self.pre_integ = wdata
            else:
                self.werr = 1

        # ---- Loop logic (clock REF gated by run).
        hopped = False
        if run:
            if wake_req:
                # Wake: clr while the bias settles; an armed preload loads here.
                self.seq = S_WAKE
                self.clr_q = 1
                self.cnt = (self.wake_wait - 2) & 15
                if pre_arm:
                    self.band = pre_band
                    self.integ = pre_integ
                # A search interrupted by standby stays due through a standby in the wake wait; so
                # does gear 4 of a preloaded wake or of a preloaded start's bias wait. A preload
                # taken here stands for any search due.
                self.wake_search = 1 if not pre_arm and (
                    (searching and not (seq == S_SETTLE and pre_entry))
                    or (seq == S_WAKE and self.wake_search)) else 0
                self.pre_entry = 1 if pre_arm or (seq in (S_SETTLE, S_WAKE) and pre_entry) else 0
                self.lock_q = 0
                self.lol_q = 0
                self.slip_run = 0
            elif search_go:
                # A band search from the start band, or with the preload armed a preloaded start.
                self.seq = S_SETTLE
                self.clr_q = 0
                self.cnt = self.settle_cyc - 1
                self.band = pre_band if pre_arm else start_band
                self.integ = pre_integ if pre_arm else 0
                self.pre_entry = pre_arm
                self.gear = 8
                self.n16 = self.s16 = self.n32 = self.s32 = 0
                self.lock_q = 0
                self.lol_q = 0
                self.nolock_cnt = 0
                self.hop_cnt = 0
                self.wake_win = 0
                self.slip_run = 0
            else:
                if seq == S_START:
                    self.start_cnt = (self.start_cnt + 1) & 3
                # Watchdog: clr for one cycle after the fourth slip in a row.
                if seq != S_START and seq != S_WAKE:
                    slip_run = self.slip_run
                    if decide and slip and slip_run == 3:
                        self.clr_q = 1
                        self.slip_run = 0
                    else:
                        self.clr_q = 0
                        if decide:
                            self.slip_run = (slip_run + 1) & 3 if slip else 0
                # No-lock count.
                if lock_q or seq == S_START or seq == S_WAKE:
                    self.nolock_cnt = 0
                else:
                    self.nolock_cnt = (self.nolock_cnt + 1) & 511

                if seq == S_SETTLE:
                    if cnt == 0 and pre_entry:
                        # Preloaded start: tracking at gear 4 from the preload's codes.
                        self.seq = S_TRACK
                        self.gear = 4
                        self.n16 = self.s16 = self.n32 = self.s32 = 0
                        self.hop_cnt = 0
                        self.pre_entry = 0
                    elif cnt == 0:
                        self.seq = S_VOTE
                        self.cnt = 0
                    else:
                        self.cnt = cnt - 1
                elif seq == S_VOTE:
                    vote_late = decide and late
                    vote_end = decide and not late and cnt == ((self.vote_n - 1) & 15)
                    if vote_late or (vote_end and band == 0):
                        # Lock lies in this band: fine search from mid-code at gear 8.
                        self.seq = S_TRACK
                        self.integ = 0x800
                        self.gear = 8
                        self.n16 = self.s16 = self.n32 = self.s32 = 0
                        self.hop_cnt = 0
                    elif vote_end:
                        self.seq = S_SETTLE
                        self.band = band - 1
                        self.cnt = self.settle_cyc - 1
                    elif decide:
                        self.cnt = (cnt + 1) & 15
                elif seq == S_WAKE:
                    if cnt == 0:
                        # Wake ends in tracking (a search would have been search_go above), at
                        # gear 4 after a preload, else at gear 8.
                        self.seq = S_TRACK
                        self.clr_q = 0
                        self.gear = 4 if pre_entry else 8
                        self.n16 = self.s16 = self.n32 = self.s32 = 0
                        self.hop_cnt = 0
                        self.wake_win = 1
                        self.pre_entry = 0
                    else:
                        self.cnt = cnt - 1
                elif seq == S_TRACK:
                    if tdec:
                        # Integrator and band hops.
                        at_top = integ == 0xFFF
                        at_bot = integ == 0
                        if at_top and late and self.hop_cnt and band != 15:
                            hopped = True
                            self.band = band + 1
                            self.integ = integ - 0xC00
                            self.hop_cnt = 0
                        elif at_bot and not late and self.hop_cnt and band != 0:
                            hopped = True
                            self.band = band - 1
                            self.integ = integ + 0xC00
                            self.hop_cnt = 0
                        else:
                            s = integ + (1 << gear) if late else integ - (1 << gear)
                            self.integ = 0 if s < 0 else 0xFFF if s > 0xFFF else s
                            self.hop_cnt = 1 if ((at_top and late) or (at_bot and not late)) else 0
                        # Gear window: restart at its end and at loss of lock.
                        if end16 or lol_set:
                            self.n16 = 0
                            self.s16 = 0
                        else:
                            self.n16 = (self.n16 + 1) & 15
                            self.s16 = s16_new
                        # Lock window: restart at its end, at a gear step down, at loss of lock.
                        if end32 or gear_dn or lol_set:
                            self.n32 = 0
                            self.s32 = 0
                        else:
                            self.n32 = (self.n32 + 1) & 31
                            self.s32 = s32_new
                        # Lock and loss of lock: a loss keeps band and integrator and re-enters
                        # the gear descent (gear_win); lol stays until the next lock (DR-35).
                        if lol_set:
                            self.lock_q = 0
                            self.lol_q = 1
                            self.nolock_cnt = 0
                        elif lock_set:
                            self.lock_q = 1
                            self.lol_q = 0
                            if wake_win:
                                # Locked after a wake: the cold-start windows apply again.
                                self.wake_win = 0
                                self.n16 = self.s16 = self.n32 = self.s32 = 0
                    # Gear: the window rules, then the scramble rule (gear_trk above).
                    self.gear = gear_trk
                    # A change of scramble_en drops lock and restarts the windows (DR-7).
                    if scr_req:
                        self.lock_q = 0
                        self.nolock_cnt = 0
                        self.n16 = self.s16 = self.n32 = self.s32 = 0

            # Clear history: clr_q of the two edges before (DR-28).
            self.clr_h2 = self.clr_h1
            self.clr_h1 = clr_q
            # DR-24: the bypass closes for settle_cyc edges from a band hop.
            if wake_req or search_go:
                self.byp = 0
            elif hopped:
                self.byp = self.settle_cyc & 15
            elif self.byp:
                self.byp -= 1

            # The proportional term (filter's lead): with the low-pass in circuit after this edge,
            # the sign of this edge's decision; held on an edge without one; none without the filter.
            filt_nx = self.seq == S_TRACK and self.gear <= 2 and self.byp == 0
            if not filt_nx:
                self.prop_s = 0
            elif tdec:
                self.prop_s = 1 if late else -1

            # First-order delta-sigma on code[7:4]: dith is the carry of acc + code[7:4].
            a = self.acc + ((code >> 4) & 15)
            self.dith = a >> 4
            self.acc = a & 15

            # PRNG: advances unless scrambling is off, slip is 1, clr_q or wake_req is 1; a zero
            # state reloads the seed. sel_nxt is the one-hot of the quantised next state.
            lfsr = self.lfsr
            if lfsr == 0:
                lfsr = self.seed_nz
            elif scramble_en and not slip and not clr_q and not wake_req:
                lfsr = LFSR_SHIFT[lfsr]
            self.lfsr = lfsr
            self.k = K_OF[lfsr]
        self._outputs()
