* outbuf bench: the output buffer at 6 GHz and at 4 GHz into 20 fF
*
* Two copies, one a frequency, each on its own supply (vdd6, vdd4) for its power figure.
* Each is driven as in the ring: a 20 ps-edged pulse through 1 kOhm into an inverter of 6+6 fins,
* the size of the ring's restoring tap, whose output is outbuf's input. The load is the
* specification's 20 fF, written with cscale like every capacitor (23 fF at ss).
* 0.25 ps steps: 667 a cycle at 6 GHz; 2.6 ns, so 15 cycles at 6 GHz and 10 at 4 GHz.
*
* Figures (each at 6 GHz, _6g, and at 4 GHz, _4g):
*   rise_ps, fall_ps    10-90 % at out
*   duty_err_pct        high time over period at out minus the same at in, both at vdd/2
*   power_uw            outbuf's mean supply power over two cycles (driver excluded)
*   in_rise_ps          10-90 % rise at in, the drive's own edge (for reference)
vdd vdd 0 {vdd}
vdd6 vdd6 0 {vdd}
vdd4 vdd4 0 {vdd}
* 6 GHz
vp6 p6 0 pulse(0 {vdd} 0 20p 20p 63.33p 166.67p)
Rp6 p6 g6 {1k*rscale}
Nd6p in6 g6 vdd vdd pmos_lvt l=20n nfin=6
Nd6n in6 g6 0 0 nmos_lvt l=20n nfin=6
Cw_g6 g6 0 {cwire}
Cw_in6 in6 0 {cwire}
x6 in6 out6 vdd6 0 outbuf
Cl6 out6 0 {20f*cscale}
* 4 GHz
vp4 p4 0 pulse(0 {vdd} 0 20p 20p 105p 250p)
Rp4 p4 g4 {1k*rscale}
Nd4p in4 g4 vdd vdd pmos_lvt l=20n nfin=6
Nd4n in4 g4 0 0 nmos_lvt l=20n nfin=6
Cw_g4 g4 0 {cwire}
Cw_in4 in4 0 {cwire}
x4 in4 out4 vdd4 0 outbuf
Cl4 out4 0 {20f*cscale}
.options method=trap
.control
set num_threads=1
tran 0.25p 2.6n
let vx = v(vdd)[0]
let v10 = 0.1*vx
let v50 = 0.5*vx
let v90 = 0.9*vx
* in and out start high (the drive's pulse starts low), so the k-th rise is followed by the
* (k+1)-th fall. 6 GHz: the 10th to 11th rising edges, near 1.6 to 1.8 ns
meas tran tr6 trig v(out6) val=$&v10 rise=10 targ v(out6) val=$&v90 rise=10
meas tran tf6 trig v(out6) val=$&v90 fall=10 targ v(out6) val=$&v10 fall=10
meas tran ti6 trig v(in6) val=$&v10 rise=10 targ v(in6) val=$&v90 rise=10
meas tran ho6 trig v(out6) val=$&v50 rise=10 targ v(out6) val=$&v50 fall=11
meas tran po6 trig v(out6) val=$&v50 rise=10 targ v(out6) val=$&v50 rise=11
meas tran hi6 trig v(in6) val=$&v50 rise=10 targ v(in6) val=$&v50 fall=11
meas tran pi6 trig v(in6) val=$&v50 rise=10 targ v(in6) val=$&v50 rise=11
meas tran t6a when v(out6)=$&v50 rise=10
meas tran i6 avg i(vdd6) from=t6a to=t6a+333.33p
* 4 GHz: the 6th to 7th rising edges, near 1.4 to 1.65 ns
meas tran tr4 trig v(out4) val=$&v10 rise=6 targ v(out4) val=$&v90 rise=6
meas tran tf4 trig v(out4) val=$&v90 fall=6 targ v(out4) val=$&v10 fall=6
meas tran ti4 trig v(in4) val=$&v10 rise=6 targ v(in4) val=$&v90 rise=6
meas tran ho4 trig v(out4) val=$&v50 rise=6 targ v(out4) val=$&v50 fall=7
meas tran po4 trig v(out4) val=$&v50 rise=6 targ v(out4) val=$&v50 rise=7
meas tran hi4 trig v(in4) val=$&v50 rise=6 targ v(in4) val=$&v50 fall=7
meas tran pi4 trig v(in4) val=$&v50 rise=6 targ v(in4) val=$&v50 rise=7
meas tran t4a when v(out4)=$&v50 rise=6
meas tran i4 avg i(vdd4) from=t4a to=t4a+500p
let rise_6g_ps = 1e12*tr6
let fall_6g_ps = 1e12*tf6
let in_rise_6g_ps = 1e12*ti6
let duty_err_6g_pct = 100*(ho6/po6 - hi6/pi6)
let power_6g_uw = -1e6*i6*vx
let rise_4g_ps = 1e12*tr4
let fall_4g_ps = 1e12*tf4
let in_rise_4g_ps = 1e12*ti4
let duty_err_4g_pct = 100*(ho4/po4 - hi4/pi4)
let power_4g_uw = -1e6*i4*vx
echo rise_6g_ps = $&rise_6g_ps
echo fall_6g_ps = $&fall_6g_ps
echo duty_err_6g_pct = $&duty_err_6g_pct
echo power_6g_uw = $&power_6g_uw
echo in_rise_6g_ps = $&in_rise_6g_ps
echo rise_4g_ps = $&rise_4g_ps
echo fall_4g_ps = $&fall_4g_ps
echo duty_err_4g_pct = $&duty_err_4g_pct
echo power_4g_uw = $&power_4g_uw
echo in_rise_4g_ps = $&in_rise_4g_ps
.endc
.end
