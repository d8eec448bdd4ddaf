* cp bench: pump currents across the window, leakage, boost, and the ripple on vctrl in lock
*
* DC: vctrl is held by a bench source at vlo, vmid and vhi (5/14, 7/14, 9/14 of vdd) through a
* 1 mOhm ammeter resistor; the ugb makes vdum from vctrl, as in the loop; the lpf is on vctrl
* (open at DC). The 10 uA pump reference is the bias block's iout_cp.
* Transient: the holding resistor is opened, vctrl starts at vmid and the pump runs in lock:
* up and dn pulse together, 30 ps wide at 250 MHz, from inverter-pair drivers fed through
* 50 Ohm from the bench sources (the PFD's output stage stands in). The peak-to-peak ripple on
* vctrl is taken over the last two reference cycles.
* Figures:
*   up_ua_vlo/vmid/vhi, dn_ua_vlo/vmid/vhi      pump currents (uA)
*   mismatch_pct_vlo/vmid/vhi, mismatch_pct_worst   100 (UP - DN) / mean, worst by size
*   leak_na_en0     |current| into vctrl with en = 0, up and dn high, worst of the three taps
*   leak_na_idle    |current| into vctrl with en = 1, no pulses, worst of the three taps
*   boost_up_ua, boost_dn_ua, boost_mismatch_pct   boost = 1, at vmid
*   boost_ratio_max boosted over plain current, largest of UP and DN at vlo, vmid and vhi
*   up_pulse_ps, dn_pulse_ps   width of the pulses at the pump's inputs, half swing
*   ripple_mv       peak-to-peak on vctrl in lock, last two cycles
*   drift_uv_cycle  net change of C1's voltage per cycle in lock, over two cycles (the
*                   charge the PFD's static offset has to cancel: ~ C1 x drift / Icp)
*   cp_idd_ua       pump supply current, idle (no pulses, boost = 0)
* Not here: the StrongARM comparators also sit on vctrl and kick it at ref's falling edge;
* their kickback (budget 0.1 mV) belongs in the strongarm bench and the loop run.

.param v_lo={5*vdd/14} v_mid={7*vdd/14} v_hi={9*vdd/14}
.csparam vddv={vdd}
.csparam vlov={5*vdd/14}
.csparam vmidv={7*vdd/14}
.csparam vhiv={9*vdd/14}
* the DC sweeps' step and end: vlo, vmid and vhi, and no point past vhi
.csparam tapstepv={2*vdd/14}
.csparam sweepend={10*vdd/14}

vdd vdd 0 {vdd}
* the pump's own supply, so its current can be read apart from the drivers and the ugb
vddcp vddc 0 {vdd}

* ---------------------------------------------------------------- bench stimuli and drivers
* in lock both pulse together: 30 ps wide at half swing (20 ps top, 10 ps edges), 4 ns period
vup upsrc 0 dc 0 pulse(0 {vdd} 2n 10p 10p 20p 4n)
vupb upbsrc 0 dc {vdd} pulse({vdd} 0 2n 10p 10p 20p 4n)
vdn dnsrc 0 dc 0 pulse(0 {vdd} 2n 10p 10p 20p 4n)
vdnb dnbsrc 0 dc {vdd} pulse({vdd} 0 2n 10p 10p 20p 4n)
ven ensrc 0 dc {vdd}
vbst bstsrc 0 dc 0
* 50 Ohm generator impedance into each driver pair (1 kOhm made the kit's gate nodes stall the
* solver: operating points failed at ff and transients aborted at edges)
Rup upsrc upr 50
Rupb upbsrc upbr 50
Rdn dnsrc dnr 50
Rdnb dnbsrc dnbr 50
Ren ensrc enr 50
Rbst bstsrc bstr 50
* inverter pairs: 2/3 fins then 4/6 fins, the size of a PFD output stage
.subckt cpb_drv in out vdd vss
N1 mid in vss vss nmos_lvt l=20n nfin=2
N2 mid in vdd vdd pmos_lvt l=20n nfin=3
N3 out mid vss vss nmos_lvt l=20n nfin=4
N4 out mid vdd vdd pmos_lvt l=20n nfin=6
Cw_mid mid 0 {cwire}
Cw_out out 0 {cwire}
.ends cpb_drv
Xdup upr up vdd 0 cpb_drv
Xdupb upbr upb vdd 0 cpb_drv
Xddn dnr dn vdd 0 cpb_drv
Xddnb dnbr dnb vdd 0 cpb_drv
Xden enr en vdd 0 cpb_drv
Xdbst bstr boost vdd 0 cpb_drv
Cw_upr upr 0 {cwire}
Cw_upbr upbr 0 {cwire}
Cw_dnr dnr 0 {cwire}
Cw_dnbr dnbr 0 {cwire}
Cw_enr enr 0 {cwire}
Cw_bstr bstr 0 {cwire}

* references: the bias block (10 uA each into the pump's and the buffer's diodes); its V-to-I
* output goes into a diode-connected NMOS that stands in for the V-to-I's input
Xbias ibcp ibub iv2i vdd 0 bias
Nv2i1 iv2i iv2i nv2i 0 nmos_lvt l=20n nfin=8
Nv2i2 nv2i iv2i 0 0 nmos_lvt l=20n nfin=8
Cw_nv2i nv2i 0 {cwire}

* ---------------------------------------------------------------- the blocks
Xcp up upb dn dnb boost vctrl vdum ibcp en vddc 0 cp
* ugb tracking: out = vdum follows inp = vctrl (hold = 0)
vhold0 hold 0 0
vhs0 hs0 0 0
vhs1 hs1 0 0
Xugb vctrl vdum ibub hold hs0 hs1 vlo vmid vhi vctrl vdd 0 ugb
Xlad vlo vmid vhi vdd 0 ladder
Xlpf vctrl 0 vdd 0 lpf

* vctrl holder for the DC part: opened (1e15 Ohm) before the transient
vset vsetn 0 dc {v_mid}
Rset vsetn vctrl 1m
.ic v(vctrl)={v_mid} v(xlpf.z)={v_mid}
* the buffer's hold-only output stage is off here, and its stacks' inner nodes float: without
* a guess the transient's operating point failed at ss, -20 C
.nodeset v(xugb.pb)={vdd} v(xugb.pc)={vdd} v(xugb.nk3)=0 v(xugb.nk4)=0

.control
set num_threads=1
* ---------------------------------------------------------------- DC currents
* Each state is one sweep of vctrl over vlo, vmid and vhi, each point starting from the one before
* (21 separate operating points took three times as long). Results are kept in variables: a vector
* dies with its analysis' plot.
set npts = 3
* UP alone
alter vup dc=$&vddv
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$&vddv
dc vset $&vlov $&sweepend $&tapstepv
let n = min(length(i(vset)), $npts)
set npts = "$&n"
let tmp = i(vset)[0]
set up_vlo = $&tmp
let tmp = i(vset)[1]
set up_vmid = $&tmp
let tmp = i(vset)[2]
set up_vhi = $&tmp
* DN alone
alter vup dc=0
alter vupb dc=$&vddv
alter vdn dc=$&vddv
alter vdnb dc=0
dc vset $&vlov $&sweepend $&tapstepv
let n = min(length(i(vset)), $npts)
set npts = "$&n"
let tmp = -i(vset)[0]
set dn_vlo = $&tmp
let tmp = -i(vset)[1]
set dn_vmid = $&tmp
let tmp = -i(vset)[2]
set dn_vhi = $&tmp
* boost, DN then UP
alter vbst dc=$&vddv
dc vset $&vlov $&sweepend $&tapstepv
let n = min(length(i(vset)), $npts)
set npts = "$&n"
let tmp = -i(vset)[0]
set bdn_vlo = $&tmp
let tmp = -i(vset)[1]
set bdn = $&tmp
let tmp = -i(vset)[2]
set bdn_vhi = $&tmp
alter vup dc=$&vddv
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$&vddv
dc vset $&vlov $&sweepend $&tapstepv
let n = min(length(i(vset)), $npts)
set npts = "$&n"
let tmp = i(vset)[0]
set bup_vlo = $&tmp
let tmp = i(vset)[1]
set bup = $&tmp
let tmp = i(vset)[2]
set bup_vhi = $&tmp
alter vbst dc=0
* leakage with en = 0, up and dn both high (worst: both switches would be on)
alter vup dc=$&vddv
alter vupb dc=0
alter vdn dc=$&vddv
alter vdnb dc=0
alter ven dc=0
dc vset $&vlov $&sweepend $&tapstepv
let n = min(length(i(vset)), $npts)
set npts = "$&n"
let tmp = vecmax(abs(i(vset)))
set leak_en0 = $&tmp
* leakage in lock between pulses: en = 1, no pulses
alter ven dc=$&vddv
alter vup dc=0
alter vupb dc=$&vddv
alter vdn dc=0
alter vdnb dc=$&vddv
dc vset $&vlov $&sweepend $&tapstepv
let n = min(length(i(vset)), $npts)
set npts = "$&n"
let tmp = vecmax(abs(i(vset)))
set leak_idle = $&tmp
let tmp = -i(vddcp)[1]
set idle_idd = $&tmp

let ok = 1
* every sweep ran its three points
if $npts < 3
  let ok = 0
end
let up_ua_vlo = $up_vlo*1e6
let up_ua_vmid = $up_vmid*1e6
let up_ua_vhi = $up_vhi*1e6
let dn_ua_vlo = $dn_vlo*1e6
let dn_ua_vmid = $dn_vmid*1e6
let dn_ua_vhi = $dn_vhi*1e6
let mismatch_pct_vlo = 200*($up_vlo - $dn_vlo)/($up_vlo+$dn_vlo)
let mismatch_pct_vmid = 200*($up_vmid - $dn_vmid)/($up_vmid+$dn_vmid)
let mismatch_pct_vhi = 200*($up_vhi - $dn_vhi)/($up_vhi+$dn_vhi)
let mismatch_pct_worst = abs(mismatch_pct_vlo)
if abs(mismatch_pct_vmid) > mismatch_pct_worst
  let mismatch_pct_worst = abs(mismatch_pct_vmid)
end
if abs(mismatch_pct_vhi) > mismatch_pct_worst
  let mismatch_pct_worst = abs(mismatch_pct_vhi)
end
let leak_na_en0 = $leak_en0*1e9
let leak_na_idle = $leak_idle*1e9
let boost_up_ua = $bup*1e6
let boost_dn_ua = $bdn*1e6
let boost_mismatch_pct = 200*($bup - $bdn)/($bup+$bdn)
* the boosted current over the plain one, largest of UP and DN at the three taps
let boost_ratio_max = $bup_vlo/$up_vlo
foreach ratio $bup/$up_vmid $bup_vhi/$up_vhi $bdn_vlo/$dn_vlo $bdn/$dn_vmid $bdn_vhi/$dn_vhi
  let this = $ratio
  if this > boost_ratio_max
    let boost_ratio_max = this
  end
end
let cp_idd_ua = $idle_idd*1e6
* a current below 50 uA means a pump state failed to bias (or an op did not converge)
if up_ua_vmid < 50
  let ok = 0
end
if dn_ua_vmid < 50
  let ok = 0
end
if ok = 1
  echo "up_ua_vlo = $&up_ua_vlo"
  echo "up_ua_vmid = $&up_ua_vmid"
  echo "up_ua_vhi = $&up_ua_vhi"
  echo "dn_ua_vlo = $&dn_ua_vlo"
  echo "dn_ua_vmid = $&dn_ua_vmid"
  echo "dn_ua_vhi = $&dn_ua_vhi"
  echo "mismatch_pct_vlo = $&mismatch_pct_vlo"
  echo "mismatch_pct_vmid = $&mismatch_pct_vmid"
  echo "mismatch_pct_vhi = $&mismatch_pct_vhi"
  echo "mismatch_pct_worst = $&mismatch_pct_worst"
  echo "leak_na_en0 = $&leak_na_en0"
  echo "leak_na_idle = $&leak_na_idle"
  echo "boost_up_ua = $&boost_up_ua"
  echo "boost_dn_ua = $&boost_dn_ua"
  echo "boost_mismatch_pct = $&boost_mismatch_pct"
  echo "boost_ratio_max = $&boost_ratio_max"
  echo "cp_idd_ua = $&cp_idd_ua"
else
  echo "cp bench: a DC measurement failed, no DC figures printed"
end

* ---------------------------------------------------------------- ripple in lock
alter rset 1e15
alter vup dc=0
alter vupb dc=$&vddv
alter vdn dc=0
alter vdnb dc=$&vddv
* 2 ps steps at most: with 10 ps the kit's devices stalled the solver at the pulse edges at ss
* and ff (time step too small)
tran 2p 14n 0 2p
let ok = 1
* sentinels: a failed meas keeps the old value, so each is preset and checked
let vmax = -1
let vmin = -1
let za = -1
let zb = -1
meas tran vmax max v(vctrl) from=6n to=14n
meas tran vmin min v(vctrl) from=6n to=14n
* same phase of two cycles 8 ns apart, just before a pulse (pulses at 2n + k*4n)
* width of the pump's up and dn pulses at half swing (third pulse)
let half = vddv/2
let upw = -1
let dnw = -1
meas tran upw trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
meas tran dnw trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
meas tran za find v(xlpf.z) at=5.9n
meas tran zb find v(xlpf.z) at=13.9n
foreach found vmax vmin za zb upw dnw
  if $found < 0
    let ok = 0
  end
end
let ripple_mv = (vmax-vmin)*1e3
let up_pulse_ps = upw*1e12
let dn_pulse_ps = dnw*1e12
let drift_uv_cycle = 1e6*(zb-za)/2
if ok = 1
  echo "up_pulse_ps = $&up_pulse_ps"
  echo "dn_pulse_ps = $&dn_pulse_ps"
  echo "ripple_mv = $&ripple_mv"
  echo "drift_uv_cycle = $&drift_uv_cycle"
else
  echo "cp bench: a ripple measurement failed, no ripple figures printed"
end
.endc
.end
