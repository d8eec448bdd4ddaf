* strongarm: clocked StrongARM comparator with a NOR SR latch on its outputs
* Ports: inp inn clk outp outn vdd vss
* PMOS input pair and PMOS tail, for the window's low common mode: 0.24 to 0.47 V over corners
* (vlo and vhi at 5/14 and 9/14 of vdd), where an NMOS pair and its tail would have 0.24 V of gate
* drive to share. Evaluation is the inverse of clk: the PMOS tail is on while clk is low, so the
* falling edge of clk (ref, with the pump idle) starts the decision and clk high resets.
* outp = 1 when inp > inn, held by the SR latch through the reset phase until the next decision.
* Mismatch: 10 mV sigma of threshold per device instance whatever its size, so the pair and the
* latch are split into parallel one-fin instances. Input-referred sensitivity of the threshold
* to one side's instances (all shifted together), worst at ss and cm 0.24 V: pair 1.0, latch
* PMOS 0.45, latch NMOS 0.3 mV/mV; with 24, 8 and 6 instances a side the sigma is
* sqrt(2.9^2 + 2.2^2 + 1.7^2) = 4.0 mV, so 15 mV is 3.7 sigma.
.subckt strongarm inp inn clk outp outn vdd vss
* input filters, part of the block: the ladder taps are 19 kOhm, and with the pair's gates on
* them directly (first cut, 16-fin pair) each evaluation kicked a tap by 0.25 to 0.37 V at tt,
* a differential error in the decision itself. Each input is now isolated by R and held by C:
* the pair's kick (about 0.25 fC, equal and opposite at evaluation and reset) lands on C as a
* common-mode step of about 0.25 mV, and little of it passes R within the 4 ns period.
Rfp inp gp {20k*rscale} $ 20 ns with Cfp: five ref periods; a gate input, so no dc drop
Cfp gp 0 {1p*cscale} $ holds the gate: 0.25 fC over 1 pF, about 0.25 mV, the same on both sides
Rfn inn gn {20k*rscale} $ equal to Rfp: both gates see one source impedance during the decision
Cfn gn 0 {1p*cscale} $ equal to Cfp
* clock buffer: clk -> clkb (high while evaluating) -> clkd; a 2+2-fin input on the ref net
Nck1p clkb clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on the ref line
Nck1n clkb clk vss vss nmos_lvt l=20n nfin=2 $ matches the pull-up
Nck2p clkd clkb vdd vdd pmos_lvt l=20n nfin=4 $ drives the tail (12 fins) and 4 resets (8 fins): fanout 2.5
Nck2n clkd clkb vss vss nmos_lvt l=20n nfin=4 $ sharp rising edge to start the reset
* tail: on while clkd is low (evaluation)
Nt tail clkd vdd vdd pmos_lvt l=20n nfin=12 $ half the pair's 24 fins: leaves headroom at cm 0.47 V; its offset is common mode
Nina1 dp gp tail vdd pmos_lvt l=20n nfin=1 $ 24 one-fin instances a side: 10 mV*sqrt(2/24) = 2.9 mV sigma
Nina2 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina3 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina4 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina5 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina6 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina7 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina8 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina9 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina10 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina11 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina12 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina13 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina14 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina15 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina16 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina17 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina18 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina19 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina20 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina21 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina22 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina23 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Nina24 dp gp tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb1 dn gn tail vdd pmos_lvt l=20n nfin=1 $ 24 one-fin instances a side: 10 mV*sqrt(2/24) = 2.9 mV sigma
Ninb2 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb3 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb4 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb5 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb6 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb7 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb8 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb9 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb10 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb11 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb12 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb13 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb14 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb15 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb16 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb17 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb18 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb19 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb20 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb21 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb22 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb23 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
Ninb24 dn gn tail vdd pmos_lvt l=20n nfin=1 $ pair instance
* latch: PMOS from dp/dn, NMOS cross pair to vss; the inn side (dn) drives xn, which rises when inp > inn
Nlpa1 xp xn dp vdd pmos_lvt l=20n nfin=1 $ 8 instances: 0.45 mV/mV, 10*0.45*sqrt(2/8) = 2.2 mV sigma (4 gave 3.2)
Nlpa2 xp xn dp vdd pmos_lvt l=20n nfin=1 $ latch instance
Nlpa3 xp xn dp vdd pmos_lvt l=20n nfin=1 $ latch instance
Nlpa4 xp xn dp vdd pmos_lvt l=20n nfin=1 $ latch instance
Nlpa5 xp xn dp vdd pmos_lvt l=20n nfin=1 $ latch instance
Nlpa6 xp xn dp vdd pmos_lvt l=20n nfin=1 $ latch instance
Nlpa7 xp xn dp vdd pmos_lvt l=20n nfin=1 $ latch instance
Nlpa8 xp xn dp vdd pmos_lvt l=20n nfin=1 $ latch instance
Nlpb1 xn xp dn vdd pmos_lvt l=20n nfin=1 $ 8 instances: 0.45 mV/mV, 10*0.45*sqrt(2/8) = 2.2 mV sigma (4 gave 3.2)
Nlpb2 xn xp dn vdd pmos_lvt l=20n nfin=1 $ latch instance
Nlpb3 xn xp dn vdd pmos_lvt l=20n nfin=1 $ latch instance
Nlpb4 xn xp dn vdd pmos_lvt l=20n nfin=1 $ latch instance
Nlpb5 xn xp dn vdd pmos_lvt l=20n nfin=1 $ latch instance
Nlpb6 xn xp dn vdd pmos_lvt l=20n nfin=1 $ latch instance
Nlpb7 xn xp dn vdd pmos_lvt l=20n nfin=1 $ latch instance
Nlpb8 xn xp dn vdd pmos_lvt l=20n nfin=1 $ latch instance
Nlna1 xp xn vss vss nmos_lvt l=20n nfin=1 $ 6 instances: 0.3 mV/mV, 10*0.3*sqrt(2/6) = 1.7 mV sigma
Nlna2 xp xn vss vss nmos_lvt l=20n nfin=1 $ latch instance
Nlna3 xp xn vss vss nmos_lvt l=20n nfin=1 $ latch instance
Nlna4 xp xn vss vss nmos_lvt l=20n nfin=1 $ latch instance
Nlna5 xp xn vss vss nmos_lvt l=20n nfin=1 $ latch instance
Nlna6 xp xn vss vss nmos_lvt l=20n nfin=1 $ latch instance
Nlnb1 xn xp vss vss nmos_lvt l=20n nfin=1 $ 6 instances: 0.3 mV/mV, 10*0.3*sqrt(2/6) = 1.7 mV sigma
Nlnb2 xn xp vss vss nmos_lvt l=20n nfin=1 $ latch instance
Nlnb3 xn xp vss vss nmos_lvt l=20n nfin=1 $ latch instance
Nlnb4 xn xp vss vss nmos_lvt l=20n nfin=1 $ latch instance
Nlnb5 xn xp vss vss nmos_lvt l=20n nfin=1 $ latch instance
Nlnb6 xn xp vss vss nmos_lvt l=20n nfin=1 $ latch instance
* reset: clkd high pulls every internal node to vss
Nrdp dp clkd vss vss nmos_lvt l=20n nfin=2 $ empties dp well within the 2 ns reset phase; off while evaluating, no offset (measured 0)
Nrdn dn clkd vss vss nmos_lvt l=20n nfin=2 $ mirror of Nrdp
Nrxp xp clkd vss vss nmos_lvt l=20n nfin=2 $ clears xp so no decision carries over
Nrxn xn clkd vss vss nmos_lvt l=20n nfin=2 $ mirror of Nrxp
* SR latch of NOR gates: xn (inp > inn) sets outp, xp resets it; both low in reset: hold
* NOR: outp = nor(xp, outn)
Nsp1 s1 xp vdd vdd pmos_lvt l=20n nfin=2 $ series pull-up, 2 fins against the stack
Nsp2 outp outn s1 vdd pmos_lvt l=20n nfin=2 $ series pull-up
Nsn1 outp xp vss vss nmos_lvt l=20n nfin=1 $ reset pull-down
Nsn2 outp outn vss vss nmos_lvt l=20n nfin=1 $ hold pull-down
* NOR: outn = nor(xn, outp)
Nsp3 s2 xn vdd vdd pmos_lvt l=20n nfin=2 $ mirror of Nsp1
Nsp4 outn outp s2 vdd pmos_lvt l=20n nfin=2 $ mirror of Nsp2
Nsn3 outn xn vss vss nmos_lvt l=20n nfin=1 $ mirror of Nsn1
Nsn4 outn outp vss vss nmos_lvt l=20n nfin=1 $ mirror of Nsn2
* wire load on every net
Cw_gp gp 0 {cwire}
Cw_gn gn 0 {cwire}
Cw_clkb clkb 0 {cwire}
Cw_clkd clkd 0 {cwire}
Cw_tail tail 0 {cwire}
Cw_dp dp 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_xp xp 0 {cwire}
Cw_xn xn 0 {cwire}
Cw_s1 s1 0 {cwire}
Cw_s2 s2 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}
.ends strongarm
