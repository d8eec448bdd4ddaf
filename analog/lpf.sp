* lpf: second-order passive loop filter on vctrl
* Ports: vctrl vss
* R1 in series with C1, in parallel with C2, from vctrl to vss. First cut from the budgets
* (architecture, "Budgets"): Icp 100 uA, Kv ~ 6 GHz/V, 9.3 MHz bandwidth; C1/C2 = 24 for
* >= 56 deg margin (design review, R8). The loop's owner retunes these from the measured Kv:
* change the three parameters only.
.subckt lpf vctrl vss r1=1.9k c1=45p c2=1.875p
* R1 sets the bandwidth with Icp and Kv; R1*C1 = 85 ns puts the zero at 1.9 MHz
R1 vctrl z {r1*rscale}
* C1: the integrating capacitor
C1 z vss {c1*cscale}
* C2 = C1/24: ripple filter, its pole at 24x the zero
C2 vctrl vss {c2*cscale}
Cw_z z 0 {cwire}
.ends lpf
