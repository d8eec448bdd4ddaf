* lpf: second-order passive loop filter on vctrl, with the hold shunt across R1

.subckt lpf vctrl shunt vdd vss r1=1.9k c1=45p c2=1.875p
* R1 sets the bandwidth with Icp and Kv; R1*C1 = 85 ns puts the zero at 1.9 MHz
R1 vctrl z {r1*rscale}
* C1: the integrating capacitor
C1 z vss {c1*cscale}
* C2 = C1/24: ripple filter, its pole at 24x the zero
C2 vctrl vss {c2*cscale}
* hold shunt across R1 (first cut): while the logic holds shunt high the buffer charges C1
* through Rsh and the gate, never through a short, so the buffer's output pole stays above
* its crossover
Rsh vctrl sh {500*rscale}                        $ the path's floor: 400 to 800 Ohm with the gate
Nshn sh shunt z vss nmos_lvt l=20n nfin=16       $ gate's NMOS half, ~100 Ohm on at vmid
Nshp sh shuntb z vdd pmos_lvt l=20n nfin=16      $ gate's PMOS half, ~100 Ohm on at vmid
Nsin shuntb shunt vss vss nmos_lvt l=20n nfin=1  $ inverter for the PMOS half, minimum
Nsip shuntb shunt vdd vdd pmos_lvt l=20n nfin=1  $ inverter, minimum
Cw_z z 0 {cwire}
Cw_sh sh 0 {cwire}
Cw_shuntb shuntb 0 {cwire}
.ends lpf
