* count: divide by 8, 10 or 12 on the half-rate clock

* count_dff: positive-edge TSPC flip-flop, q = d sampled on the rising edge of ck,
* rst (with ck high) forces q = 0. Used only by count.
.subckt count_dff d ck q rst vdd vss
* stage 1, p-latch: 1 fin each; the counter clock is at most 8 GHz (ff), half the ring rate
Nmp1 a d vdd vdd pmos_lvt l=20n nfin=1
Nmp2 x ck a vdd pmos_lvt l=20n nfin=1
Nmn1 x d vss vss nmos_lvt l=20n nfin=1
* stage 2, precharge 1 fin; evaluate stack 4 fins: when the stage holds z = 1 and x = 1, y must
* fall before the n-latch's stack pulls z down; at 2 fins z drooped to 0.36 V at ss (half of vdd
* is 0.33 V), at 4 fins to 0.45 V
Nmp3 y ck vdd vdd pmos_lvt l=20n nfin=1
Nmn2 y x b vss nmos_lvt l=20n nfin=4
Nmn3 b ck vss vss nmos_lvt l=20n nfin=4
* reset: 1 fin beside Nmn2; the counter clock is held high in reset, so y is held low statically
Nmnr y rst b vss nmos_lvt l=20n nfin=1
* stage 3, n-latch: 1-fin pull-down stack, the weakest that is allowed, against the 4-fin
* evaluate stack (see above); 1-fin pull-up
Nmp4 z y vdd vdd pmos_lvt l=20n nfin=1
* clock device next to z: with ck low z is cut off from the inner node and keeps its level (with
* the inner node at z's side, z held 0.47 V of 0.7 V at tt: charge shared with that node's wire)
Nmn5 z ck c vss nmos_lvt l=20n nfin=1
Nmn4 c y vss vss nmos_lvt l=20n nfin=1
* output inverter, 1 fin: restores z; drives the next stage (2 fins) and, from stages 4 to 6,
* one AOI input (6 fins)
Nmp6 q z vdd vdd pmos_lvt l=20n nfin=1
Nmn6 q z vss vss nmos_lvt l=20n nfin=1
Cw_a a 0 {cwire}
Cw_x x 0 {cwire}
Cw_y y 0 {cwire}
Cw_b b 0 {cwire}
Cw_z z 0 {cwire}
Cw_c c 0 {cwire}
Cw_q q 0 {cwire}
.ends count_dff

.subckt count in nsel0 nsel1 rst div vdd vss
* reset buffers. rstb, 2 fins: drives the start latch (2 fins), the output gate (5) and the
* rsti inverter (4)
Nmp_r1 rstb rst vdd vdd pmos_lvt l=20n nfin=2
Nmn_r1 rstb rst vss vss nmos_lvt l=20n nfin=2
* rsti, 2 fins: the six 1-fin reset devices plus wire
Nmp_r2 rsti rstb vdd vdd pmos_lvt l=20n nfin=2
Nmn_r2 rsti rstb vss vss nmos_lvt l=20n nfin=2
* tap decode (static; nsel is quasi-static): s4 = nor(nsel0, nsel1), s5 = nsel0 and not nsel1,
* s6 = nsel1; all 1 fin
Nmp_d0 nsel0b nsel0 vdd vdd pmos_lvt l=20n nfin=1
Nmn_d0 nsel0b nsel0 vss vss nmos_lvt l=20n nfin=1
Nmp_d1 d1 nsel0 vdd vdd pmos_lvt l=20n nfin=1
Nmp_d2 s4 nsel1 d1 vdd pmos_lvt l=20n nfin=1
Nmn_d1 s4 nsel0 vss vss nmos_lvt l=20n nfin=1
Nmn_d2 s4 nsel1 vss vss nmos_lvt l=20n nfin=1
Nmp_d3 d2 nsel0b vdd vdd pmos_lvt l=20n nfin=1
Nmp_d4 s5 nsel1 d2 vdd pmos_lvt l=20n nfin=1
Nmn_d3 s5 nsel0b vss vss nmos_lvt l=20n nfin=1
Nmn_d4 s5 nsel1 vss vss nmos_lvt l=20n nfin=1
* s6 = nsel1 buffered twice so the input pin sees one 1-fin gate
Nmp_d5 nsel1b nsel1 vdd vdd pmos_lvt l=20n nfin=1
Nmn_d5 nsel1b nsel1 vss vss nmos_lvt l=20n nfin=1
Nmp_d6 s6 nsel1b vdd vdd pmos_lvt l=20n nfin=1
Nmn_d6 s6 nsel1b vss vss nmos_lvt l=20n nfin=1
* the six stages of the twisted ring
X1 tb in q1 rsti vdd vss count_dff
X2 q1 in q2 rsti vdd vss count_dff
X3 q2 in q3 rsti vdd vss count_dff
X4 q3 in q4 rsti vdd vss count_dff
X5 q4 in q5 rsti vdd vss count_dff
X6 q5 in q6 rsti vdd vss count_dff
* feedback AOI222: tb = not (q4 s4 + q5 s5 + q6 s6), the only gate in the loop
* pull-down: three 2-high stacks, 2 fins each (the loop's falling edge at ss)
Nmn_a1 tb q4 e4 vss nmos_lvt l=20n nfin=2
Nmn_a2 e4 s4 vss vss nmos_lvt l=20n nfin=2
Nmn_a3 tb q5 e5 vss nmos_lvt l=20n nfin=2
Nmn_a4 e5 s5 vss vss nmos_lvt l=20n nfin=2
Nmn_a5 tb q6 e6 vss nmos_lvt l=20n nfin=2
Nmn_a6 e6 s6 vss vss nmos_lvt l=20n nfin=2
* pull-up: three groups in series, 4 fins each. Tap 4 (N = 16) charges both inner nodes through
* the whole stack and is the slowest loop: at 2 fins it counted to 21 GHz in at ss and failed at
* 16.1 GHz at ss with the wire load doubled; at 4 fins it counts at 23 GHz and at 16.1 GHz
* doubled
Nmp_a1 g1 q4 vdd vdd pmos_lvt l=20n nfin=4
Nmp_a2 g1 s4 vdd vdd pmos_lvt l=20n nfin=4
Nmp_a3 g2 q5 g1 vdd pmos_lvt l=20n nfin=4
Nmp_a4 g2 s5 g1 vdd pmos_lvt l=20n nfin=4
Nmp_a5 tb q6 g2 vdd pmos_lvt l=20n nfin=4
Nmp_a6 tb s6 g2 vdd pmos_lvt l=20n nfin=4
* start latch (NAND SR): f = nand(tb, fb), fb = nand(rstb, f); rst clears f, the first fall of
* tb sets it; 1 fin each, off the loop
Nmp_f1 f tb vdd vdd pmos_lvt l=20n nfin=1
Nmp_f2 f fb vdd vdd pmos_lvt l=20n nfin=1
Nmn_f1 f tb h1 vss nmos_lvt l=20n nfin=1
Nmn_f2 h1 fb vss vss nmos_lvt l=20n nfin=1
Nmp_f3 fb rstb vdd vdd pmos_lvt l=20n nfin=1
Nmp_f4 fb f vdd vdd pmos_lvt l=20n nfin=1
Nmn_f3 fb rstb h2 vss nmos_lvt l=20n nfin=1
Nmn_f4 h2 f vss vss nmos_lvt l=20n nfin=1
* output: divn = nand(tb, f, rstb). f rises only after tb has fallen, so no glitch at clock M;
* rstb holds div low from the moment rst rises, before the reset reaches tb (without it, a reset
* raised while tb is low let tb rise one gate ahead of f falling: a 0.23 V runt on div at tt).
* pull-up 2 fins each; pull-down 3-high stack at 3 fins each to match
Nmp_o1 divn tb vdd vdd pmos_lvt l=20n nfin=2
Nmp_o2 divn f vdd vdd pmos_lvt l=20n nfin=2
Nmp_o4 divn rstb vdd vdd pmos_lvt l=20n nfin=2
Nmn_o1 divn tb h3 vss nmos_lvt l=20n nfin=3
Nmn_o2 h3 f h4 vss nmos_lvt l=20n nfin=3
Nmn_o4 h4 rstb vss vss nmos_lvt l=20n nfin=3
* div driver, 4 fins: the PFD's 4-fin clock input, the logic's 2-fin div_clk input and wire
Nmp_o3 div divn vdd vdd pmos_lvt l=20n nfin=4
Nmn_o3 div divn vss vss nmos_lvt l=20n nfin=4
Cw_rstb rstb 0 {cwire}
Cw_rsti rsti 0 {cwire}
Cw_nsel0b nsel0b 0 {cwire}
Cw_nsel1b nsel1b 0 {cwire}
Cw_d1 d1 0 {cwire}
Cw_d2 d2 0 {cwire}
Cw_s4 s4 0 {cwire}
Cw_s5 s5 0 {cwire}
Cw_s6 s6 0 {cwire}
Cw_tb tb 0 {cwire}
Cw_e4 e4 0 {cwire}
Cw_e5 e5 0 {cwire}
Cw_e6 e6 0 {cwire}
Cw_g1 g1 0 {cwire}
Cw_g2 g2 0 {cwire}
Cw_f f 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_h1 h1 0 {cwire}
Cw_h2 h2 0 {cwire}
Cw_h3 h3 0 {cwire}
Cw_h4 h4 0 {cwire}
Cw_divn divn 0 {cwire}
Cw_div div 0 {cwire}
.ends count
