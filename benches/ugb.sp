* ugb bench: figures of the unity-gain buffer and the hold shunt

.csparam vddv={vdd}
.csparam vlov={5*vdd/14}
.csparam vmidv={7*vdd/14}
.csparam vhiv={9*vdd/14}
.csparam stepv={2*vdd/14/8}
.csparam r1v={1.9k*rscale}
.csparam c1v={45p*cscale}
.csparam c2v={1.875p*cscale}

vdd vdd 0 {vdd}
* the buffer's own supply, read apart
vddu vddu 0 {vdd}

* ---------------------------------------------------------------- bench stimuli and drivers
* hold and shunt rise at 5 ns; hsel: 00 vmid | 605n 01 vhi | 1205n 00 vmid | 1805n 10 vlo |
* 2405n 00 vmid; shunt falls at 3005 ns with hold still high.
* Each edge is 100 ps, written as 10 ps segments: every corner is a breakpoint, and the
* kit's devices need steps that short through an edge (longer ones abort the run).
vhold holdsrc 0 dc 0 pwl(0 0
+ 5.00n {0.0*vdd} 5.01n {0.1*vdd} 5.02n {0.2*vdd} 5.03n {0.3*vdd} 5.04n {0.4*vdd} 5.05n {0.5*vdd} 5.06n {0.6*vdd} 5.07n {0.7*vdd} 5.08n {0.8*vdd} 5.09n {0.9*vdd} 5.10n {1.0*vdd})
vhs0 hs0src 0 dc 0 pwl(0 0
+ 605.00n {0.0*vdd} 605.01n {0.1*vdd} 605.02n {0.2*vdd} 605.03n {0.3*vdd} 605.04n {0.4*vdd} 605.05n {0.5*vdd} 605.06n {0.6*vdd} 605.07n {0.7*vdd} 605.08n {0.8*vdd} 605.09n {0.9*vdd} 605.10n {1.0*vdd}
+ 1205.00n {1.0*vdd} 1205.01n {0.9*vdd} 1205.02n {0.8*vdd} 1205.03n {0.7*vdd} 1205.04n {0.6*vdd} 1205.05n {0.5*vdd} 1205.06n {0.4*vdd} 1205.07n {0.3*vdd} 1205.08n {0.2*vdd} 1205.09n {0.1*vdd} 1205.10n {0.0*vdd})
vhs1 hs1src 0 dc 0 pwl(0 0
+ 1805.00n {0.0*vdd} 1805.01n {0.1*vdd} 1805.02n {0.2*vdd} 1805.03n {0.3*vdd} 1805.04n {0.4*vdd} 1805.05n {0.5*vdd} 1805.06n {0.6*vdd} 1805.07n {0.7*vdd} 1805.08n {0.8*vdd} 1805.09n {0.9*vdd} 1805.10n {1.0*vdd}
+ 2405.00n {1.0*vdd} 2405.01n {0.9*vdd} 2405.02n {0.8*vdd} 2405.03n {0.7*vdd} 2405.04n {0.6*vdd} 2405.05n {0.5*vdd} 2405.06n {0.4*vdd} 2405.07n {0.3*vdd} 2405.08n {0.2*vdd} 2405.09n {0.1*vdd} 2405.10n {0.0*vdd})
vshunt shuntsrc 0 dc 0 pwl(0 0
+ 5.00n {0.0*vdd} 5.01n {0.1*vdd} 5.02n {0.2*vdd} 5.03n {0.3*vdd} 5.04n {0.4*vdd} 5.05n {0.5*vdd} 5.06n {0.6*vdd} 5.07n {0.7*vdd} 5.08n {0.8*vdd} 5.09n {0.9*vdd} 5.10n {1.0*vdd}
+ 3005.00n {1.0*vdd} 3005.01n {0.9*vdd} 3005.02n {0.8*vdd} 3005.03n {0.7*vdd} 3005.04n {0.6*vdd} 3005.05n {0.5*vdd} 3005.06n {0.4*vdd} 3005.07n {0.3*vdd} 3005.08n {0.2*vdd} 3005.09n {0.1*vdd} 3005.10n {0.0*vdd})
* pump controls: idle; en falls with hold
ven ensrc 0 dc {vdd} pwl(0 {vdd}
+ 5.00n {1.0*vdd} 5.01n {0.9*vdd} 5.02n {0.8*vdd} 5.03n {0.7*vdd} 5.04n {0.6*vdd} 5.05n {0.5*vdd} 5.06n {0.4*vdd} 5.07n {0.3*vdd} 5.08n {0.2*vdd} 5.09n {0.1*vdd} 5.10n {0.0*vdd})
vup upsrc 0 dc 0
vupb upbsrc 0 dc {vdd}
vdn dnsrc 0 dc 0
vdnb dnbsrc 0 dc {vdd}
vbst bstsrc 0 dc 0
* 1 kOhm generator impedance into each driver pair: behind 50 Ohm the hold driver's input node
* (0.02 ps) stopped trap at the 605 ns tap edge at ff, -20 C; the figures agree within 0.01 ns
Rhold holdsrc holdr 1k
Rhs0 hs0src hs0r 1k
Rhs1 hs1src hs1r 1k
Ren ensrc enr 1k
Rup upsrc upr 1k
Rupb upbsrc upbr 1k
Rdn dnsrc dnr 1k
Rdnb dnbsrc dnbr 1k
Rbst bstsrc bstr 1k
Rshunt shuntsrc shuntr 1k
* inverter pairs, the size of a logic output stage
.subckt ugbb_drv in out vdd vss
N1 mid in vss vss nmos_lvt l=20n nfin=2
N2 mid in vdd vdd pmos_lvt l=20n nfin=3
N3 out mid vss vss nmos_lvt l=20n nfin=4
N4 out mid vdd vdd pmos_lvt l=20n nfin=6
Cw_mid mid 0 {cwire}
Cw_out out 0 {cwire}
.ends ugbb_drv
Xdh holdr hold vdd 0 ugbb_drv
Xds0 hs0r hsel0 vdd 0 ugbb_drv
Xds1 hs1r hsel1 vdd 0 ugbb_drv
Xden enr en vdd 0 ugbb_drv
Xdup upr up vdd 0 ugbb_drv
Xdupb upbr upb vdd 0 ugbb_drv
Xddn dnr dn vdd 0 ugbb_drv
Xddnb dnbr dnb vdd 0 ugbb_drv
Xdbst bstr boost vdd 0 ugbb_drv
Xdsh shuntr shunt vdd 0 ugbb_drv
Cw_holdr holdr 0 {cwire}
Cw_hs0r hs0r 0 {cwire}
Cw_hs1r hs1r 0 {cwire}
Cw_enr enr 0 {cwire}
Cw_upr upr 0 {cwire}
Cw_upbr upbr 0 {cwire}
Cw_dnr dnr 0 {cwire}
Cw_dnbr dnbr 0 {cwire}
Cw_bstr bstr 0 {cwire}
Cw_shuntr shuntr 0 {cwire}

* vctrl and C1 start at vinit, let go at 3 ns: 0 V in the first run, vdd in the second (after a
* loss of lock the pump has run vctrl to the rail). The switches are open in the DC analyses.
vinit vinit 0 dc 0
vrelease release 0 dc 0 pwl(0 1 3n 1 3.1n 0)
Sinit_vctrl vinit vctrl release 0 swinit
Sinit_c1 vinit xlpf.z release 0 swinit
.model swinit sw vt=0.5 vh=0.2 ron=1 roff=1e15

* references: the bias block (10 uA each into the pump's and the buffer's diodes); its V-to-I
* output goes into a diode-connected NMOS that stands in for the V-to-I's input
Xbias ibcp ibub iv2i vdd 0 bias
Nv2i1 iv2i iv2i nv2i 0 nmos_lvt l=20n nfin=8
Nv2i2 nv2i iv2i 0 0 nmos_lvt l=20n nfin=8
Cw_nv2i nv2i 0 {cwire}

* ---------------------------------------------------------------- the blocks
Xugb vctrl vdum ibub hold hsel0 hsel1 vlo vmid vhi vctrl vddu 0 ugb
Xcp up upb dn dnb boost vctrl vdum ibcp en vdd 0 cp
Xlad vlo vmid vhi vdd 0 ladder
Xlpf vctrl shunt vdd 0 lpf

* vctrl holder for the DC part: opened (1e15 Ohm) before the transient
vset vsetn 0 dc {7*vdd/14}
Rset vsetn vctrl 1m

* two more filters on ideal sources, for the shunt's own leakage (open) and path (closed); the
* closed one's C1 node is reached through a probe source, held at vctrl's level. The nodesets
* give the gate inverters their state: a nested sweep found a false operating point with the
* inverter's output 50 mV above vdd and the PMOS half off.
vleak leakv 0 dc {7*vdd/14}
Xlpfopen leakv 0 vdd 0 lpf
vpath pathv 0 dc {7*vdd/14}
Xlpfclosed pathv vdd vdd 0 lpf
vprobe probe pathv dc 0
Rprobe probe xlpfclosed.z 1m
.nodeset v(xlpfopen.shuntb)={vdd} v(xlpfclosed.shuntb)=0 v(xlpf.shuntb)={vdd}

.control
set num_threads=1
* ---------------------------------------------------------------- tracking, DC
* results are kept in variables: a vector dies with its analysis' plot
op
let tmp = -i(vddu)*1e6
set idd = $&tmp
* the taps carry no DC load but the buffer's gates
let tmp = v(vlo)
set taplo = $&tmp
let tmp = v(vmid)
set tapmid = $&tmp
let tmp = v(vhi)
set taphi = $&tmp
dc vset $&vlov $&vhiv $&stepv
let e = (v(vdum)-v(vctrl))*1e3
let n = length(e)
set npts = $&n
let tmp = e[0]
set tlo = $&tmp
* vmid is the middle of the 17 points, and the point read there must sit on vmid
let k = (n-1)/2
let tmp = e[k]
set tmid = $&tmp
let vc = v(vctrl)
let tmp = abs(vc[k]-vmidv)
set tmidoff = $&tmp
let tmp = e[n-1]
set thi = $&tmp
let tmp = vecmax(abs(e))
set tworst = $&tmp

* ---------------------------------------------------------------- shunt, DC
* open: every current that the filter draws from vctrl and C1 at one level, over the window
dc vleak $&vlov $&vhiv $&stepv
let tmp = length(i(vleak))
set nleak = $&tmp
let tmp = vecmax(abs(i(vleak)))*1e9
set leak = $&tmp
let tmp = vecmin(v(xlpfopen.shuntb))
set gateopen = $&tmp
* closed: C1 pushed 1 mV either side of vctrl; the path is what conducts beside R1
dc vprobe -1m 1m 1m vpath $&vlov $&vhiv $&stepv
let ip = i(vprobe)
let n = length(ip)
let pmin = 1e12
let pmax = 0
let k = 0
while k < n - 2
  let g = (ip[k]-ip[k+2])/2m
  let path = 1/(g-1/r1v)
  if path < pmin
    let pmin = path
  end
  if path > pmax
    let pmax = path
  end
  let k = k + 3
end
set npath = $&k
set pathmin = $&pmin
set pathmax = $&pmax
let tmp = vecmax(v(xlpfclosed.shuntb))
set gateclosed = $&tmp

* ---------------------------------------------------------------- hold from 0 V, transient
* the probe is let go too: held through it, the closed filter slowed the transient fourfold at tt, 110 C
alter rset 1e15
alter rprobe 1e15
tran 0.1n 3012n 0 0.5n
let ok = 1
if $npts <> 17
  let ok = 0
end
if $tmidoff > 1m
  let ok = 0
end
if $nleak < 9
  let ok = 0
end
if $npath < 27
  let ok = 0
end
* the gate inverters in their state
if $gateopen < vddv - 10m
  let ok = 0
end
if $gateclosed > 10m
  let ok = 0
end
let ugb_idd_ua = $idd
let track_mv_vlo = $tlo
let track_mv_vmid = $tmid
let track_mv_vhi = $thi
let track_mv_worst = $tworst
let ev = abs(v(vctrl)-$tapmid)
let eh = abs(v(vctrl)-$taphi)
let el = abs(v(vctrl)-$taplo)
let zv = abs(v(xlpf.z)-$tapmid)
let zh = abs(v(xlpf.z)-$taphi)
let zl = abs(v(xlpf.z)-$taplo)
* sentinels: a failed meas keeps the old value
let t0 = -1
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let u0 = -1
let u1 = -1
let u2 = -1
let u3 = -1
let u4 = -1
meas tran t0 when ev=1m cross=last from=5n to=600n
meas tran t1 when eh=1m cross=last from=605n to=1200n
meas tran t2 when ev=1m cross=last from=1205n to=1800n
meas tran t3 when el=1m cross=last from=1805n to=2400n
meas tran t4 when ev=1m cross=last from=2405n to=3000n
meas tran u0 when zv=1m cross=last from=5n to=600n
meas tran u1 when zh=1m cross=last from=605n to=1200n
meas tran u2 when zv=1m cross=last from=1205n to=1800n
meas tran u3 when zl=1m cross=last from=1805n to=2400n
meas tran u4 when zv=1m cross=last from=2405n to=3000n
* C1's distance from the tap 120 ns after each step (always defined)
meas tran c0 find zv at=125n
meas tran c1 find zh at=725n
meas tran c2 find zv at=1325n
meas tran c3 find zl at=1925n
meas tran c4 find zv at=2525n
* settled for good: vctrl and C1 within 1 mV at each window's end as well
meas tran w0 find ev at=599n
meas tran w1 find eh at=1199n
meas tran w2 find ev at=1799n
meas tran w3 find el at=2399n
meas tran w4 find ev at=2999n
meas tran x0 find zv at=599n
meas tran x1 find zh at=1199n
meas tran x2 find zv at=1799n
meas tran x3 find zl at=2399n
meas tran x4 find zv at=2999n
foreach late w0 w1 w2 w3 w4 x0 x1 x2 x3 x4
  if $late > 1m
    let ok = 0
  end
end
foreach crossing t0 t1 t2 t3 t4 u0 u1 u2 u3 u4
  if $crossing < 0
    let ok = 0
  end
end
* the shunt opens at 3005 ns with the buffer still holding: the charge that stays on the filter
* is C1's step and what R1 has carried off C1 meanwhile
meas tran zbefore find v(xlpf.z) at=3004n
meas tran zafter find v(xlpf.z) at=3011n
let ir1 = (v(xlpf.z)-v(vctrl))/r1v
meas tran qr1 integ ir1 from=3004n to=3011n
let shunt_charge_fc = (c1v*(zafter-zbefore)+qr1)*1e15
let shunt_step_mv = shunt_charge_fc*1e-15/(c1v+c2v)*1e3
let shunt_leak_na = $leak
let shunt_path_ohm_min = $pathmin
let shunt_path_ohm_max = $pathmax
let precharge_ns_from_0 = (t0-5e-9)*1e9
if u0 > t0
  let precharge_ns_from_0 = (u0-5e-9)*1e9
end
let settle_ns_mid_hi = (t1-605e-9)*1e9
let settle_ns_hi_mid = (t2-1205e-9)*1e9
let settle_ns_mid_lo = (t3-1805e-9)*1e9
let settle_ns_lo_mid = (t4-2405e-9)*1e9
let settle_ns_worst = settle_ns_mid_hi
if settle_ns_hi_mid > settle_ns_worst
  let settle_ns_worst = settle_ns_hi_mid
end
if settle_ns_mid_lo > settle_ns_worst
  let settle_ns_worst = settle_ns_mid_lo
end
if settle_ns_lo_mid > settle_ns_worst
  let settle_ns_worst = settle_ns_lo_mid
end
let c1_settle_ns_mid_hi = (u1-605e-9)*1e9
let c1_settle_ns_hi_mid = (u2-1205e-9)*1e9
let c1_settle_ns_mid_lo = (u3-1805e-9)*1e9
let c1_settle_ns_lo_mid = (u4-2405e-9)*1e9
let c1_mv_precharge = c0*1e3
let c1_mv_mid_hi = c1*1e3
let c1_mv_hi_mid = c2*1e3
let c1_mv_mid_lo = c3*1e3
let c1_mv_lo_mid = c4*1e3
foreach name ugb_idd_ua track_mv_vlo track_mv_vmid track_mv_vhi track_mv_worst precharge_ns_from_0 settle_ns_mid_hi settle_ns_hi_mid settle_ns_mid_lo settle_ns_lo_mid settle_ns_worst c1_settle_ns_mid_hi c1_settle_ns_hi_mid c1_settle_ns_mid_lo c1_settle_ns_lo_mid c1_mv_precharge c1_mv_mid_hi c1_mv_hi_mid c1_mv_mid_lo c1_mv_lo_mid shunt_charge_fc shunt_step_mv shunt_leak_na shunt_path_ohm_min shunt_path_ohm_max
  let tmp = $name
  set keep_$name = $&tmp
end
set first_ok = $&ok

* ---------------------------------------------------------------- precharge from vdd, transient
alter vinit dc = $&vddv
tran 0.1n 400n 0 0.5n
let ok = $first_ok
let ev = abs(v(vctrl)-$tapmid)
let zv = abs(v(xlpf.z)-$tapmid)
let t5 = -1
let u5 = -1
meas tran t5 when ev=1m cross=last from=5n to=400n
meas tran u5 when zv=1m cross=last from=5n to=400n
meas tran w5 find ev at=399n
meas tran x5 find zv at=399n
if w5 > 1m
  let ok = 0
end
if x5 > 1m
  let ok = 0
end
if t5 < 0
  let ok = 0
end
if u5 < 0
  let ok = 0
end
let precharge_ns_from_vdd = (t5-5e-9)*1e9
if u5 > t5
  let precharge_ns_from_vdd = (u5-5e-9)*1e9
end
let precharge_ns = $keep_precharge_ns_from_0
if precharge_ns_from_vdd > precharge_ns
  let precharge_ns = precharge_ns_from_vdd
end

if ok = 1
  echo "track_mv_vlo = $keep_track_mv_vlo"
  echo "track_mv_vmid = $keep_track_mv_vmid"
  echo "track_mv_vhi = $keep_track_mv_vhi"
  echo "track_mv_worst = $keep_track_mv_worst"
  echo "ugb_idd_ua = $keep_ugb_idd_ua"
  * precharge: vctrl and C1 both within 1 mV of vmid for good; the row takes the slower start
  echo "precharge_ns = $&precharge_ns"
  echo "precharge_ns_from_0 = $keep_precharge_ns_from_0"
  echo "precharge_ns_from_vdd = $&precharge_ns_from_vdd"
  * hold steps of 0.1 V: vctrl within 1 mV of the tap (the row), then C1
  echo "settle_ns_mid_hi = $keep_settle_ns_mid_hi"
  echo "settle_ns_hi_mid = $keep_settle_ns_hi_mid"
  echo "settle_ns_mid_lo = $keep_settle_ns_mid_lo"
  echo "settle_ns_lo_mid = $keep_settle_ns_lo_mid"
  echo "settle_ns_worst = $keep_settle_ns_worst"
  echo "c1_settle_ns_mid_hi = $keep_c1_settle_ns_mid_hi"
  echo "c1_settle_ns_hi_mid = $keep_c1_settle_ns_hi_mid"
  echo "c1_settle_ns_mid_lo = $keep_c1_settle_ns_mid_lo"
  echo "c1_settle_ns_lo_mid = $keep_c1_settle_ns_lo_mid"
  * C1's distance from the tap 120 ns after each step
  echo "c1_mv_precharge = $keep_c1_mv_precharge"
  echo "c1_mv_mid_hi = $keep_c1_mv_mid_hi"
  echo "c1_mv_hi_mid = $keep_c1_mv_hi_mid"
  echo "c1_mv_mid_lo = $keep_c1_mv_mid_lo"
  echo "c1_mv_lo_mid = $keep_c1_mv_lo_mid"
  * the shunt: charge left on the filter at opening and the step it makes once R1 has shared it,
  * off-leakage into vctrl and C1 (largest over the window), and the on path over the window
  echo "shunt_charge_fc = $keep_shunt_charge_fc"
  echo "shunt_step_mv = $keep_shunt_step_mv"
  echo "shunt_leak_na = $keep_shunt_leak_na"
  echo "shunt_path_ohm_min = $keep_shunt_path_ohm_min"
  echo "shunt_path_ohm_max = $keep_shunt_path_ohm_max"
else
  echo "ugb bench: a measurement failed, no figures printed"
end
.endc
.end
