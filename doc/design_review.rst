Second review of the plan: cases that held
==========================================

The second review read the plan and the specification without simulating. Each case below was
checked against the design as built; those that held are entered here in short. The project's review
table (``docs/review.md``) names the test or run for each.

1. A REF edge during the ring reset can leave no injection cell selected
------------------------------------------------------------------------
Held. Bank A is open only while RST_RING is high. When a slow line makes REF land inside the reset,
the logic moves ``sel_nxt`` a clock-to-output delay after REF, so the bank can close on a changing
select: the retimer bench, stepping that move across RST_RING's fall in 20 ps steps, captured two bits
once, and an earlier version captured none, which leaves the ring dead.
Fixed in the logic: ``sel_nxt`` does not move while ``slip`` is high, and four slips in a row raise
``clr`` for one cycle (ring and INJ cleared, both banks open to the seed's select). The RTL bench checks
both. A transistor-level run of the recovery is not done.

2. The ring reset at 7 td swallows the branch edge
---------------------------------------------------
Held for a cell whose internal node follows its input both ways: the reset pulls R[b] low just after
the first branch cell fires (about 0.1 ns after, even in an ordinary cycle, since the real td is
2.04 ns), and that cell's short output pulse cannot fire the next one.
Fixed in the cells: ``dly_cell`` is one-shot. Its internal node is charged only by reset and
discharged by the input through the starve device, and a keeper completes the discharge once the
output rises, so a branch cell whose input falls keeps its edge. The branches have their own reset
(BRST, from PH4 of the next cycle), in the same pulse that loads bank B. The rotor bench shows B[b][2]
and B[b][3] rising with the ring reset at 7 td + 0.1 ns.

3. The gear and lock rules need about 100 cycles to relock
-----------------------------------------------------------
Held: with 16-decision windows at gears 8, 6, 4 and 2 and a 32-decision lock window at gear 0, lock
cannot come in fewer than about 100 decisions; the behavioural loop, started from mid-code at the right
band, locked after 131 reference cycles. The relock row (48 cycles) needs wake windows of their own.
Not built yet: the logic has no standby or wake sequence, and the model that times relock from the
wake command to the lock flag is not built.

4. Each carry from the dither bits kicks the delay
---------------------------------------------------
Held in the plan as built: the fine units switch unfiltered (the main code settles with about one
reference period), while the one-LSB dither unit is filtered with about 10 reference periods, so at a
carry the total current is off by nearly one LSB for several cycles. Not built: the fix (a common
low-pass for fine-code steps and dither at low gears) and the test of lock points at carries.

5. The logic stays clocked in standby
-------------------------------------
Held: the logic runs on REF, and a clock tree of this size exceeds 20 uW on its own. Not built yet:
standby, its clock gate and its bench, which must count the logic's power with the analog blocks'.
