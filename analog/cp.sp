* cp: current-steering charge pump, Icp ~ 107 uA (x2 with boost)
* Ports: up upb dn dnb boost vctrl vdum ibias en vdd vss
*
* ibias: 10 uA sourced into the diode group A (bias block, iout_cp). Every current source is a
* group of unit stacks: 4 LVT devices in series with one gate (an 80 nm channel) for output
* resistance, >= 32 units a group so that the 10 mV per-device threshold sigma averages down
* (design review, R9). All groups use the same two units, so every ratio is a unit count:
*   A   3 NMOS units, diode on ibias           10 uA
*   C   8 NMOS units, feeds the PMOS diode D   27 uA  (8/3 of A)
*   D   8 PMOS units, diode on pb              27 uA
*   E  32 PMOS units, UP source into su       107 uA  (32/8 of D)
*   R  32 PMOS units, replica of E into r     107 uA
*   S  32 NMOS units, replica of B into r     107 uA  (gate nbx, set by the replica amplifier)
*   B  32 NMOS units, DN sink into sd, gate nbx
*   Bb, Eb: 32 units each, joined to B and E through a switch when boost = 1; open when
*   boost = 0 (no current)
* Replica bias: R and S meet at r through copies of the on-switches; a single-stage amplifier
* drives the sinks' gate nbx until r equals vctrl, so S (and B) carry exactly R's (and
* E's) current at the pump's own drain voltages, and UP matches DN across the window whatever
* the stacks' output resistance. The amplifier drives the NMOS gate (~0.45 V), not the PMOS
* one (~0.25 V at ss): an NMOS-input stage cannot pull its output that far below its inputs.
* It senses vctrl itself, not vdum: with DN on for long, vdum carries the whole UP current and
* may drift, and the DN current must not follow it.
* C and D only set the absolute current (they are common to UP and DN).
* Steering: su goes to vctrl while (up & en), else to vdum; sd comes from vctrl while
* (dn & en), else from vdum. The ugb holds vdum at vctrl, so the sources never see a jump
* in drain voltage and the off switches see only the buffer's tracking error (no leakage).
* The comparators (two StrongARMs) also sit on vctrl: their kickback is measured on the
* loop level, not here.

* NMOS unit: 4 in series, 1 fin each: 3.3 uA at Vgs ~ 0.43 V (gm/I ~ 9 /V), knee ~ 0.2 V
.subckt cp_nu d g vb
N1 d g n1 vb nmos_lvt l=20n nfin=1   $ top of the 80 nm stack
N2 n1 g n2 vb nmos_lvt l=20n nfin=1  $ stack for output resistance and averaging
N3 n2 g n3 vb nmos_lvt l=20n nfin=1  $ stack for output resistance and averaging
N4 n3 g vb vb nmos_lvt l=20n nfin=1  $ bottom of the stack
Cw_n1 n1 0 {cwire}
Cw_n2 n2 0 {cwire}
Cw_n3 n3 0 {cwire}
.ends cp_nu

* PMOS unit: 4 in series, 2 fins each (PMOS is ~0.6x NMOS per fin): 3.3 uA at Vsg ~ 0.40 V
.subckt cp_pu d g vb
N1 d g p1 vb pmos_lvt l=20n nfin=2   $ top of the 80 nm stack
N2 p1 g p2 vb pmos_lvt l=20n nfin=2  $ stack for output resistance and averaging
N3 p2 g p3 vb pmos_lvt l=20n nfin=2  $ stack for output resistance and averaging
N4 p3 g vb vb pmos_lvt l=20n nfin=2  $ source end of the stack
Cw_p1 p1 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_p3 p3 0 {cwire}
.ends cp_pu

.subckt cp up upb dn dnb boost vctrl vdum ibias en vdd vss

* ---------------------------------------------------------------- bias
* A: the 10 uA diode; 3 units at the units' nominal density
XA1 ibias ibias vss cp_nu
XA2 ibias ibias vss cp_nu
XA3 ibias ibias vss cp_nu
* decoupling on the UP gate line: holds it through the steering edges
Cpb pb vdd {0.2p*cscale}
* Cnbx is also the replica loop's dominant pole (see below)
Cnbx nbx vss {2p*cscale}

* ---------------------------------------------------------------- replica amplifier
* + input r, - input vctrl, output nbx: r high (R stronger than S) raises nbx. NMOS pair in
* weak inversion so it works with vctrl at vlo on 0.7 V. Hand estimate: loop gain ~ 25 (amp)
* x 25 (gm_S / g_r); Cnbx = 2 pF puts the crossover near 100 MHz, below r's pole (~300 MHz).
Nrt ta ibias vss vss nmos_lvt l=20n nfin=1          $ tail ~10 uA at ibias's Vgs, low Vdsat
Nri1 ad r ta vss nmos_lvt l=20n nfin=4              $ + input, weak inversion (Vgs ~ 0.2 V)
Nri2 nbx vctrl ta vss nmos_lvt l=20n nfin=4         $ - input, matches Nri1
Nrm1 ad ad vdd vdd pmos_lvt l=20n nfin=4            $ mirror diode, ~5 uA, low Vsg for headroom
Nrm2 nbx ad vdd vdd pmos_lvt l=20n nfin=4           $ mirror output, matches Nrm1
* switch replicas: same size as the steering switches, always on
Nrs1 r vdd rc vss nmos_lvt l=20n nfin=24            $ copy of Nsd1 (on)
Nrs2 r vss rd vdd pmos_lvt l=20n nfin=40            $ copy of Nsu1 (on)

* C: 8 NMOS units feeding the PMOS diode D
Xc1 pb ibias vss cp_nu
Xc2 pb ibias vss cp_nu
Xc3 pb ibias vss cp_nu
Xc4 pb ibias vss cp_nu
Xc5 pb ibias vss cp_nu
Xc6 pb ibias vss cp_nu
Xc7 pb ibias vss cp_nu
Xc8 pb ibias vss cp_nu

* D: 8 PMOS units, diode on pb
Xd1 pb pb vdd cp_pu
Xd2 pb pb vdd cp_pu
Xd3 pb pb vdd cp_pu
Xd4 pb pb vdd cp_pu
Xd5 pb pb vdd cp_pu
Xd6 pb pb vdd cp_pu
Xd7 pb pb vdd cp_pu
Xd8 pb pb vdd cp_pu

* E: UP source, 32 units, 4x D
Xup1 su pb vdd cp_pu
Xup2 su pb vdd cp_pu
Xup3 su pb vdd cp_pu
Xup4 su pb vdd cp_pu
Xup5 su pb vdd cp_pu
Xup6 su pb vdd cp_pu
Xup7 su pb vdd cp_pu
Xup8 su pb vdd cp_pu
Xup9 su pb vdd cp_pu
Xup10 su pb vdd cp_pu
Xup11 su pb vdd cp_pu
Xup12 su pb vdd cp_pu
Xup13 su pb vdd cp_pu
Xup14 su pb vdd cp_pu
Xup15 su pb vdd cp_pu
Xup16 su pb vdd cp_pu
Xup17 su pb vdd cp_pu
Xup18 su pb vdd cp_pu
Xup19 su pb vdd cp_pu
Xup20 su pb vdd cp_pu
Xup21 su pb vdd cp_pu
Xup22 su pb vdd cp_pu
Xup23 su pb vdd cp_pu
Xup24 su pb vdd cp_pu
Xup25 su pb vdd cp_pu
Xup26 su pb vdd cp_pu
Xup27 su pb vdd cp_pu
Xup28 su pb vdd cp_pu
Xup29 su pb vdd cp_pu
Xup30 su pb vdd cp_pu
Xup31 su pb vdd cp_pu
Xup32 su pb vdd cp_pu

* R: replica of E, 32 units, into rd
Xr1 rd pb vdd cp_pu
Xr2 rd pb vdd cp_pu
Xr3 rd pb vdd cp_pu
Xr4 rd pb vdd cp_pu
Xr5 rd pb vdd cp_pu
Xr6 rd pb vdd cp_pu
Xr7 rd pb vdd cp_pu
Xr8 rd pb vdd cp_pu
Xr9 rd pb vdd cp_pu
Xr10 rd pb vdd cp_pu
Xr11 rd pb vdd cp_pu
Xr12 rd pb vdd cp_pu
Xr13 rd pb vdd cp_pu
Xr14 rd pb vdd cp_pu
Xr15 rd pb vdd cp_pu
Xr16 rd pb vdd cp_pu
Xr17 rd pb vdd cp_pu
Xr18 rd pb vdd cp_pu
Xr19 rd pb vdd cp_pu
Xr20 rd pb vdd cp_pu
Xr21 rd pb vdd cp_pu
Xr22 rd pb vdd cp_pu
Xr23 rd pb vdd cp_pu
Xr24 rd pb vdd cp_pu
Xr25 rd pb vdd cp_pu
Xr26 rd pb vdd cp_pu
Xr27 rd pb vdd cp_pu
Xr28 rd pb vdd cp_pu
Xr29 rd pb vdd cp_pu
Xr30 rd pb vdd cp_pu
Xr31 rd pb vdd cp_pu
Xr32 rd pb vdd cp_pu

* S: replica of B, 32 units, into rc
Xs1 rc nbx vss cp_nu
Xs2 rc nbx vss cp_nu
Xs3 rc nbx vss cp_nu
Xs4 rc nbx vss cp_nu
Xs5 rc nbx vss cp_nu
Xs6 rc nbx vss cp_nu
Xs7 rc nbx vss cp_nu
Xs8 rc nbx vss cp_nu
Xs9 rc nbx vss cp_nu
Xs10 rc nbx vss cp_nu
Xs11 rc nbx vss cp_nu
Xs12 rc nbx vss cp_nu
Xs13 rc nbx vss cp_nu
Xs14 rc nbx vss cp_nu
Xs15 rc nbx vss cp_nu
Xs16 rc nbx vss cp_nu
Xs17 rc nbx vss cp_nu
Xs18 rc nbx vss cp_nu
Xs19 rc nbx vss cp_nu
Xs20 rc nbx vss cp_nu
Xs21 rc nbx vss cp_nu
Xs22 rc nbx vss cp_nu
Xs23 rc nbx vss cp_nu
Xs24 rc nbx vss cp_nu
Xs25 rc nbx vss cp_nu
Xs26 rc nbx vss cp_nu
Xs27 rc nbx vss cp_nu
Xs28 rc nbx vss cp_nu
Xs29 rc nbx vss cp_nu
Xs30 rc nbx vss cp_nu
Xs31 rc nbx vss cp_nu
Xs32 rc nbx vss cp_nu

* B: DN sink, 32 units
Xdn1 sd nbx vss cp_nu
Xdn2 sd nbx vss cp_nu
Xdn3 sd nbx vss cp_nu
Xdn4 sd nbx vss cp_nu
Xdn5 sd nbx vss cp_nu
Xdn6 sd nbx vss cp_nu
Xdn7 sd nbx vss cp_nu
Xdn8 sd nbx vss cp_nu
Xdn9 sd nbx vss cp_nu
Xdn10 sd nbx vss cp_nu
Xdn11 sd nbx vss cp_nu
Xdn12 sd nbx vss cp_nu
Xdn13 sd nbx vss cp_nu
Xdn14 sd nbx vss cp_nu
Xdn15 sd nbx vss cp_nu
Xdn16 sd nbx vss cp_nu
Xdn17 sd nbx vss cp_nu
Xdn18 sd nbx vss cp_nu
Xdn19 sd nbx vss cp_nu
Xdn20 sd nbx vss cp_nu
Xdn21 sd nbx vss cp_nu
Xdn22 sd nbx vss cp_nu
Xdn23 sd nbx vss cp_nu
Xdn24 sd nbx vss cp_nu
Xdn25 sd nbx vss cp_nu
Xdn26 sd nbx vss cp_nu
Xdn27 sd nbx vss cp_nu
Xdn28 sd nbx vss cp_nu
Xdn29 sd nbx vss cp_nu
Xdn30 sd nbx vss cp_nu
Xdn31 sd nbx vss cp_nu
Xdn32 sd nbx vss cp_nu

* Eb: boost UP source, 32 units, into sub
Xbup1 sub pb vdd cp_pu
Xbup2 sub pb vdd cp_pu
Xbup3 sub pb vdd cp_pu
Xbup4 sub pb vdd cp_pu
Xbup5 sub pb vdd cp_pu
Xbup6 sub pb vdd cp_pu
Xbup7 sub pb vdd cp_pu
Xbup8 sub pb vdd cp_pu
Xbup9 sub pb vdd cp_pu
Xbup10 sub pb vdd cp_pu
Xbup11 sub pb vdd cp_pu
Xbup12 sub pb vdd cp_pu
Xbup13 sub pb vdd cp_pu
Xbup14 sub pb vdd cp_pu
Xbup15 sub pb vdd cp_pu
Xbup16 sub pb vdd cp_pu
Xbup17 sub pb vdd cp_pu
Xbup18 sub pb vdd cp_pu
Xbup19 sub pb vdd cp_pu
Xbup20 sub pb vdd cp_pu
Xbup21 sub pb vdd cp_pu
Xbup22 sub pb vdd cp_pu
Xbup23 sub pb vdd cp_pu
Xbup24 sub pb vdd cp_pu
Xbup25 sub pb vdd cp_pu
Xbup26 sub pb vdd cp_pu
Xbup27 sub pb vdd cp_pu
Xbup28 sub pb vdd cp_pu
Xbup29 sub pb vdd cp_pu
Xbup30 sub pb vdd cp_pu
Xbup31 sub pb vdd cp_pu
Xbup32 sub pb vdd cp_pu

* Bb: boost DN sink, 32 units, into sdb
Xbdn1 sdb nbx vss cp_nu
Xbdn2 sdb nbx vss cp_nu
Xbdn3 sdb nbx vss cp_nu
Xbdn4 sdb nbx vss cp_nu
Xbdn5 sdb nbx vss cp_nu
Xbdn6 sdb nbx vss cp_nu
Xbdn7 sdb nbx vss cp_nu
Xbdn8 sdb nbx vss cp_nu
Xbdn9 sdb nbx vss cp_nu
Xbdn10 sdb nbx vss cp_nu
Xbdn11 sdb nbx vss cp_nu
Xbdn12 sdb nbx vss cp_nu
Xbdn13 sdb nbx vss cp_nu
Xbdn14 sdb nbx vss cp_nu
Xbdn15 sdb nbx vss cp_nu
Xbdn16 sdb nbx vss cp_nu
Xbdn17 sdb nbx vss cp_nu
Xbdn18 sdb nbx vss cp_nu
Xbdn19 sdb nbx vss cp_nu
Xbdn20 sdb nbx vss cp_nu
Xbdn21 sdb nbx vss cp_nu
Xbdn22 sdb nbx vss cp_nu
Xbdn23 sdb nbx vss cp_nu
Xbdn24 sdb nbx vss cp_nu
Xbdn25 sdb nbx vss cp_nu
Xbdn26 sdb nbx vss cp_nu
Xbdn27 sdb nbx vss cp_nu
Xbdn28 sdb nbx vss cp_nu
Xbdn29 sdb nbx vss cp_nu
Xbdn30 sdb nbx vss cp_nu
Xbdn31 sdb nbx vss cp_nu
Xbdn32 sdb nbx vss cp_nu

* ---------------------------------------------------------------- boost switches
* Bb and Eb stay biased; boost = 0 opens their drains, so they carry no current and their
* stack nodes sit at the rail (gates parked at the rails would leave 192 stack nodes floating
* between off devices, and the operating point would not converge)
Nbi1 boostb boost vss vss nmos_lvt l=20n nfin=1    $ boost inverter, static control
Nbi2 boostb boost vdd vdd pmos_lvt l=20n nfin=1    $ minimum device
Nbs1 sd boost sdb vss nmos_lvt l=20n nfin=24       $ Bb into sd; as wide as Nsd1: ~20 mV at vlo
Nbs2 su boostb sub vdd pmos_lvt l=20n nfin=40      $ Eb into su; as wide as Nsu1: ~20 mV at vhi

* ---------------------------------------------------------------- steering logic
* gup = NAND(up, en): low puts su on vctrl; gupd = NOR(upb, enb): low puts su on vdum
* gdn = NOR(dnb, enb): high puts sd on vctrl; gdnd = NAND(dn, en): high puts sd on vdum
* Each side has one NAND and one NOR of the same strength, so UP and DN see equal delays.
Nen1 enb en vss vss nmos_lvt l=20n nfin=1          $ en inverter, static control
Nen2 enb en vdd vdd pmos_lvt l=20n nfin=2          $ drives four gate inputs
* gup = NAND(up, en)
Nga1 gup up ga vss nmos_lvt l=20n nfin=6           $ series pull-down, 2x for the stack
Nga2 ga en vss vss nmos_lvt l=20n nfin=6           $ series pull-down (en: static)
Nga3 gup up vdd vdd pmos_lvt l=20n nfin=4          $ pull-up, turns the switch off
Nga4 gup en vdd vdd pmos_lvt l=20n nfin=4          $ pull-up when disabled
* gupd = NOR(upb, enb)
Ngb1 gupd upb vss vss nmos_lvt l=20n nfin=3        $ pull-down, turns the vdum switch on
Ngb2 gupd enb vss vss nmos_lvt l=20n nfin=3        $ pull-down when disabled
Ngb3 gupd upb gb vdd pmos_lvt l=20n nfin=8         $ series pull-up, 2x for the stack
Ngb4 gb enb vdd vdd pmos_lvt l=20n nfin=8          $ series pull-up (enb: static)
* gdn = NOR(dnb, enb)
Ngc1 gdn dnb vss vss nmos_lvt l=20n nfin=3         $ pull-down, turns the switch off
Ngc2 gdn enb vss vss nmos_lvt l=20n nfin=3         $ pull-down when disabled
Ngc3 gdn dnb gc vdd pmos_lvt l=20n nfin=8          $ series pull-up, 2x for the stack
Ngc4 gc enb vdd vdd pmos_lvt l=20n nfin=8          $ series pull-up (enb: static)
* gdnd = NAND(dn, en)
Ngd1 gdnd dn gd vss nmos_lvt l=20n nfin=6          $ series pull-down, 2x for the stack
Ngd2 gd en vss vss nmos_lvt l=20n nfin=6           $ series pull-down (en: static)
Ngd3 gdnd dn vdd vdd pmos_lvt l=20n nfin=4         $ pull-up, turns the vdum switch on
Ngd4 gdnd en vdd vdd pmos_lvt l=20n nfin=4         $ pull-up when disabled

* ---------------------------------------------------------------- steering switches
* sized for 214 uA (boost) at the window's edge: ~40 mV drop at vhi (PMOS) and vlo (NMOS)
Nsu1 vctrl gup su vdd pmos_lvt l=20n nfin=40       $ UP onto vctrl
Nsu2 vdum gupd su vdd pmos_lvt l=20n nfin=40       $ UP into the dummy, matches Nsu1
Nsd1 vctrl gdn sd vss nmos_lvt l=20n nfin=24       $ DN from vctrl
Nsd2 vdum gdnd sd vss nmos_lvt l=20n nfin=24       $ DN from the dummy, matches Nsd1

* ---------------------------------------------------------------- wire loads
Cw_vctrl vctrl 0 {cwire}
Cw_su su 0 {cwire}
Cw_sd sd 0 {cwire}
Cw_pb pb 0 {cwire}
Cw_nbx nbx 0 {cwire}
Cw_r r 0 {cwire}
Cw_rc rc 0 {cwire}
Cw_rd rd 0 {cwire}
Cw_ta ta 0 {cwire}
Cw_ad ad 0 {cwire}
Cw_sdb sdb 0 {cwire}
Cw_sub sub 0 {cwire}
Cw_boostb boostb 0 {cwire}
Cw_enb enb 0 {cwire}
Cw_gup gup 0 {cwire}
Cw_gupd gupd 0 {cwire}
Cw_gdn gdn 0 {cwire}
Cw_gdnd gdnd 0 {cwire}
Cw_ga ga 0 {cwire}
Cw_gb gb 0 {cwire}
Cw_gc gc 0 {cwire}
Cw_gd gd 0 {cwire}
.ends cp
