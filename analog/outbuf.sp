* outbuf: clock output buffer into 20 fF

.subckt outbuf in out vdd vss
Np1 o1 in vdd vdd pmos_lvt l=20n nfin=2 $ input: 2+2 fins, least load on the ring's tap; drives stage 2 at fanout 2.75
Nn1 o1 in vss vss nmos_lvt l=20n nfin=2 $ input: equal to Np1; stage 1's slower rise is evened out by stage 2's ratio
Np2 o2 o1 vdd vdd pmos_lvt l=20n nfin=6 $ fanout 2.75 from stage 1
Nn2 o2 o1 vss vss nmos_lvt l=20n nfin=5 $ fanout 2.75 from stage 1
Np3 o3 o2 vdd vdd pmos_lvt l=20n nfin=18 $ fanout 2.9; a sharp gate edge for stage 4
Nn3 o3 o2 vss vss nmos_lvt l=20n nfin=14 $ fanout 2.9
Np4 out o3 vdd vdd pmos_lvt l=20n nfin=44 $ 23 fF at ss: 20 ps rise (36 fins gave 23.5 ps, 6 % margin)
Nn4 out o3 vss vss nmos_lvt l=20n nfin=34 $ 23 fF at ss: 19 ps fall
Cw_o1 o1 0 {cwire}
Cw_o2 o2 0 {cwire}
Cw_o3 o3 0 {cwire}
Cw_out out 0 {cwire}
.ends outbuf
