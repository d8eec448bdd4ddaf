* strongarm: clocked StrongARM comparator with an SR latch on its outputs

.subckt strongarm inp inn clk outp outn vdd vss
* input filters against kickback
Rfp inp gp {200k*rscale} $ 20 ns with Cfp, five ref periods; a gate input, so no dc drop
Cfp gp 0 {0.1p*cscale} $ holds the gate; 0.1 pF keeps the branch on vctrl small (review L2)
Rfn inn gn {200k*rscale} $ equal to Rfp: both gates see one source impedance during the decision
Cfn gn 0 {0.1p*cscale} $ equal to Cfp
* clock buffer: clk -> clkb (high while evaluating) -> clkd; a 2+2-fin input on the ref net
Nck1p clkb clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on the ref line
Nck1n clkb clk vss vss nmos_lvt l=20n nfin=2 $ matches the pull-up
Nck2p clkd clkb vdd vdd pmos_lvt l=20n nfin=4 $ drives the tail (12 fins) and 4 resets (8 fins): fanout 2.5
Nck2n clkd clkb vss vss nmos_lvt l=20n nfin=4 $ sharp rising edge to start the reset
* tail: on while clkd is low (evaluation)
Nt tail clkd vdd vdd pmos_lvt l=20n nfin=12 $ half the pair's 24 fins: leaves headroom at cm 0.47 V; its offset is common mode
Nina1 dp gp tail vdd pmos_lvt l=20n nfin=1 m=24 $ 24 one-fin units a side: 10 mV*sqrt(2/24) = 2.9 mV sigma
Ninb1 dn gn tail vdd pmos_lvt l=20n nfin=1 m=24 $ 24 one-fin units a side: 10 mV*sqrt(2/24) = 2.9 mV sigma
* latch: PMOS from dp/dn, NMOS cross pair to vss; the inn side (dn) drives xn, which rises when inp > inn
Nlpa1 xp xn dp vdd pmos_lvt l=20n nfin=1 m=8 $ 8 units: 0.45 mV/mV, 10*0.45*sqrt(2/8) = 2.2 mV sigma (4 gave 3.2)
Nlpb1 xn xp dn vdd pmos_lvt l=20n nfin=1 m=8 $ 8 units: 0.45 mV/mV, 10*0.45*sqrt(2/8) = 2.2 mV sigma (4 gave 3.2)
Nlna1 xp xn vss vss nmos_lvt l=20n nfin=1 m=6 $ 6 units: 0.3 mV/mV, 10*0.3*sqrt(2/6) = 1.7 mV sigma
Nlnb1 xn xp vss vss nmos_lvt l=20n nfin=1 m=6 $ 6 units: 0.3 mV/mV, 10*0.3*sqrt(2/6) = 1.7 mV sigma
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
