* cp: current-steering charge pump, Icp ~ 107 uA, x1.2 with boost

.subckt cp up upb dn dnb boost vctrl vdum ibias en vdd vss

* ---------------------------------------------------------------- current sources
* Each group is m unit stacks of four 20 nm devices under one gate (an 80 nm channel), written
* as one stack whose devices carry m, with m wire loads on each inner net. m stays on the device
* lines because ngspice does not pass an instance's m to the FinFETs. The mismatch bench expands
* the groups so that each unit draws its own offset.

* A: diode on ibias, 10 uA
Na1 ibias ibias a1 vss nmos_lvt l=20n nfin=1 m=3           $ 3 units: 3.3 uA each at Vgs ~ 0.43 V, gm/I ~ 9 /V
Na2 a1 ibias a2 vss nmos_lvt l=20n nfin=1 m=3              $ stack for output resistance and averaging
Na3 a2 ibias a3 vss nmos_lvt l=20n nfin=1 m=3              $ 80 nm stack
Na4 a3 ibias vss vss nmos_lvt l=20n nfin=1 m=3             $ source end of the stack
Cw_a1 a1 0 {3*cwire}
Cw_a2 a2 0 {3*cwire}
Cw_a3 a3 0 {3*cwire}

* C: feeds the PMOS diode D, 27 uA
Nc1 pb ibias c1 vss nmos_lvt l=20n nfin=1 m=8              $ 8 units: 8/3 of A, enough current to hold pb stiff
Nc2 c1 ibias c2 vss nmos_lvt l=20n nfin=1 m=8              $ 80 nm stack: output resistance
Nc3 c2 ibias c3 vss nmos_lvt l=20n nfin=1 m=8              $ 80 nm stack
Nc4 c3 ibias vss vss nmos_lvt l=20n nfin=1 m=8             $ source end of the stack
Cw_c1 c1 0 {8*cwire}
Cw_c2 c2 0 {8*cwire}
Cw_c3 c3 0 {8*cwire}

* D: diode on pb
Nd1 pb pb d1 vdd pmos_lvt l=20n nfin=2 m=8                 $ 8 units, 2 fins (PMOS ~0.6x NMOS a fin): 3.3 uA each
Nd2 d1 pb d2 vdd pmos_lvt l=20n nfin=2 m=8                 $ 80 nm stack: output resistance
Nd3 d2 pb d3 vdd pmos_lvt l=20n nfin=2 m=8                 $ 80 nm stack
Nd4 d3 pb vdd vdd pmos_lvt l=20n nfin=2 m=8                $ source end of the stack
Cw_d1 d1 0 {8*cwire}
Cw_d2 d2 0 {8*cwire}
Cw_d3 d3 0 {8*cwire}

* E: UP source into su, 107 uA
Ne1 su pb e1 vdd pmos_lvt l=20n nfin=2 m=32                $ 32 units (R9): 10 mV a device averages to ~1.6 % a group
Ne2 e1 pb e2 vdd pmos_lvt l=20n nfin=2 m=32                $ 80 nm stack: output resistance
Ne3 e2 pb e3 vdd pmos_lvt l=20n nfin=2 m=32                $ 80 nm stack
Ne4 e3 pb vdd vdd pmos_lvt l=20n nfin=2 m=32               $ source end of the stack
Cw_e1 e1 0 {32*cwire}
Cw_e2 e2 0 {32*cwire}
Cw_e3 e3 0 {32*cwire}

* R: replica of E into rd
Nr1 rd pb r1 vdd pmos_lvt l=20n nfin=2 m=32                $ 32 units: matches E, so the replica carries E's current
Nr2 r1 pb r2 vdd pmos_lvt l=20n nfin=2 m=32                $ 80 nm stack: output resistance
Nr3 r2 pb r3 vdd pmos_lvt l=20n nfin=2 m=32                $ 80 nm stack
Nr4 r3 pb vdd vdd pmos_lvt l=20n nfin=2 m=32               $ source end of the stack
Cw_r1 r1 0 {32*cwire}
Cw_r2 r2 0 {32*cwire}
Cw_r3 r3 0 {32*cwire}

* S: replica of B into rc
Ns1 rc nbx s1 vss nmos_lvt l=20n nfin=1 m=32               $ 32 units: matches B, set by the replica amplifier
Ns2 s1 nbx s2 vss nmos_lvt l=20n nfin=1 m=32               $ 80 nm stack: output resistance
Ns3 s2 nbx s3 vss nmos_lvt l=20n nfin=1 m=32               $ 80 nm stack
Ns4 s3 nbx vss vss nmos_lvt l=20n nfin=1 m=32              $ source end of the stack
Cw_s1 s1 0 {32*cwire}
Cw_s2 s2 0 {32*cwire}
Cw_s3 s3 0 {32*cwire}

* B: DN sink from sd
Nb1 sd nbx b1 vss nmos_lvt l=20n nfin=1 m=32               $ 32 units (R9), the same as S
Nb2 b1 nbx b2 vss nmos_lvt l=20n nfin=1 m=32               $ 80 nm stack: output resistance
Nb3 b2 nbx b3 vss nmos_lvt l=20n nfin=1 m=32               $ 80 nm stack
Nb4 b3 nbx vss vss nmos_lvt l=20n nfin=1 m=32              $ source end of the stack
Cw_b1 b1 0 {32*cwire}
Cw_b2 b2 0 {32*cwire}
Cw_b3 b3 0 {32*cwire}

* Eb, Bb: boost source into sub and sink from sdb, 0.2 of E and B (x1.2 with boost, the cap
* that keeps every bandwidth under 12.5 MHz). Each is 32 units of 1-fin stacks, so the boost
* branch matches as the pump does; a stack carries 0.2 of E's or B's unit at the same gate.
Neb1 sub pb eb1 vdd pmos_lvt l=20n nfin=1 m=32             $ 32 units of a 10-deep stack (200 nm): 0.2 of E's 2-fin 80 nm unit
Neb2 eb1 pb eb2 vdd pmos_lvt l=20n nfin=1 m=32             $ 200 nm stack
Neb3 eb2 pb eb3 vdd pmos_lvt l=20n nfin=1 m=32             $ 200 nm stack
Neb4 eb3 pb eb4 vdd pmos_lvt l=20n nfin=1 m=32             $ 200 nm stack
Neb5 eb4 pb eb5 vdd pmos_lvt l=20n nfin=1 m=32             $ 200 nm stack
Neb6 eb5 pb eb6 vdd pmos_lvt l=20n nfin=1 m=32             $ 200 nm stack
Neb7 eb6 pb eb7 vdd pmos_lvt l=20n nfin=1 m=32             $ 200 nm stack
Neb8 eb7 pb eb8 vdd pmos_lvt l=20n nfin=1 m=32             $ 200 nm stack
Neb9 eb8 pb eb9 vdd pmos_lvt l=20n nfin=1 m=32             $ 200 nm stack
Neb10 eb9 pb vdd vdd pmos_lvt l=20n nfin=1 m=32            $ source end of the stack
Cw_eb1 eb1 0 {32*cwire}
Cw_eb2 eb2 0 {32*cwire}
Cw_eb3 eb3 0 {32*cwire}
Cw_eb4 eb4 0 {32*cwire}
Cw_eb5 eb5 0 {32*cwire}
Cw_eb6 eb6 0 {32*cwire}
Cw_eb7 eb7 0 {32*cwire}
Cw_eb8 eb8 0 {32*cwire}
Cw_eb9 eb9 0 {32*cwire}
Nbb1 sdb nbx bb1 vss nmos_lvt l=20n nfin=1 m=32            $ 32 units of a 20-deep stack (400 nm): 0.2 of B's 1-fin 80 nm unit
Nbb2 bb1 nbx bb2 vss nmos_lvt l=20n nfin=1 m=32            $ 400 nm stack
Nbb3 bb2 nbx bb3 vss nmos_lvt l=20n nfin=1 m=32            $ 400 nm stack
Nbb4 bb3 nbx bb4 vss nmos_lvt l=20n nfin=1 m=32            $ 400 nm stack
Nbb5 bb4 nbx bb5 vss nmos_lvt l=20n nfin=1 m=32            $ 400 nm stack
Nbb6 bb5 nbx bb6 vss nmos_lvt l=20n nfin=1 m=32            $ 400 nm stack
Nbb7 bb6 nbx bb7 vss nmos_lvt l=20n nfin=1 m=32            $ 400 nm stack
Nbb8 bb7 nbx bb8 vss nmos_lvt l=20n nfin=1 m=32            $ 400 nm stack
Nbb9 bb8 nbx bb9 vss nmos_lvt l=20n nfin=1 m=32            $ 400 nm stack
Nbb10 bb9 nbx bb10 vss nmos_lvt l=20n nfin=1 m=32          $ 400 nm stack
Nbb11 bb10 nbx bb11 vss nmos_lvt l=20n nfin=1 m=32         $ 400 nm stack
Nbb12 bb11 nbx bb12 vss nmos_lvt l=20n nfin=1 m=32         $ 400 nm stack
Nbb13 bb12 nbx bb13 vss nmos_lvt l=20n nfin=1 m=32         $ 400 nm stack
Nbb14 bb13 nbx bb14 vss nmos_lvt l=20n nfin=1 m=32         $ 400 nm stack
Nbb15 bb14 nbx bb15 vss nmos_lvt l=20n nfin=1 m=32         $ 400 nm stack
Nbb16 bb15 nbx bb16 vss nmos_lvt l=20n nfin=1 m=32         $ 400 nm stack
Nbb17 bb16 nbx bb17 vss nmos_lvt l=20n nfin=1 m=32         $ 400 nm stack
Nbb18 bb17 nbx bb18 vss nmos_lvt l=20n nfin=1 m=32         $ 400 nm stack
Nbb19 bb18 nbx bb19 vss nmos_lvt l=20n nfin=1 m=32         $ 400 nm stack
Nbb20 bb19 nbx vss vss nmos_lvt l=20n nfin=1 m=32          $ source end of the stack
Cw_bb1 bb1 0 {32*cwire}
Cw_bb2 bb2 0 {32*cwire}
Cw_bb3 bb3 0 {32*cwire}
Cw_bb4 bb4 0 {32*cwire}
Cw_bb5 bb5 0 {32*cwire}
Cw_bb6 bb6 0 {32*cwire}
Cw_bb7 bb7 0 {32*cwire}
Cw_bb8 bb8 0 {32*cwire}
Cw_bb9 bb9 0 {32*cwire}
Cw_bb10 bb10 0 {32*cwire}
Cw_bb11 bb11 0 {32*cwire}
Cw_bb12 bb12 0 {32*cwire}
Cw_bb13 bb13 0 {32*cwire}
Cw_bb14 bb14 0 {32*cwire}
Cw_bb15 bb15 0 {32*cwire}
Cw_bb16 bb16 0 {32*cwire}
Cw_bb17 bb17 0 {32*cwire}
Cw_bb18 bb18 0 {32*cwire}
Cw_bb19 bb19 0 {32*cwire}

* ---------------------------------------------------------------- bias
* decoupling on the UP gate line: holds it through the steering edges
Cpb pb vdd {0.2p*cscale}
* Cnbx is also the replica loop's dominant pole
Cnbx nbx vss {2p*cscale}

* ---------------------------------------------------------------- replica amplifier
* + input r, - input vctrl, output nbx: r high (R stronger than S) raises nbx. Hand estimate:
* loop gain ~ 25 (amp) x 25 (gm_S / g_r); Cnbx = 2 pF puts the crossover near 100 MHz, below
* r's pole (~300 MHz).
* The amplifier's offset moves r off vctrl, and the pump's output resistance turns that into UP/DN
* mismatch, most at vlo and vhi. Pair and mirror are therefore unit groups (R9). The mirror is a
* 40 nm stack rather than a wider device because 16 parallel fins lowered its Vsg and shifted the
* nominal match by 0.4 % at ss.
Nrt ta ibias vss vss nmos_lvt l=20n nfin=1          $ tail ~10 uA at ibias's Vgs, low Vdsat
Nri1 ad r ta vss nmos_lvt l=20n nfin=1 m=16        $ + input, 16 units: 10 mV a device averages to 2.5 mV, Vgs ~ 0.2 V
Nri2 nbx vctrl ta vss nmos_lvt l=20n nfin=1 m=16    $ - input, matches Nri1
Nrm1 ad ad rm1 vdd pmos_lvt l=20n nfin=1 m=8        $ mirror diode, ~5 uA: 8 units, each a 40 nm stack of 1 fin
Nrm2 rm1 ad vdd vdd pmos_lvt l=20n nfin=1 m=8       $ source end: 16 devices average to 2.5 mV, W/L of one 4-fin device
Nrm3 nbx ad rm3 vdd pmos_lvt l=20n nfin=1 m=8       $ mirror output, matches Nrm1
Nrm4 rm3 ad vdd vdd pmos_lvt l=20n nfin=1 m=8       $ source end of the stack
Cw_rm1 rm1 0 {8*cwire}
Cw_rm3 rm3 0 {8*cwire}
* switch replicas: same size as the steering switches, always on
Nrs1 r vdd rc vss nmos_lvt l=20n nfin=24            $ copy of Nsd1 (on)
Nrs2 r vss rd vdd pmos_lvt l=20n nfin=40            $ copy of Nsu1 (on)

* ---------------------------------------------------------------- boost switches
* Bb and Eb stay biased; boost = 0 opens their drains, so they carry no current and their
* stack nodes sit at the rail (gates parked at the rails would leave the stacks' inner nodes
* floating between off devices, and the operating point would not converge)
Nbi1 boostb boost vss vss nmos_lvt l=20n nfin=1    $ boost inverter, static control
Nbi2 boostb boost vdd vdd pmos_lvt l=20n nfin=1    $ minimum device
Nbs1 sd boost sdb vss nmos_lvt l=20n nfin=6        $ Bb into sd: a quarter of Nsd1 for a fifth of its current
Nbs2 su boostb sub vdd pmos_lvt l=20n nfin=10      $ Eb into su: a quarter of Nsu1 for a fifth of its current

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
* sized for the first cut's x2 boost (214 uA): ~40 mV drop at vhi (PMOS) and vlo (NMOS), about
* 24 mV at the x1.2 boost's 128 uA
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
