* ring: three-stage current-fed inverter ring with a 4-bit capacitor band bank

.subckt ring vring band0 band1 band2 band3 out vdd vss
* stage 1: n1 -> n2; two 20 nm devices in series for flicker, 600 fins for ~2 mA at Vring ~0.46 V
Np1a p1 n1 vring vdd pmos_lvt l=20n nfin=600
Np1b n2 n1 p1 vdd pmos_lvt l=20n nfin=600
Nn1b n2 n1 m1 vss nmos_lvt l=20n nfin=600
Nn1a m1 n1 vss vss nmos_lvt l=20n nfin=600
* fixed load: with the devices' own ~125 fF sets code 15 at ~8 GHz (tt, vmid)
C0_1 n1 vss {61f*cscale}
* bank of node n1: 2^k x Cu through 15 x 2^k fins (Ron x Cu constant over bits)
Cb10 n1 b10 {31f*cscale}
Ns10 b10 g0 vss vss nmos_lvt l=20n nfin=15
Cb11 n1 b11 {62f*cscale}
Ns11 b11 g1 vss vss nmos_lvt l=20n nfin=30
Cb12 n1 b12 {124f*cscale}
Ns12 b12 g2 vss vss nmos_lvt l=20n nfin=60
Cb13 n1 b13 {248f*cscale}
Ns13 b13 g3 vss vss nmos_lvt l=20n nfin=120
* keepers: each off plate held at vss through R, R*Cb = 2.9 ns for every bit (2.1 ns at ff,
* 3.8 ns at ss). The plate stays where its switch left it, so a start or a band switch moves
* no charge onto the ring node. R*Cb spans 6 or more ring periods (band 0 at vlo), so the off
* plate still follows its node and the capacitor is out of the ring. Never a low resistance here:
* the plate would be an AC ground and its capacitor would stay in at every code.
Rk10 b10 vss {93.6k*rscale}
Rk11 b11 vss {46.8k*rscale}
Rk12 b12 vss {23.4k*rscale}
Rk13 b13 vss {11.7k*rscale}
* stage 2: n2 -> n3; two 20 nm devices in series for flicker, 600 fins for ~2 mA at Vring ~0.46 V
Np2a p2 n2 vring vdd pmos_lvt l=20n nfin=600
Np2b n3 n2 p2 vdd pmos_lvt l=20n nfin=600
Nn2b n3 n2 m2 vss nmos_lvt l=20n nfin=600
Nn2a m2 n2 vss vss nmos_lvt l=20n nfin=600
* fixed load: with the devices' own ~125 fF sets code 15 at ~8 GHz (tt, vmid)
C0_2 n2 vss {61f*cscale}
* bank of node n2: 2^k x Cu through 15 x 2^k fins (Ron x Cu constant over bits)
Cb20 n2 b20 {31f*cscale}
Ns20 b20 g0 vss vss nmos_lvt l=20n nfin=15
Cb21 n2 b21 {62f*cscale}
Ns21 b21 g1 vss vss nmos_lvt l=20n nfin=30
Cb22 n2 b22 {124f*cscale}
Ns22 b22 g2 vss vss nmos_lvt l=20n nfin=60
Cb23 n2 b23 {248f*cscale}
Ns23 b23 g3 vss vss nmos_lvt l=20n nfin=120
* keepers, as at n1
Rk20 b20 vss {93.6k*rscale}
Rk21 b21 vss {46.8k*rscale}
Rk22 b22 vss {23.4k*rscale}
Rk23 b23 vss {11.7k*rscale}
* stage 3: n3 -> n1; two 20 nm devices in series for flicker, 600 fins for ~2 mA at Vring ~0.46 V
Np3a p3 n3 vring vdd pmos_lvt l=20n nfin=600
Np3b n1 n3 p3 vdd pmos_lvt l=20n nfin=600
Nn3b n1 n3 m3 vss nmos_lvt l=20n nfin=600
Nn3a m3 n3 vss vss nmos_lvt l=20n nfin=600
* fixed load: with the devices' own ~125 fF sets code 15 at ~8 GHz (tt, vmid)
C0_3 n3 vss {61f*cscale}
* bank of node n3: 2^k x Cu through 15 x 2^k fins (Ron x Cu constant over bits)
Cb30 n3 b30 {31f*cscale}
Ns30 b30 g0 vss vss nmos_lvt l=20n nfin=15
Cb31 n3 b31 {62f*cscale}
Ns31 b31 g1 vss vss nmos_lvt l=20n nfin=30
Cb32 n3 b32 {124f*cscale}
Ns32 b32 g2 vss vss nmos_lvt l=20n nfin=60
Cb33 n3 b33 {248f*cscale}
Ns33 b33 g3 vss vss nmos_lvt l=20n nfin=120
* keepers, as at n1
Rk30 b30 vss {93.6k*rscale}
Rk31 b31 vss {46.8k*rscale}
Rk32 b32 vss {23.4k*rscale}
Rk33 b33 vss {11.7k*rscale}
* bit drivers: equal inverters, 40 fins: bit 3's 3 x 120 fins of switch gate lag bit 0's 3 x 15
* by ~6 ps at tt
Nbp0 g0 band0 vdd vdd pmos_lvt l=20n nfin=40
Nbn0 g0 band0 vss vss nmos_lvt l=20n nfin=40
Nbp1 g1 band1 vdd vdd pmos_lvt l=20n nfin=40
Nbn1 g1 band1 vss vss nmos_lvt l=20n nfin=40
Nbp2 g2 band2 vdd vdd pmos_lvt l=20n nfin=40
Nbn2 g2 band2 vss vss nmos_lvt l=20n nfin=40
Nbp3 g3 band3 vdd vdd pmos_lvt l=20n nfin=40
Nbn3 g3 band3 vss vss nmos_lvt l=20n nfin=40
* supply decoupling of the current-fed ring: holds vring within a cycle; pole with the ring's
* ~80 ohm at ~1 GHz, far above the loop bandwidth
Cvr vring vss {2p*cscale}
* tap: AC coupling and self-biased first inverter (4 fins: ~0.6 fF on n3, negligible against
* the node's ~190..640 fF); high-pass corner 0.3 GHz, well under the lowest frequency
* (1.5 GHz: band 0, vlo, ss, -20 C)
Cc n3 t1 {10f*cscale}
Rfb t1 t2 {50k*rscale}
Nt1p t2 t1 vdd vdd pmos_lvt l=20n nfin=4
Nt1n t2 t1 vss vss nmos_lvt l=20n nfin=4
* restoring inverters, fan-out ~2..3: 6 fins, then 12 fins into out (the /2's clock input and
* the output buffer's first inverter, a few fins each)
Nt2p t3 t2 vdd vdd pmos_lvt l=20n nfin=6
Nt2n t3 t2 vss vss nmos_lvt l=20n nfin=6
Nt3p out t3 vdd vdd pmos_lvt l=20n nfin=12
Nt3n out t3 vss vss nmos_lvt l=20n nfin=12
* wire loads (vring is loaded by its driver, the V-to-I; band inputs by theirs)
Cw_out out vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_b10 b10 vss {cwire}
Cw_b11 b11 vss {cwire}
Cw_b12 b12 vss {cwire}
Cw_b13 b13 vss {cwire}
Cw_b20 b20 vss {cwire}
Cw_b21 b21 vss {cwire}
Cw_b22 b22 vss {cwire}
Cw_b23 b23 vss {cwire}
Cw_b30 b30 vss {cwire}
Cw_b31 b31 vss {cwire}
Cw_b32 b32 vss {cwire}
Cw_b33 b33 vss {cwire}
.ends ring
