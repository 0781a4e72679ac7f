* logic_beh: behavioural views of the retimer, inj_latch, bbpd and combiner (same ports as the
* transistor cells). The combiner's pulse widths of one half_cell come from the same starve law as
* cell_beh (q0/2), so they track td as the transistors do; the retimer's pulses have a fixed width.
* Latches are track-and-hold nodes; the edge logic of inj_latch and bbpd is XSPICE digital with every
* delay set explicitly (no 1 ns defaults).
.model beh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model beh_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model beh_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0)
.model beh_or2 d_or(rise_delay=10p fall_delay=10p input_load=0)
.model beh_or3 d_or(rise_delay=10p fall_delay=10p input_load=0)
.model beh_inv d_inverter(rise_delay=20p fall_delay=20p input_load=0)
.model beh_buf d_buffer(rise_delay=30p fall_delay=30p input_load=0)
.model beh_pu d_pullup(load=0)

* pulse_beh: Y = A for one half_cell delay after A rises (the starve law at q0/2).
.subckt pulse_beh A Y VBN VDD VSS q0=80f
Cx x VSS 1p
Bi VSS x I = 2p/{q0} * istarve(v(VBN)) * sel(v(A))
Br x VSS I = (1 - sel(v(A))) * v(x) * 10m
By y0 VSS V = v(VDD) * sel(v(A)) * (1 - 1/(1+exp(-(v(x)-1)*60)))
Ry y0 Y 100
.ends pulse_beh

* latch_beh: transparent while EN, holding otherwise (100 ps track time constant).
.subckt latch_beh D EN Q QB VDD VSS
Cs st VSS 1p
Bs VSS st I = sel(v(EN)) * (v(D) - v(st)) * 10m
Bo Q VSS V = v(VDD) * sel(v(st))
Bob QB VSS V = v(VDD) * (1 - sel(v(st)))
.ends latch_beh

* rst_pulse_beh: P rises D_RS after PH rising and stays high for a fixed width W (the gate-delay
* chain of rst_pulse, architecture section 2); CLR forces P high. PB is its complement.
.model beh_w d_buffer(rise_delay=300p fall_delay=300p input_load=0)
.model beh_and d_and(rise_delay=150p fall_delay=150p input_load=0)
.subckt rst_pulse_beh PH CLR P PB VDD VSS
Aad [PH CLR] [dph dclr] beh_adc
Adl dph dphd beh_w                                    ; PH delayed by the width W
Ain dphd dphn beh_inv
Aan [dph dphn] dp beh_and                             ; PH and not(PH delayed): W wide, D_RS late
Aor [dp dclr] dpc beh_or2
Ada [dpc] [P] beh_dac
Bpb PB VSS V = v(VDD) - v(P)
.ends rst_pulse_beh

* retimer_beh: RST_RING from PH7, BRST from PH4 and the pre-bank load from PH3, each a fixed-width
* pulse; pre-bank register (loaded by the PH3 pulse from SEL_NXT), bank A (from the pre-bank register
* while RST_RING), bank B (from bank A rotated by 5 while BRST). CLR makes all three transparent.
.subckt retimer_beh PH3 PH4 PH7 SEL_NXT0 SEL_NXT1 SEL_NXT2 SEL_NXT3 SEL_NXT4 SEL_NXT5 SEL_NXT6 SEL_NXT7
+ SEL_NXT8 SEL_NXT9 CLR RST_RING RST_RINGB BRST BRSTB A0 A1 A2 A3 A4 A5 A6 A7 A8 A9
+ AB0 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9
+ BBB0 BBB1 BBB2 BBB3 BBB4 BBB5 BBB6 BBB7 BBB8 BBB9 VDD VSS
Xp7 PH7 CLR RST_RING RST_RINGB VDD VSS rst_pulse_beh
Xp4 PH4 CLR BRST BRSTB VDD VSS rst_pulse_beh
Xp3 PH3 CLR PRE PREB VDD VSS rst_pulse_beh
XP0 SEL_NXT0 PRE P0 PB0 VDD VSS latch_beh
XP1 SEL_NXT1 PRE P1 PB1 VDD VSS latch_beh
XP2 SEL_NXT2 PRE P2 PB2 VDD VSS latch_beh
XP3 SEL_NXT3 PRE P3 PB3 VDD VSS latch_beh
XP4 SEL_NXT4 PRE P4 PB4 VDD VSS latch_beh
XP5 SEL_NXT5 PRE P5 PB5 VDD VSS latch_beh
XP6 SEL_NXT6 PRE P6 PB6 VDD VSS latch_beh
XP7 SEL_NXT7 PRE P7 PB7 VDD VSS latch_beh
XP8 SEL_NXT8 PRE P8 PB8 VDD VSS latch_beh
XP9 SEL_NXT9 PRE P9 PB9 VDD VSS latch_beh
XA0 P0 RST_RING A0 AB0 VDD VSS latch_beh
XA1 P1 RST_RING A1 AB1 VDD VSS latch_beh
XA2 P2 RST_RING A2 AB2 VDD VSS latch_beh
XA3 P3 RST_RING A3 AB3 VDD VSS latch_beh
XA4 P4 RST_RING A4 AB4 VDD VSS latch_beh
XA5 P5 RST_RING A5 AB5 VDD VSS latch_beh
XA6 P6 RST_RING A6 AB6 VDD VSS latch_beh
XA7 P7 RST_RING A7 AB7 VDD VSS latch_beh
XA8 P8 RST_RING A8 AB8 VDD VSS latch_beh
XA9 P9 RST_RING A9 AB9 VDD VSS latch_beh
* bank B: BB[b] = A[(b-5) mod 10], loaded in BRST
XB0 A5 BRST BB0 BBB0 VDD VSS latch_beh
XB1 A6 BRST BB1 BBB1 VDD VSS latch_beh
XB2 A7 BRST BB2 BBB2 VDD VSS latch_beh
XB3 A8 BRST BB3 BBB3 VDD VSS latch_beh
XB4 A9 BRST BB4 BBB4 VDD VSS latch_beh
XB5 A0 BRST BB5 BBB5 VDD VSS latch_beh
XB6 A1 BRST BB6 BBB6 VDD VSS latch_beh
XB7 A2 BRST BB7 BBB7 VDD VSS latch_beh
XB8 A3 BRST BB8 BBB8 VDD VSS latch_beh
XB9 A4 BRST BB9 BBB9 VDD VSS latch_beh
.ends retimer_beh

* inj_latch_beh: REF rising sets a request; INJ rises on a request that finds the ring free (not busy,
* PH2 low) and falls while PH2 is high. The ring is busy from INJ rising (clocked by INJ high with
* RST_RING low) until RST_RING rises, so a REF that finds it busy is held and injected when RST_RING
* rises. SLIP = busy sampled at REF rising, held to the next REF edge.
.model beh_and2 d_and(rise_delay=10p fall_delay=10p input_load=0)
.model beh_and3 d_and(rise_delay=10p fall_delay=10p input_load=0)
.subckt inj_latch_beh REF PH2 RST_RING CLR INJ SLIP VDD VSS
Aad [REF PH2 RST_RING CLR] [dref dph2 drr dclr] beh_adc
Apu one beh_pu
Arq [dinj dclr] rrq beh_or2
Aq one dref NULL rrq req NULL beh_dff                 ; request, cleared once INJ is high
Arrn drr rrn beh_inv
Abk [dinj rrn] bclk beh_and2                          ; INJ high with RST_RING low
Arb [drr dclr] rbusy beh_or2
Ab one bclk NULL rbusy busy NULL beh_dff              ; busy: injection to RST_RING rising
Abn busy busyn beh_inv
Ap2n dph2 ph2n beh_inv
Ago [req busyn ph2n] go beh_and3
Ari [dph2 dclr] rinj beh_or2
Ai one go NULL rinj dinj NULL beh_dff                 ; INJ: set on go, cleared while PH2 is high
Aslp busy dref NULL dclr dslip NULL beh_dff
Ada [dinj dslip] [INJ SLIP] beh_dac
.ends inj_latch_beh

* bbpd_beh: PH9 sets a latch that PH5 clears; PH1, delayed as the latch's clock-to-output, samples it.
.subckt bbpd_beh PH9 PH1 PH5 CLR EARLY VDD VSS
Aad [PH9 PH1 PH5 CLR] [d9 d1 d5 dclr] beh_adc
Apu one beh_pu
Ar [d5 dclr] rl beh_or2
Al one d9 NULL rl l NULL beh_dff
Ad1 d1 d1d beh_buf                                    ; matched to the latch's 30 ps
Ae l d1d NULL dclr e NULL beh_dff
Ada [e] [EARLY] beh_dac
.ends bbpd_beh

* combiner_beh: one half_cell-wide pulse per PH rising edge, ORed, into the 250 fF output node.
.subckt combiner_beh PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 VBN VBP VDD VSS CLKOUT
Xp1 PH1 p1 VBN VDD VSS pulse_beh
Xp2 PH2 p2 VBN VDD VSS pulse_beh
Xp3 PH3 p3 VBN VDD VSS pulse_beh
Xp4 PH4 p4 VBN VDD VSS pulse_beh
Xp5 PH5 p5 VBN VDD VSS pulse_beh
Xp6 PH6 p6 VBN VDD VSS pulse_beh
Xp7 PH7 p7 VBN VDD VSS pulse_beh
Xp8 PH8 p8 VBN VDD VSS pulse_beh
Bo o VSS V = v(VDD) * sel(v(p1)+v(p2)+v(p3)+v(p4)+v(p5)+v(p6)+v(p7)+v(p8))
Ro o CLKOUT 100                                       ; buffer output resistance
.ends combiner_beh
