cosim_smoke: mdll_ctrl in ngspice d_cosim, 1000 REF cycles with a fixed decision pattern
* What it shows: the RTL (rtl/mdll_cosim.sv, built by `make cosim` into build/cosim/mdll_cosim.so)
* runs inside ngspice and its outputs move: the integrator ramps, the gears step down to 0 on a
* balanced pattern, lock rises, sel_nxt moves every cycle over all ten cells. No row uses it yet; it
* is the d_cosim plumbing that the loop bench will use.
*
* Stimulus (no analog loop): REF 62.5 MHz; rst_n high for 1 ns (so that the model sees a falling
* edge: its flip-flops start at 0), low through three REF edges, high from 44 ns, so REF edge n after
* reset is at 40 + 16 n ns; clr holds through edges 1 to 3, and decisions count from edge 4.
* early = 0 (late) for the decisions at edges 4 to 7, then early at even edges and late at odd ones;
* slip = 0; scramble_en = 1.
* Expected: integ 0x800 -> 0xC00; the first window (sum +4) and three balanced ones take gear 8 -> 0
* at edge 67; lock at edge 99 (32 balanced decisions at gear 0); edge 1000 is early, so at the end
* integ = 0xBFF (3071), fine = 11; dith duty (integ[7:4] alternating 0 and 15) 15/32.
*
* The shared object is found as $ROOT/build/cosim/mdll_cosim.so: under signoff $ROOT is the
* project's root. For a run of this deck outside signoff, make a link named $ROOT in the run folder:
*   ln -s /path/to/project '$ROOT'; ngspice -b /path/to/project/benches/cosim_smoke.sp
* Figures (REF cycles count REF rising edges after rst_n rises):
*   lock_cycle, integ_final, fine_final, gear_final, lock_final, lol_final, clr_final,
*   onehot_final (hot sel_nxt lines at the end, 1), sel_share_min / sel_share_max (share of the locked
*   window in which each sel_nxt line is hot, near 0.1), dith_duty (locked window), band_units (BAND).

* ---- The logic: one input vector, one output vector, each listed from its most significant bit.
.model mdll d_cosim simulation="$ROOT/build/cosim/mdll_cosim.so" delay=100p
adut [d_scr d_slip d_early d_rstn d_ref]
+ [i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0 g3 g2 g1 g0 lol lock clr
+  s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 dith f3 f2 f1 f0
+  b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] mdll

* ---- Analog stimulus (1.8 V logic) into the logic through threshold bridges at 0.9 V.
Vref   ref   0 PULSE(0 1.8 8n 100p 100p 7.9n 16n)
Vrstn  rstn  0 PWL(0 1.8 1n 1.8 1.1n 0 44n 0 44.1n 1.8)
Vearly early 0 PULSE(0 1.8 160n 100p 100p 15.9n 32n)
Vslip  slip  0 0
Vscr   scr   0 1.8
.model tologic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
ain [ref rstn early slip scr] [d_ref d_rstn d_early d_slip d_scr] tologic

* ---- Outputs back to analog as 0 / 1 V, so each node reads as its bit value.
.model tobit dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p
aout [i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0 g3 g2 g1 g0 lol lock clr
+     s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 dith f3 f2 f1 f0
+     b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0]
+    [ai11 ai10 ai9 ai8 ai7 ai6 ai5 ai4 ai3 ai2 ai1 ai0 ag3 ag2 ag1 ag0 alol alock aclr
+     as9 as8 as7 as6 as5 as4 as3 as2 as1 as0 adith af3 af2 af1 af0
+     ab14 ab13 ab12 ab11 ab10 ab9 ab8 ab7 ab6 ab5 ab4 ab3 ab2 ab1 ab0] tobit

* ---- The words the figures read.
Binteg integ 0 V = 2048*v(ai11) + 1024*v(ai10) + 512*v(ai9) + 256*v(ai8) + 128*v(ai7) + 64*v(ai6)
+ + 32*v(ai5) + 16*v(ai4) + 8*v(ai3) + 4*v(ai2) + 2*v(ai1) + v(ai0)
Bfine  fine  0 V = 8*v(af3) + 4*v(af2) + 2*v(af1) + v(af0)
Bgear  gear  0 V = 8*v(ag3) + 4*v(ag2) + 2*v(ag1) + v(ag0)
Bhot   hot   0 V = v(as0) + v(as1) + v(as2) + v(as3) + v(as4) + v(as5) + v(as6) + v(as7) + v(as8) + v(as9)
Bband  bandu 0 V = v(ab0) + v(ab1) + v(ab2) + v(ab3) + v(ab4) + v(ab5) + v(ab6) + v(ab7) + v(ab8)
+ + v(ab9) + v(ab10) + v(ab11) + v(ab12) + v(ab13) + v(ab14)

.options method=trap
.control
set num_threads=1
* 1000 REF edges after rst_n rises (edge n at 40 + 16 n ns). The end: 4 ns after edge 1000. The
* locked window: edges 200 to 1000 (800 cycles), each figure read 4 ns after an edge.
tran 1n 16.046u 0 2n
meas tran t_lock      when v(alock)=0.5 rise=1
meas tran integ_final find v(integ) at=16.044u
meas tran fine_final  find v(fine)  at=16.044u
meas tran gear_final  find v(gear)  at=16.044u
meas tran lock_final  find v(alock) at=16.044u
meas tran lol_final   find v(alol)  at=16.044u
meas tran clr_final   find v(aclr)  at=16.044u
meas tran onehot_final find v(hot)  at=16.044u
meas tran band_units  find v(bandu) at=16.044u
meas tran dith_duty   avg v(adith)  from=3.244u to=16.044u
meas tran sh0 avg v(as0) from=3.244u to=16.044u
meas tran sh1 avg v(as1) from=3.244u to=16.044u
meas tran sh2 avg v(as2) from=3.244u to=16.044u
meas tran sh3 avg v(as3) from=3.244u to=16.044u
meas tran sh4 avg v(as4) from=3.244u to=16.044u
meas tran sh5 avg v(as5) from=3.244u to=16.044u
meas tran sh6 avg v(as6) from=3.244u to=16.044u
meas tran sh7 avg v(as7) from=3.244u to=16.044u
meas tran sh8 avg v(as8) from=3.244u to=16.044u
meas tran sh9 avg v(as9) from=3.244u to=16.044u
let lock_cycle = floor((t_lock - 40n) / 16n + 0.5)
let shares = vector(10)
let shares[0] = sh0
let shares[1] = sh1
let shares[2] = sh2
let shares[3] = sh3
let shares[4] = sh4
let shares[5] = sh5
let shares[6] = sh6
let shares[7] = sh7
let shares[8] = sh8
let shares[9] = sh9
let sel_share_min = vecmin(shares)
let sel_share_max = vecmax(shares)
echo "lock_cycle = $&lock_cycle"
echo "integ_final = $&integ_final"
echo "fine_final = $&fine_final"
echo "gear_final = $&gear_final"
echo "lock_final = $&lock_final"
echo "lol_final = $&lol_final"
echo "clr_final = $&clr_final"
echo "onehot_final = $&onehot_final"
echo "sel_share_min = $&sel_share_min"
echo "sel_share_max = $&sel_share_max"
echo "dith_duty = $&dith_duty"
echo "band_units = $&band_units"
.endc
.end
