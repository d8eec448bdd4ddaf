* lpf: second-order passive loop filter on vctrl, with the hold shunt across R1

.subckt lpf vctrl shunt vdd vss r1=1.9k c1=45p c2=1.875p
* R1 sets the bandwidth with Icp and Kv; R1*C1 = 85 ns puts the zero at 1.9 MHz
R1 vctrl z {r1*rscale}
* C1: the integrating capacitor
C1 z vss {c1*cscale}
* C2 = C1/24: ripple filter, its pole at 24x the zero
C2 vctrl vss {c2*cscale}

* hold shunt across R1
* While shunt is high the buffer charges C1 through 450 to 700 Ohm over the corners and the
* window. It must never be a short: with C1 straight on vctrl the buffer's output pole falls
* under its crossover and a hold step rings for hundreds of ns. Open, it leaks under 0.5 nA
* into the filter and leaves under 1 fC on C1 as it opens.
Rsh vctrl sh {470*rscale}                        $ most of the path, so it spreads with rscale alone
Nshn sh shunt z vss nmos_lvt l=20n nfin=96       $ the gate adds 50 to 70 Ohm at ff, 100 to 155 at ss
Nshp sh shuntb z vdd pmos_lvt l=20n nfin=96      $ same fins: the halves' charge cancels at opening
Nsin shuntb shunt vss vss nmos_lvt l=20n nfin=2  $ inverter for the PMOS half
Nsip shuntb shunt vdd vdd pmos_lvt l=20n nfin=3  $ PMOS 1.5x for equal edges
Cw_z z 0 {cwire}
Cw_sh sh 0 {cwire}
Cw_shuntb shuntb 0 {cwire}
.ends lpf
