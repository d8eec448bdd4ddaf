* sampler: lock sampler with a metastability latch

.subckt sampler d clk q vdd vss

* ---------------------------------------------------------------- local clock
* ckb = NOT clk, ck = NOT ckb: one-fin inverters, each drives three 1-fin gate pairs
Nc1p ckb clk vdd vdd pmos_lvt l=20n nfin=1
Nc1n ckb clk vss vss nmos_lvt l=20n nfin=1
Nc2p ck ckb vdd vdd pmos_lvt l=20n nfin=1
Nc2n ck ckb vss vss nmos_lvt l=20n nfin=1

* ---------------------------------------------------------------- master (transparent, clk low)
* input gate: 1 fin each, the only load on lk
Nm1n d ckb m vss nmos_lvt l=20n nfin=1
Nm1p d ck m vdd pmos_lvt l=20n nfin=1
* mb = NOT m: 1 fin
Nm2p mb m vdd vdd pmos_lvt l=20n nfin=1
Nm2n mb m vss vss nmos_lvt l=20n nfin=1
* clocked feedback mb -> m, on while clk is high: minimum size, only holds
Nm3p1 m3p mb vdd vdd pmos_lvt l=20n nfin=1
Nm3p2 m ckb m3p vdd pmos_lvt l=20n nfin=1
Nm3n2 m ck m3n vss nmos_lvt l=20n nfin=1
Nm3n1 m3n mb vss vss nmos_lvt l=20n nfin=1

* ---------------------------------------------------------------- slave (transparent, clk high)
Ns1n mb ck s vss nmos_lvt l=20n nfin=1
Ns1p mb ckb s vdd pmos_lvt l=20n nfin=1
* sb = NOT s (= d captured): 1 fin
Ns2p sb s vdd vdd pmos_lvt l=20n nfin=1
Ns2n sb s vss vss nmos_lvt l=20n nfin=1
* clocked feedback sb -> s, on while clk is low: the regenerating loop after capture
Ns3p1 s3p sb vdd vdd pmos_lvt l=20n nfin=1
Ns3p2 s ck s3p vdd pmos_lvt l=20n nfin=1
Ns3n2 s ckb s3n vss nmos_lvt l=20n nfin=1
Ns3n1 s3n sb vss vss nmos_lvt l=20n nfin=1

* ---------------------------------------------------------------- metastability latch (transparent, clk low)
Nl1n sb ckb l vss nmos_lvt l=20n nfin=1
Nl1p sb ck l vdd vdd pmos_lvt l=20n nfin=1
* lb = NOT l: 1 fin
Nl2p lb l vdd vdd pmos_lvt l=20n nfin=1
Nl2n lb l vss vss nmos_lvt l=20n nfin=1
* clocked feedback lb -> l, on while clk is high: holds q through the next capture
Nl3p1 l3p lb vdd vdd pmos_lvt l=20n nfin=1
Nl3p2 l ckb l3p vdd pmos_lvt l=20n nfin=1
Nl3n2 l ck l3n vss nmos_lvt l=20n nfin=1
Nl3n1 l3n lb vss vss nmos_lvt l=20n nfin=1
* q = NOT lb: 2 fins drive the logic's 2-fin input
Nl4p q lb vdd vdd pmos_lvt l=20n nfin=2
Nl4n q lb vss vss nmos_lvt l=20n nfin=2

* ---------------------------------------------------------------- wire loads
Cw_ckb ckb 0 {cwire}
Cw_ck ck 0 {cwire}
Cw_m m 0 {cwire}
Cw_mb mb 0 {cwire}
Cw_m3p m3p 0 {cwire}
Cw_m3n m3n 0 {cwire}
Cw_s s 0 {cwire}
Cw_sb sb 0 {cwire}
Cw_s3p s3p 0 {cwire}
Cw_s3n s3n 0 {cwire}
Cw_l l 0 {cwire}
Cw_lb lb 0 {cwire}
Cw_l3p l3p 0 {cwire}
Cw_l3n l3n 0 {cwire}
Cw_q q 0 {cwire}
.ends sampler
