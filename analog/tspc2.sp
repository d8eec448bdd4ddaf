* tspc2: TSPC divide-by-two on the ring's tap

.subckt tspc2 in out rst vdd vss
* Sizes: every device of the flip-flop is 1 fin. The clock input is then 4 fins (Nmp2, Nmp3,
* Nmn3, Nmn5), the least load on the ring's tap; with these sizes tspc2 and count still count
* correctly at 23 GHz at ss (110 C, 0.665 V), over twice the 9.2 GHz they must reach there.
* stage 1, p-latch, transparent while in is low: x = not z
* 1 fin: x settles within the low half-period at 23 GHz, ss
Nmp1 a z vdd vdd pmos_lvt l=20n nfin=1
* clock device of stage 1, 1 fin: part of the 4-fin clock load
Nmp2 x in a vdd pmos_lvt l=20n nfin=1
* pull-down of x, 1 fin: stronger than the 2-high PMOS stack already
Nmn1 x z vss vss nmos_lvt l=20n nfin=1
* stage 2, precharged while in is low, evaluates y = not x on the rising edge
* precharge device, 1 fin: restores y within the low half-period at 23 GHz, ss
Nmp3 y in vdd vdd pmos_lvt l=20n nfin=1
* evaluate stack, 1 fin each: the critical edge, y falls before the n-latch resolves (the toggle
* never asks z to hold 1 with y falling, so no droop race)
Nmn2 y x b vss nmos_lvt l=20n nfin=1
Nmn3 b in vss vss nmos_lvt l=20n nfin=1
* reset: 1 fin in parallel with Nmn2, pulls y low at each clock high while rst is high
Nmnr y rst b vss nmos_lvt l=20n nfin=1
* stage 3, n-latch, transparent while in is high: z = not y
* pull-up 1 fin: z rises and reaches stage 1 within the high half-period
Nmp4 z y vdd vdd pmos_lvt l=20n nfin=1
* pull-down stack 1 fin each; the clock device sits next to z, so with the clock low z is cut
* off from the stack's inner node and keeps its full level (the other order shares z's charge
* with the inner node's wire: 0.47 V of 0.7 V at tt in the counter's flip-flop)
Nmn5 z in c vss nmos_lvt l=20n nfin=1
Nmn4 c y vss vss nmos_lvt l=20n nfin=1
* output buffer: 2-fin first inverter, a light load on the dynamic node z
Nmp6 zb z vdd vdd pmos_lvt l=20n nfin=2
Nmn6 zb z vss vss nmos_lvt l=20n nfin=2
* 8-fin driver, fan-out 4 on the first inverter: drives the counter's six clock inputs (42 fins,
* about 2 fF with wire at 0.046 fF a fin); at 4 fins its 20-80 % rise was 15 ps at ss, at 8 fins
* 8 ps
Nmp7 out zb vdd vdd pmos_lvt l=20n nfin=8
Nmn7 out zb vss vss nmos_lvt l=20n nfin=8
* wire loads on every net of the block (out is loaded here, its driver is here)
Cw_a a 0 {cwire}
Cw_x x 0 {cwire}
Cw_y y 0 {cwire}
Cw_b b 0 {cwire}
Cw_z z 0 {cwire}
Cw_c c 0 {cwire}
Cw_zb zb 0 {cwire}
Cw_out out 0 {cwire}
.ends tspc2
