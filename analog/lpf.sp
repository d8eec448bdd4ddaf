* lpf: second-order passive loop filter on vctrl

.subckt lpf vctrl vss r1=1.9k c1=45p c2=1.875p
* R1 sets the bandwidth with Icp and Kv; R1*C1 = 85 ns puts the zero at 1.9 MHz
R1 vctrl z {r1*rscale}
* C1: the integrating capacitor
C1 z vss {c1*cscale}
* C2 = C1/24: ripple filter, its pole at 24x the zero
C2 vctrl vss {c2*cscale}
Cw_z z 0 {cwire}
.ends lpf
