ring: V-to-I, bias and ring oscillator at the corner (bands 0, 7, 8, 15 across the window)
* Bench of the oscillator core (architecture "Blocks": bias, v2i, ring; "Band plan").
* vctrl comes from a bench source through 1 kOhm (in the product it is the loop filter's node);
* it steps through vlo, vmid, vhi (5/14, 7/14, 9/14 of vdd) in bands 0, 7, 8, 15, vmid +- 25 mV
* in band 8 for the local Kv/f, and vdd in band 15 for the highest frequency the ring reaches.
* The band bits come from inverter drivers (16 fins, a strong logic output) fed with 20 ps edges. The 7 -> 8 step moves
* every bit at once; the deck prints the spread of the four switch-gate edges.
* Until the /2 (tspc2) and the output buffer exist, out is loaded by two inverters of 4 fins
* each (a TSPC clock input and the buffer's first inverter are a few fins each); the bias's
* pump and buffer outputs go into diode-connected NMOS of 4 fins, as in those blocks.
* Each segment is 3.2 ns: 1 ns to settle, then three periods of out are timed.
* Printed: f_b<band>_<vlo|vmid|vhi>_ghz, kvf_b8_per_v = (df/dvctrl)/f at vmid in band 8,
* kvf_win_b<band>_per_v = (f(vhi) - f(vlo))/(vhi - vlo)/f(vmid), f_max_ghz (band 15,
* vctrl = vdd), p_osc_mw (bias + V-to-I + ring with its tap buffer and bit drivers, band 8 at
* vmid), band_skew_ps.
.options method=trap
* supplies: the oscillator core on its own source so its power is measured alone
vosc vdd_osc 0 {vdd}
vld vdd_ld 0 {vdd}
* control voltage through the bench's source impedance
vsrc vcs 0 pwl(
+ 0.00n {5/14*vdd} 3.20n {5/14*vdd}
+ 3.22n {7/14*vdd} 6.40n {7/14*vdd}
+ 6.42n {9/14*vdd} 9.60n {9/14*vdd}
+ 9.62n {5/14*vdd} 12.80n {5/14*vdd}
+ 12.82n {7/14*vdd} 16.00n {7/14*vdd}
+ 16.02n {9/14*vdd} 19.20n {9/14*vdd}
+ 19.22n {5/14*vdd} 22.40n {5/14*vdd}
+ 22.42n {7/14*vdd-0.025} 25.60n {7/14*vdd-0.025}
+ 25.62n {7/14*vdd} 28.80n {7/14*vdd}
+ 28.82n {7/14*vdd+0.025} 32.00n {7/14*vdd+0.025}
+ 32.02n {9/14*vdd} 35.20n {9/14*vdd}
+ 35.22n {5/14*vdd} 38.40n {5/14*vdd}
+ 38.42n {7/14*vdd} 41.60n {7/14*vdd}
+ 41.62n {9/14*vdd} 44.80n {9/14*vdd}
+ 44.82n {vdd} 48.00n {vdd})
Rsrc vcs vctrl 1k
* blocks
xbias icp iugb iv2i vdd_osc 0 bias
xv2i vctrl iv2i 0 vring vdd_osc 0 v2i
xring vring band0 band1 band2 band3 out vdd_osc 0 ring
* stand-ins for the pump's and the buffer's input diodes (4 fins, diode-connected NMOS)
Ndcp icp icp 0 0 nmos_lvt l=20n nfin=4
Ndugb iugb iugb 0 0 nmos_lvt l=20n nfin=4
* load of out until tspc2 and outbuf exist: two inverters of 4 fins each
Nl1p o1 out vdd_ld vdd_ld pmos_lvt l=20n nfin=4
Nl1n o1 out 0 0 nmos_lvt l=20n nfin=4
Nl2p o2 out vdd_ld vdd_ld pmos_lvt l=20n nfin=4
Nl2n o2 out 0 0 nmos_lvt l=20n nfin=4
Cw_o1 o1 0 {cwire}
Cw_o2 o2 0 {cwire}
* band bit drivers: bench edges (20 ps) into 16-fin inverters, which drive band0..3
vbi0 bi0 0 pwl(0 {1*vdd} 9.60n {1*vdd} 9.62n {0*vdd} 19.20n {0*vdd} 19.22n {1*vdd} 35.20n {1*vdd} 35.22n {0*vdd})
Nbd0p band0 bi0 vdd_ld vdd_ld pmos_lvt l=20n nfin=16
Nbd0n band0 bi0 0 0 nmos_lvt l=20n nfin=16
Cw_band0 band0 0 {cwire}
vbi1 bi1 0 pwl(0 {1*vdd} 9.60n {1*vdd} 9.62n {0*vdd} 19.20n {0*vdd} 19.22n {1*vdd} 35.20n {1*vdd} 35.22n {0*vdd})
Nbd1p band1 bi1 vdd_ld vdd_ld pmos_lvt l=20n nfin=16
Nbd1n band1 bi1 0 0 nmos_lvt l=20n nfin=16
Cw_band1 band1 0 {cwire}
vbi2 bi2 0 pwl(0 {1*vdd} 9.60n {1*vdd} 9.62n {0*vdd} 19.20n {0*vdd} 19.22n {1*vdd} 35.20n {1*vdd} 35.22n {0*vdd})
Nbd2p band2 bi2 vdd_ld vdd_ld pmos_lvt l=20n nfin=16
Nbd2n band2 bi2 0 0 nmos_lvt l=20n nfin=16
Cw_band2 band2 0 {cwire}
vbi3 bi3 0 pwl(0 {1*vdd} 19.20n {1*vdd} 19.22n {0*vdd})
Nbd3p band3 bi3 vdd_ld vdd_ld pmos_lvt l=20n nfin=16
Nbd3n band3 bi3 0 0 nmos_lvt l=20n nfin=16
Cw_band3 band3 0 {cwire}
* the net between the bench's resistor and the V-to-I
Cw_vctrl vctrl 0 {cwire}
* a ring has a metastable DC point: start it from one node held low
.ic v(xring.n1)=0
.tran 0.5p 48.0n
.control
run
let vdd_v = v(vdd_osc)[0]
let vhalf = vdd_v/2
let nok = 0
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=1.0n
meas tran tb when v(out)=$&vhalf rise=4 td=1.0n
let f0_vlo = -1
if (ta > 0) & (tb > ta)
  let f0_vlo = 3/(tb - ta)/1e9
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=4.2n
meas tran tb when v(out)=$&vhalf rise=4 td=4.2n
let f0_vmid = -1
if (ta > 0) & (tb > ta)
  let f0_vmid = 3/(tb - ta)/1e9
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=7.4n
meas tran tb when v(out)=$&vhalf rise=4 td=7.4n
let f0_vhi = -1
if (ta > 0) & (tb > ta)
  let f0_vhi = 3/(tb - ta)/1e9
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=10.6n
meas tran tb when v(out)=$&vhalf rise=4 td=10.6n
let f7_vlo = -1
if (ta > 0) & (tb > ta)
  let f7_vlo = 3/(tb - ta)/1e9
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=13.8n
meas tran tb when v(out)=$&vhalf rise=4 td=13.8n
let f7_vmid = -1
if (ta > 0) & (tb > ta)
  let f7_vmid = 3/(tb - ta)/1e9
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=17.0n
meas tran tb when v(out)=$&vhalf rise=4 td=17.0n
let f7_vhi = -1
if (ta > 0) & (tb > ta)
  let f7_vhi = 3/(tb - ta)/1e9
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=20.2n
meas tran tb when v(out)=$&vhalf rise=4 td=20.2n
let f8_vlo = -1
if (ta > 0) & (tb > ta)
  let f8_vlo = 3/(tb - ta)/1e9
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=23.4n
meas tran tb when v(out)=$&vhalf rise=4 td=23.4n
let f8_vmidm = -1
if (ta > 0) & (tb > ta)
  let f8_vmidm = 3/(tb - ta)/1e9
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=26.6n
meas tran tb when v(out)=$&vhalf rise=4 td=26.6n
let f8_vmid = -1
if (ta > 0) & (tb > ta)
  let f8_vmid = 3/(tb - ta)/1e9
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=29.8n
meas tran tb when v(out)=$&vhalf rise=4 td=29.8n
let f8_vmidp = -1
if (ta > 0) & (tb > ta)
  let f8_vmidp = 3/(tb - ta)/1e9
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=33.0n
meas tran tb when v(out)=$&vhalf rise=4 td=33.0n
let f8_vhi = -1
if (ta > 0) & (tb > ta)
  let f8_vhi = 3/(tb - ta)/1e9
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=36.2n
meas tran tb when v(out)=$&vhalf rise=4 td=36.2n
let f15_vlo = -1
if (ta > 0) & (tb > ta)
  let f15_vlo = 3/(tb - ta)/1e9
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=39.4n
meas tran tb when v(out)=$&vhalf rise=4 td=39.4n
let f15_vmid = -1
if (ta > 0) & (tb > ta)
  let f15_vmid = 3/(tb - ta)/1e9
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=42.6n
meas tran tb when v(out)=$&vhalf rise=4 td=42.6n
let f15_vhi = -1
if (ta > 0) & (tb > ta)
  let f15_vhi = 3/(tb - ta)/1e9
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vhalf rise=1 td=45.8n
meas tran tb when v(out)=$&vhalf rise=4 td=45.8n
let f15_vdd = -1
if (ta > 0) & (tb > ta)
  let f15_vdd = 3/(tb - ta)/1e9
end
* print what was measured; a segment whose edges were not found prints an error line instead
if f0_vlo > 0
  echo "f_b0_vlo_ghz = $&f0_vlo"
else
  echo "error: no edges in band 0 at vlo"
end
if f0_vmid > 0
  echo "f_b0_vmid_ghz = $&f0_vmid"
else
  echo "error: no edges in band 0 at vmid"
end
if f0_vhi > 0
  echo "f_b0_vhi_ghz = $&f0_vhi"
else
  echo "error: no edges in band 0 at vhi"
end
if f7_vlo > 0
  echo "f_b7_vlo_ghz = $&f7_vlo"
else
  echo "error: no edges in band 7 at vlo"
end
if f7_vmid > 0
  echo "f_b7_vmid_ghz = $&f7_vmid"
else
  echo "error: no edges in band 7 at vmid"
end
if f7_vhi > 0
  echo "f_b7_vhi_ghz = $&f7_vhi"
else
  echo "error: no edges in band 7 at vhi"
end
if f8_vlo > 0
  echo "f_b8_vlo_ghz = $&f8_vlo"
else
  echo "error: no edges in band 8 at vlo"
end
if f8_vmid > 0
  echo "f_b8_vmid_ghz = $&f8_vmid"
else
  echo "error: no edges in band 8 at vmid"
end
if f8_vhi > 0
  echo "f_b8_vhi_ghz = $&f8_vhi"
else
  echo "error: no edges in band 8 at vhi"
end
if f15_vlo > 0
  echo "f_b15_vlo_ghz = $&f15_vlo"
else
  echo "error: no edges in band 15 at vlo"
end
if f15_vmid > 0
  echo "f_b15_vmid_ghz = $&f15_vmid"
else
  echo "error: no edges in band 15 at vmid"
end
if f15_vhi > 0
  echo "f_b15_vhi_ghz = $&f15_vhi"
else
  echo "error: no edges in band 15 at vhi"
end
if (f8_vmidm > 0) & (f8_vmidp > 0) & (f8_vmid > 0)
  let kvf = (f8_vmidp - f8_vmidm)/0.05/f8_vmid
  echo "kvf_b8_per_v = $&kvf"
end
if (f0_vlo > 0) & (f0_vhi > 0) & (f0_vmid > 0)
  let kw = (f0_vhi - f0_vlo)/(vdd_v*4/14)/f0_vmid
  echo "kvf_win_b0_per_v = $&kw"
end
if (f7_vlo > 0) & (f7_vhi > 0) & (f7_vmid > 0)
  let kw = (f7_vhi - f7_vlo)/(vdd_v*4/14)/f7_vmid
  echo "kvf_win_b7_per_v = $&kw"
end
if (f8_vlo > 0) & (f8_vhi > 0) & (f8_vmid > 0)
  let kw = (f8_vhi - f8_vlo)/(vdd_v*4/14)/f8_vmid
  echo "kvf_win_b8_per_v = $&kw"
end
if (f15_vlo > 0) & (f15_vhi > 0) & (f15_vmid > 0)
  let kw = (f15_vhi - f15_vlo)/(vdd_v*4/14)/f15_vmid
  echo "kvf_win_b15_per_v = $&kw"
end
if f15_vdd > 0
  echo "f_max_ghz = $&f15_vdd"
else
  echo "error: no edges in band 15 at vdd"
end
meas tran iosc avg i(vosc) from=26.6n to=28.8n
let p_osc = -iosc*vdd_v*1e3
echo "p_osc_mw = $&p_osc"
* the 7 -> 8 step: gates g0..g2 rise (bits 0..2 fall), g3 falls (bit 3 rises)
let s0 = -1
let s1 = -1
let s2 = -1
let s3 = -1
meas tran s0 when v(xring.g0)=$&vhalf rise=1 td=19.15n
meas tran s1 when v(xring.g1)=$&vhalf rise=1 td=19.15n
meas tran s2 when v(xring.g2)=$&vhalf rise=1 td=19.15n
meas tran s3 when v(xring.g3)=$&vhalf fall=1 td=19.15n
if (s0 > 0) & (s1 > 0) & (s2 > 0) & (s3 > 0)
  let smax = max(max(s0, s1), max(s2, s3))
  let smin = min(min(s0, s1), min(s2, s3))
  let skew = (smax - smin)*1e12
  echo "band_skew_ps = $&skew"
end
.endc
.end
