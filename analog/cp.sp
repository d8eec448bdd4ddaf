* cp: current-steering charge pump, Icp ~ 107 uA (x2 with boost)
* Ports: up upb dn dnb boost vctrl vdum ibias en vdd vss
*
* ibias: 10 uA sourced into the diode group A (bias block, iout_cp). Every current source is a
* group of unit stacks: 4 LVT devices in series with one gate (an 80 nm channel) for output
* resistance, >= 32 units a group so that the 10 mV per-device threshold sigma averages down
* (design review, R9). All groups use the same two units, so every ratio is a unit count:
*   A   3 NMOS units, diode on ibias           10 uA
*   B  32 NMOS units, DN sink into sd         107 uA  (32/3 of A)
*   C  32 NMOS units, feeds the PMOS diode D  107 uA
*   D  32 PMOS units, replica of E into r      107 uA  (gate pb, set by the replica amplifier)
*   E  32 PMOS units, UP source into su       107 uA  (1:1 with D)
*   Bb, Eb: 32 units each, joined to B and E through a switch when boost = 1; open when
*   boost = 0 (no current)
* Replica bias: C and D meet at r through copies of the on-switches; a single-stage amplifier
* drives pb until r equals vdum (= vctrl), so D carries exactly C's current at the pump's own
* drain voltages, and UP matches DN across the window whatever the stacks' output resistance.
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
* decoupling on the two gate lines: holds them through the steering edges
Cnb ibias vss {0.2p*cscale}
* Cpb is also the replica loop's dominant pole (see below)
Cpb pb vdd {2p*cscale}

* ---------------------------------------------------------------- replica amplifier
* + input r, - input vdum, output pb: r high (D too strong) raises pb. NMOS pair in weak
* inversion so it works with vdum at vlo on 0.7 V. Loop gain ~ 25 (amp) x 25 (gm_D / g_r);
* Cpb = 2 pF puts the crossover near 100 MHz, below r's pole (~300 MHz).
Nrt ta ibias vss vss nmos_lvt l=20n nfin=1          $ tail ~10 uA at ibias's Vgs, low Vdsat
Nri1 ad r ta vss nmos_lvt l=20n nfin=4              $ + input, weak inversion (Vgs ~ 0.2 V)
Nri2 pb vdum ta vss nmos_lvt l=20n nfin=4           $ - input, matches Nri1
Nrm1 ad ad vdd vdd pmos_lvt l=20n nfin=2            $ mirror diode, ~5 uA
Nrm2 pb ad vdd vdd pmos_lvt l=20n nfin=2            $ mirror output, matches Nrm1
* switch replicas: same size as the steering switches, always on
Nrs1 r vdd rc vss nmos_lvt l=20n nfin=24            $ copy of Nsd1 (on)
Nrs2 r vss rd vdd pmos_lvt l=20n nfin=40            $ copy of Nsu1 (on)

* B: DN sink, 32 units, 32/3 of A
Xdn1 sd ibias vss cp_nu
Xdn2 sd ibias vss cp_nu
Xdn3 sd ibias vss cp_nu
Xdn4 sd ibias vss cp_nu
Xdn5 sd ibias vss cp_nu
Xdn6 sd ibias vss cp_nu
Xdn7 sd ibias vss cp_nu
Xdn8 sd ibias vss cp_nu
Xdn9 sd ibias vss cp_nu
Xdn10 sd ibias vss cp_nu
Xdn11 sd ibias vss cp_nu
Xdn12 sd ibias vss cp_nu
Xdn13 sd ibias vss cp_nu
Xdn14 sd ibias vss cp_nu
Xdn15 sd ibias vss cp_nu
Xdn16 sd ibias vss cp_nu
Xdn17 sd ibias vss cp_nu
Xdn18 sd ibias vss cp_nu
Xdn19 sd ibias vss cp_nu
Xdn20 sd ibias vss cp_nu
Xdn21 sd ibias vss cp_nu
Xdn22 sd ibias vss cp_nu
Xdn23 sd ibias vss cp_nu
Xdn24 sd ibias vss cp_nu
Xdn25 sd ibias vss cp_nu
Xdn26 sd ibias vss cp_nu
Xdn27 sd ibias vss cp_nu
Xdn28 sd ibias vss cp_nu
Xdn29 sd ibias vss cp_nu
Xdn30 sd ibias vss cp_nu
Xdn31 sd ibias vss cp_nu
Xdn32 sd ibias vss cp_nu

* C: 32 units, the replica of B, into rc
Xc1 rc ibias vss cp_nu
Xc2 rc ibias vss cp_nu
Xc3 rc ibias vss cp_nu
Xc4 rc ibias vss cp_nu
Xc5 rc ibias vss cp_nu
Xc6 rc ibias vss cp_nu
Xc7 rc ibias vss cp_nu
Xc8 rc ibias vss cp_nu
Xc9 rc ibias vss cp_nu
Xc10 rc ibias vss cp_nu
Xc11 rc ibias vss cp_nu
Xc12 rc ibias vss cp_nu
Xc13 rc ibias vss cp_nu
Xc14 rc ibias vss cp_nu
Xc15 rc ibias vss cp_nu
Xc16 rc ibias vss cp_nu
Xc17 rc ibias vss cp_nu
Xc18 rc ibias vss cp_nu
Xc19 rc ibias vss cp_nu
Xc20 rc ibias vss cp_nu
Xc21 rc ibias vss cp_nu
Xc22 rc ibias vss cp_nu
Xc23 rc ibias vss cp_nu
Xc24 rc ibias vss cp_nu
Xc25 rc ibias vss cp_nu
Xc26 rc ibias vss cp_nu
Xc27 rc ibias vss cp_nu
Xc28 rc ibias vss cp_nu
Xc29 rc ibias vss cp_nu
Xc30 rc ibias vss cp_nu
Xc31 rc ibias vss cp_nu
Xc32 rc ibias vss cp_nu

* D: 32 PMOS units, the replica of E, into rd
Xd1 rd pb vdd cp_pu
Xd2 rd pb vdd cp_pu
Xd3 rd pb vdd cp_pu
Xd4 rd pb vdd cp_pu
Xd5 rd pb vdd cp_pu
Xd6 rd pb vdd cp_pu
Xd7 rd pb vdd cp_pu
Xd8 rd pb vdd cp_pu
Xd9 rd pb vdd cp_pu
Xd10 rd pb vdd cp_pu
Xd11 rd pb vdd cp_pu
Xd12 rd pb vdd cp_pu
Xd13 rd pb vdd cp_pu
Xd14 rd pb vdd cp_pu
Xd15 rd pb vdd cp_pu
Xd16 rd pb vdd cp_pu
Xd17 rd pb vdd cp_pu
Xd18 rd pb vdd cp_pu
Xd19 rd pb vdd cp_pu
Xd20 rd pb vdd cp_pu
Xd21 rd pb vdd cp_pu
Xd22 rd pb vdd cp_pu
Xd23 rd pb vdd cp_pu
Xd24 rd pb vdd cp_pu
Xd25 rd pb vdd cp_pu
Xd26 rd pb vdd cp_pu
Xd27 rd pb vdd cp_pu
Xd28 rd pb vdd cp_pu
Xd29 rd pb vdd cp_pu
Xd30 rd pb vdd cp_pu
Xd31 rd pb vdd cp_pu
Xd32 rd pb vdd cp_pu

* E: UP source, 32 units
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

* Bb: boost DN sink, 32 units, into sdb
Xbdn1 sdb ibias vss cp_nu
Xbdn2 sdb ibias vss cp_nu
Xbdn3 sdb ibias vss cp_nu
Xbdn4 sdb ibias vss cp_nu
Xbdn5 sdb ibias vss cp_nu
Xbdn6 sdb ibias vss cp_nu
Xbdn7 sdb ibias vss cp_nu
Xbdn8 sdb ibias vss cp_nu
Xbdn9 sdb ibias vss cp_nu
Xbdn10 sdb ibias vss cp_nu
Xbdn11 sdb ibias vss cp_nu
Xbdn12 sdb ibias vss cp_nu
Xbdn13 sdb ibias vss cp_nu
Xbdn14 sdb ibias vss cp_nu
Xbdn15 sdb ibias vss cp_nu
Xbdn16 sdb ibias vss cp_nu
Xbdn17 sdb ibias vss cp_nu
Xbdn18 sdb ibias vss cp_nu
Xbdn19 sdb ibias vss cp_nu
Xbdn20 sdb ibias vss cp_nu
Xbdn21 sdb ibias vss cp_nu
Xbdn22 sdb ibias vss cp_nu
Xbdn23 sdb ibias vss cp_nu
Xbdn24 sdb ibias vss cp_nu
Xbdn25 sdb ibias vss cp_nu
Xbdn26 sdb ibias vss cp_nu
Xbdn27 sdb ibias vss cp_nu
Xbdn28 sdb ibias vss cp_nu
Xbdn29 sdb ibias vss cp_nu
Xbdn30 sdb ibias vss cp_nu
Xbdn31 sdb ibias vss cp_nu
Xbdn32 sdb ibias vss cp_nu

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
