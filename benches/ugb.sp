* ugb bench: tracking error across the window, hold settling between taps, precharge, supply
*
* The ugb is loaded as in the loop: out = vdum carries the pump's dummy branch (cp idle, en = 1,
* for tracking; en = 0 while holding) and vctrl carries the lpf. The ladder is analog/ladder.
* The 10 uA references come from the bias block.
* DC: vctrl held by a bench source (1 mOhm ammeter resistor) swept over vlo..vhi in nine points.
* Transient: holding source opened, vctrl and C1 start at 0 V; hold = 1 and hsel steps the tap
* every 600 ns: vmid (precharge from 0 V), vhi, vmid, vlo, vmid. Settled = within 1 mV (1 % of
* the 0.1 V step) of the selected tap for good, the tap's voltage taken from the operating point.
* Under trap the taps, loaded by their wire capacitance alone, ring from one time step to the
* next after a tap switches (+-0.7 mV at 0.30 fF a net), which the bench read as vctrl's error.
* Figures:
*   track_mv_vlo/vmid/vhi   vdum - vctrl at the taps (mV); track_mv_worst: largest size over
*                           the nine points
*   ugb_idd_ua              ugb supply current while tracking at vmid (uA)
*   precharge_ns            0 V to vmid on vctrl
*   settle_ns_mid_hi, _hi_mid, _mid_lo, _lo_mid, settle_ns_worst: vctrl, 0.1 V steps
*   c1_mv_precharge, c1_mv_mid_hi, ...: C1's own voltage, its distance from the tap 120 ns
*                           after the step (R1*C1 = 85 ns at tt: C1 lags vctrl)

.csparam vddv={vdd}
.csparam vlov={5*vdd/14}
.csparam vmidv={7*vdd/14}
.csparam vhiv={9*vdd/14}
.csparam stepv={2*vdd/14/8}

vdd vdd 0 {vdd}
* the buffer's own supply, read apart
vddu vddu 0 {vdd}

* ---------------------------------------------------------------- bench stimuli and drivers
* hold rises at 5 ns; hsel: 00 vmid | 605n 01 vhi | 1205n 00 vmid | 1805n 10 vlo | 2405n 00
* each edge is 100 ps, written as 10 ps segments: every corner is a breakpoint, and the
* kit's devices need steps that short through an edge (longer ones abort the run)
vhold holdsrc 0 dc 0 pwl(0 0
+ 5.00n {0.0*vdd} 5.01n {0.1*vdd} 5.02n {0.2*vdd} 5.03n {0.3*vdd} 5.04n {0.4*vdd} 5.05n {0.5*vdd} 5.06n {0.6*vdd} 5.07n {0.7*vdd} 5.08n {0.8*vdd} 5.09n {0.9*vdd} 5.10n {1.0*vdd})
vhs0 hs0src 0 dc 0 pwl(0 0
+ 605.00n {0.0*vdd} 605.01n {0.1*vdd} 605.02n {0.2*vdd} 605.03n {0.3*vdd} 605.04n {0.4*vdd} 605.05n {0.5*vdd} 605.06n {0.6*vdd} 605.07n {0.7*vdd} 605.08n {0.8*vdd} 605.09n {0.9*vdd} 605.10n {1.0*vdd}
+ 1205.00n {1.0*vdd} 1205.01n {0.9*vdd} 1205.02n {0.8*vdd} 1205.03n {0.7*vdd} 1205.04n {0.6*vdd} 1205.05n {0.5*vdd} 1205.06n {0.4*vdd} 1205.07n {0.3*vdd} 1205.08n {0.2*vdd} 1205.09n {0.1*vdd} 1205.10n {0.0*vdd})
vhs1 hs1src 0 dc 0 pwl(0 0
+ 1805.00n {0.0*vdd} 1805.01n {0.1*vdd} 1805.02n {0.2*vdd} 1805.03n {0.3*vdd} 1805.04n {0.4*vdd} 1805.05n {0.5*vdd} 1805.06n {0.6*vdd} 1805.07n {0.7*vdd} 1805.08n {0.8*vdd} 1805.09n {0.9*vdd} 1805.10n {1.0*vdd}
+ 2405.00n {1.0*vdd} 2405.01n {0.9*vdd} 2405.02n {0.8*vdd} 2405.03n {0.7*vdd} 2405.04n {0.6*vdd} 2405.05n {0.5*vdd} 2405.06n {0.4*vdd} 2405.07n {0.3*vdd} 2405.08n {0.2*vdd} 2405.09n {0.1*vdd} 2405.10n {0.0*vdd})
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
Cw_holdr holdr 0 {cwire}
Cw_hs0r hs0r 0 {cwire}
Cw_hs1r hs1r 0 {cwire}
Cw_enr enr 0 {cwire}
Cw_upr upr 0 {cwire}
Cw_upbr upbr 0 {cwire}
Cw_dnr dnr 0 {cwire}
Cw_dnbr dnbr 0 {cwire}
Cw_bstr bstr 0 {cwire}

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
Xlpf vctrl 0 vdd 0 lpf

* vctrl holder for the DC part: opened (1e15 Ohm) before the transient
vset vsetn 0 dc {7*vdd/14}
Rset vsetn vctrl 1m
.ic v(vctrl)=0 v(xlpf.z)=0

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
let tmp = e[4]
set tmid = $&tmp
let tmp = e[n-1]
set thi = $&tmp
let tmp = vecmax(abs(e))
set tworst = $&tmp

* ---------------------------------------------------------------- hold, transient
alter rset 1e15
tran 0.1n 3000n 0 0.5n
let ok = 1
if $npts < 9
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
meas tran t0 when ev=1m cross=last from=5n to=600n
meas tran t1 when eh=1m cross=last from=605n to=1200n
meas tran t2 when ev=1m cross=last from=1205n to=1800n
meas tran t3 when el=1m cross=last from=1805n to=2400n
meas tran t4 when ev=1m cross=last from=2405n to=3000n
* C1's own lag: its distance from the tap 120 ns after each step (always defined)
meas tran c0 find zv at=125n
meas tran c1 find zh at=725n
meas tran c2 find zv at=1325n
meas tran c3 find zl at=1925n
meas tran c4 find zv at=2525n
* settled for good: within 1 mV at each window's end as well
meas tran w0 find ev at=599n
meas tran w1 find eh at=1199n
meas tran w2 find ev at=1799n
meas tran w3 find el at=2399n
meas tran w4 find ev at=2999n
if w0 > 1m
  let ok = 0
end
if w1 > 1m
  let ok = 0
end
if w2 > 1m
  let ok = 0
end
if w3 > 1m
  let ok = 0
end
if w4 > 1m
  let ok = 0
end
if t0 < 0
  let ok = 0
end
if t1 < 0
  let ok = 0
end
if t2 < 0
  let ok = 0
end
if t3 < 0
  let ok = 0
end
if t4 < 0
  let ok = 0
end
let precharge_ns = (t0-5e-9)*1e9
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
let c1_mv_precharge = c0*1e3
let c1_mv_mid_hi = c1*1e3
let c1_mv_hi_mid = c2*1e3
let c1_mv_mid_lo = c3*1e3
let c1_mv_lo_mid = c4*1e3

if ok = 1
  echo "track_mv_vlo = $&track_mv_vlo"
  echo "track_mv_vmid = $&track_mv_vmid"
  echo "track_mv_vhi = $&track_mv_vhi"
  echo "track_mv_worst = $&track_mv_worst"
  echo "ugb_idd_ua = $&ugb_idd_ua"
  echo "precharge_ns = $&precharge_ns"
  echo "settle_ns_mid_hi = $&settle_ns_mid_hi"
  echo "settle_ns_hi_mid = $&settle_ns_hi_mid"
  echo "settle_ns_mid_lo = $&settle_ns_mid_lo"
  echo "settle_ns_lo_mid = $&settle_ns_lo_mid"
  echo "settle_ns_worst = $&settle_ns_worst"
  echo "c1_mv_precharge = $&c1_mv_precharge"
  echo "c1_mv_mid_hi = $&c1_mv_mid_hi"
  echo "c1_mv_hi_mid = $&c1_mv_hi_mid"
  echo "c1_mv_mid_lo = $&c1_mv_mid_lo"
  echo "c1_mv_lo_mid = $&c1_mv_lo_mid"
else
  echo "ugb bench: a measurement failed, no figures printed"
end
.endc
.end
