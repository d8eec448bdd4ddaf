* pfd: tri-state phase-frequency detector with lock-detect taps

.subckt pfd ref div rst up upb dn dnb lk lkd vdd vss

* ---------------------------------------------------------------- ref flip-flop (U)
* ckbu = NOT ref: only re-arms x once ref is low, off the critical path: minimum size
Nu1p ckbu ref vdd vdd pmos_lvt l=20n nfin=1
Nu1n ckbu ref vss vss nmos_lvt l=20n nfin=1
* xu = NOR3(rr, rst, xbu): pull-up stack only re-arms (ns of time): 2 fins each
Nu2p1 xu1 rr vdd vdd pmos_lvt l=20n nfin=2
Nu2p2 xu2 rst xu1 vdd pmos_lvt l=20n nfin=2
Nu2p3 xu xbu xu2 vdd pmos_lvt l=20n nfin=2
* rr discharges xu: 3 fins, first edge of the reset path
Nu2n1 xu rr vss vss nmos_lvt l=20n nfin=3
* rst and the hold feedback are static: minimum size
Nu2n2 xu rst vss vss nmos_lvt l=20n nfin=1
Nu2n3 xu xbu vss vss nmos_lvt l=20n nfin=1
* xbu = NOR2(xu, ckbu): holds xu low while ref stays high after a reset: minimum size
Nu3p1 xbu1 ckbu vdd vdd pmos_lvt l=20n nfin=1
Nu3p2 xbu xu xbu1 vdd pmos_lvt l=20n nfin=1
Nu3n1 xbu xu vss vss nmos_lvt l=20n nfin=1
Nu3n2 xbu ckbu vss vss nmos_lvt l=20n nfin=1
* yu = NAND2(xu, ref): 6-fin stack pulls yu down on the ref edge (clock path), ref device
* next to the output as the late input; 6 fins settle yu and bu before a reset comes 15 ps
* later (a 4-fin stack left 2.7 ps more pulse on the earlier output: a gain step near zero);
* 4-fin pull-up by xu is the reset path
Nu4n1 yu ref yu1 vss nmos_lvt l=20n nfin=6
Nu4n2 yu1 xu vss vss nmos_lvt l=20n nfin=6
Nu4p1 yu xu vdd vdd pmos_lvt l=20n nfin=4
* ref pull-up only restores yu while xu is low: minimum size
Nu4p2 yu ref vdd vdd pmos_lvt l=20n nfin=1
* au = NOT yu: 3 fins, fan-out 2 into the output inverter and the dummy load below
Nu5p au yu vdd vdd pmos_lvt l=20n nfin=3
Nu5n au yu vss vss nmos_lvt l=20n nfin=3
* bu = yu through an always-on gate: 2 fins each matches au's inverter delay
Nu6n yu vdd bu vss nmos_lvt l=20n nfin=2
Nu6p yu vss bu vdd pmos_lvt l=20n nfin=2
* output inverters: 6 fins drive the pump's four 4-fin switch gates (fan-out about 5)
Nu7p upb au vdd vdd pmos_lvt l=20n nfin=6
Nu7n upb au vss vss nmos_lvt l=20n nfin=6
Nu8p up bu vdd vdd pmos_lvt l=20n nfin=6
Nu8n up bu vss vss nmos_lvt l=20n nfin=6
* dummy inverter on au equal to the rr NOR2 and lk NAND2 inputs on bu (4 + 6 fins)
Nu9n dm_au au vss vss nmos_lvt l=20n nfin=4
Nu9p dm_au au vdd vdd pmos_lvt l=20n nfin=6

* ---------------------------------------------------------------- div flip-flop (D), same sizes
* ckbd = NOT div, as ckbu: minimum size
Nd1p ckbd div vdd vdd pmos_lvt l=20n nfin=1
Nd1n ckbd div vss vss nmos_lvt l=20n nfin=1
* xd = NOR3(rr, rst, xbd), as xu: 2-fin re-arming stack, 3-fin rr pull-down, 1-fin static inputs
Nd2p1 xd1 rr vdd vdd pmos_lvt l=20n nfin=2
Nd2p2 xd2 rst xd1 vdd pmos_lvt l=20n nfin=2
Nd2p3 xd xbd xd2 vdd pmos_lvt l=20n nfin=2
Nd2n1 xd rr vss vss nmos_lvt l=20n nfin=3
Nd2n2 xd rst vss vss nmos_lvt l=20n nfin=1
Nd2n3 xd xbd vss vss nmos_lvt l=20n nfin=1
* xbd = NOR2(xd, ckbd), as xbu: minimum size
Nd3p1 xbd1 ckbd vdd vdd pmos_lvt l=20n nfin=1
Nd3p2 xbd xd xbd1 vdd pmos_lvt l=20n nfin=1
Nd3n1 xbd xd vss vss nmos_lvt l=20n nfin=1
Nd3n2 xbd ckbd vss vss nmos_lvt l=20n nfin=1
* yd = NAND2(xd, div), as yu: 6-fin clock stack, 4-fin reset pull-up, 1-fin restore
Nd4n1 yd div yd1 vss nmos_lvt l=20n nfin=6
Nd4n2 yd1 xd vss vss nmos_lvt l=20n nfin=6
Nd4p1 yd xd vdd vdd pmos_lvt l=20n nfin=4
Nd4p2 yd div vdd vdd pmos_lvt l=20n nfin=1
* ad = NOT yd, as au: 3 fins
Nd5p ad yd vdd vdd pmos_lvt l=20n nfin=3
Nd5n ad yd vss vss nmos_lvt l=20n nfin=3
* bd = yd through the always-on gate, as bu: 2 fins
Nd6n yd vdd bd vss nmos_lvt l=20n nfin=2
Nd6p yd vss bd vdd pmos_lvt l=20n nfin=2
* output inverters, as up/upb: 6 fins into the pump gates
Nd7p dnb ad vdd vdd pmos_lvt l=20n nfin=6
Nd7n dnb ad vss vss nmos_lvt l=20n nfin=6
Nd8p dn bd vdd vdd pmos_lvt l=20n nfin=6
Nd8n dn bd vss vss nmos_lvt l=20n nfin=6
* dummy inverter on ad, as on au: 4 + 6 fins
Nd9n dm_ad ad vss vss nmos_lvt l=20n nfin=4
Nd9p dm_ad ad vdd vdd pmos_lvt l=20n nfin=6

* ---------------------------------------------------------------- reset: rr = NOR2(bu, bd) = up AND dn
* series pull-up rises rr into both NOR3 inputs (10 fins of gate): 4 fins each
Nr1p1 rr1 bu vdd vdd pmos_lvt l=20n nfin=4
Nr1p2 rr bd rr1 vdd pmos_lvt l=20n nfin=4
* pull-downs end the reset once either b has risen: 2 fins
Nr1n1 rr bu vss vss nmos_lvt l=20n nfin=2
Nr1n2 rr bd vss vss nmos_lvt l=20n nfin=2

* ---------------------------------------------------------------- lk = NAND2(bu, bd) = up OR dn
* 2 fins: drives the sampler's input gate and the replica's inverter
Nk1n1 lk bu lk1 vss nmos_lvt l=20n nfin=2
Nk1n2 lk1 bd vss vss nmos_lvt l=20n nfin=2
Nk1p1 lk bu vdd vdd pmos_lvt l=20n nfin=2
Nk1p2 lk bd vdd vdd pmos_lvt l=20n nfin=2

* ---------------------------------------------------------------- lkd: replica of the reset path + delta
* pk = NOT lk: turns lk's rising edge into b's falling edge for the replica (first of the
* five delay inverters); 2 fins
Np0p pk lk vdd vdd pmos_lvt l=20n nfin=2
Np0n pk lk vss vss nmos_lvt l=20n nfin=2
* replica rr NOR2 (second input tied low), same sizes
Np1p1 pr1 pk vdd vdd pmos_lvt l=20n nfin=4
Np1p2 pr vss pr1 vdd pmos_lvt l=20n nfin=4
Np1n1 pr pk vss vss nmos_lvt l=20n nfin=2
* replica NOR3 (other inputs tied low), same sizes as xu's
Np2p1 px1 pr vdd vdd pmos_lvt l=20n nfin=2
Np2p2 px2 vss px1 vdd pmos_lvt l=20n nfin=2
Np2p3 px vss px2 vdd pmos_lvt l=20n nfin=2
Np2n1 px pr vss vss nmos_lvt l=20n nfin=3
* dummy inverter: rr drives two NOR3 inputs, pr one real and this one
Np2dn dm_pr pr vss vss nmos_lvt l=20n nfin=3
Np2dp dm_pr pr vdd vdd pmos_lvt l=20n nfin=2
* replica NAND2 (clock input tied high), same sizes as yu's
Np3n1 py vdd py1 vss nmos_lvt l=20n nfin=6
Np3n2 py1 px vss vss nmos_lvt l=20n nfin=6
Np3p1 py px vdd vdd pmos_lvt l=20n nfin=4
* dummy inverter equal to the xb NOR2 input on xu
Np3dn dm_px px vss vss nmos_lvt l=20n nfin=1
Np3dp dm_px px vdd vdd pmos_lvt l=20n nfin=1
* dummy inverter equal to au's inverter on yu
Np4dn dm_py py vss vss nmos_lvt l=20n nfin=3
Np4dp dm_py py vdd vdd pmos_lvt l=20n nfin=3
* replica transmission gate, same size
Np5n py vdd pb vss nmos_lvt l=20n nfin=2
Np5p py vss pb vdd pmos_lvt l=20n nfin=2
* dummy inverter equal to bu's load: output inverter (6 + 6) and the NOR2/NAND2 inputs (4 + 6)
Np5dn dm_pb pb vss vss nmos_lvt l=20n nfin=10
Np5dp dm_pb pb vdd vdd pmos_lvt l=20n nfin=12
* delta: four inverters, 1 fin each into a fan-out-2/3 load (about 6 ps a stage at tt); with
* pk and the sampler's aperture they set the lock threshold near 30 ps at tt
Nq1p q1 pb vdd vdd pmos_lvt l=20n nfin=1
Nq1n q1 pb vss vss nmos_lvt l=20n nfin=1
Nq1dn dm_q1 q1 vss vss nmos_lvt l=20n nfin=2
Nq1dp dm_q1 q1 vdd vdd pmos_lvt l=20n nfin=2
Nq2p q2 q1 vdd vdd pmos_lvt l=20n nfin=1
Nq2n q2 q1 vss vss nmos_lvt l=20n nfin=1
Nq2dn dm_q2 q2 vss vss nmos_lvt l=20n nfin=2
Nq2dp dm_q2 q2 vdd vdd pmos_lvt l=20n nfin=2
Nq3p q3 q2 vdd vdd pmos_lvt l=20n nfin=1
Nq3n q3 q2 vss vss nmos_lvt l=20n nfin=1
Nq3dn dm_q3 q3 vss vss nmos_lvt l=20n nfin=1
Nq3dp dm_q3 q3 vdd vdd pmos_lvt l=20n nfin=1
* lkd driver: 2 fins into the sampler's clock buffer
Nq4p lkd q3 vdd vdd pmos_lvt l=20n nfin=2
Nq4n lkd q3 vss vss nmos_lvt l=20n nfin=2

* ---------------------------------------------------------------- wire loads
Cw_ckbu ckbu 0 {cwire}
Cw_xu1 xu1 0 {cwire}
Cw_xu2 xu2 0 {cwire}
Cw_xu xu 0 {cwire}
Cw_xbu1 xbu1 0 {cwire}
Cw_xbu xbu 0 {cwire}
Cw_yu1 yu1 0 {cwire}
Cw_yu yu 0 {cwire}
Cw_au au 0 {cwire}
Cw_bu bu 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dm_au dm_au 0 {cwire}
Cw_ckbd ckbd 0 {cwire}
Cw_xd1 xd1 0 {cwire}
Cw_xd2 xd2 0 {cwire}
Cw_xd xd 0 {cwire}
Cw_xbd1 xbd1 0 {cwire}
Cw_xbd xbd 0 {cwire}
Cw_yd1 yd1 0 {cwire}
Cw_yd yd 0 {cwire}
Cw_ad ad 0 {cwire}
Cw_bd bd 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_dm_ad dm_ad 0 {cwire}
Cw_rr1 rr1 0 {cwire}
Cw_rr rr 0 {cwire}
Cw_lk1 lk1 0 {cwire}
Cw_lk lk 0 {cwire}
Cw_pk pk 0 {cwire}
Cw_pr1 pr1 0 {cwire}
Cw_pr pr 0 {cwire}
Cw_px1 px1 0 {cwire}
Cw_px2 px2 0 {cwire}
Cw_px px 0 {cwire}
Cw_dm_pr dm_pr 0 {cwire}
Cw_py1 py1 0 {cwire}
Cw_py py 0 {cwire}
Cw_dm_px dm_px 0 {cwire}
Cw_dm_py dm_py 0 {cwire}
Cw_pb pb 0 {cwire}
Cw_dm_pb dm_pb 0 {cwire}
Cw_q1 q1 0 {cwire}
Cw_dm_q1 dm_q1 0 {cwire}
Cw_q2 q2 0 {cwire}
Cw_dm_q2 dm_q2 0 {cwire}
Cw_q3 q3 0 {cwire}
Cw_dm_q3 dm_q3 0 {cwire}
Cw_lkd lkd 0 {cwire}
.ends pfd
