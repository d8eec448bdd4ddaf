* ugb: unity-gain buffer for the pump's dummy branch, and vctrl's hold driver

.subckt ugb inp out ibias hold hsel0 hsel1 vlo vmid vhi vctrl vdd vss

* ---------------------------------------------------------------- bias
* diode for the 10 uA reference; 2-stack so the tail and sink copies see a long channel
Nbd1 ibias ibias nbd vss nmos_lvt l=20n nfin=8   $ 1.25 uA/fin: low Vdsat for the sink's copy
Nbd2 nbd ibias vss vss nmos_lvt l=20n nfin=8     $ lower half of the 2-stack diode
* tail: 10 uA, 1:1 with the diode (same stack, same fins)
Nt1 tail ibias nt vss nmos_lvt l=20n nfin=8      $ 10 uA, copy of Nbd1
Nt2 nt ibias vss vss nmos_lvt l=20n nfin=8       $ lower half of the tail stack
* output sink: 15x the reference, 150 uA: sinks the pump's UP current (~107 uA) while DN is on
* for long, and R1's current on a falling hold step; at 1.25 uA/fin it stays in saturation
* with out 10 mV below vlo, where a denser sink went triode and the hold loop lost its gain
Nk1 out ibias nk vss nmos_lvt l=20n nfin=120     $ 150 uA = 120/8 of the diode
Nk2 nk ibias vss vss nmos_lvt l=20n nfin=120     $ lower half of the sink stack

* ---------------------------------------------------------------- first stage
* input pair: 32 single-fin units a side (m), so the 10 mV per-device threshold sigma averages
* to ~2.5 mV of offset (an offset between vdum and vctrl is charge shared onto vctrl at every
* pump edge); 0.16 uA/fin is weak inversion: Vgs ~ 0.19 V leaves the tail ~60 mV at vlo.
* At ss, -20 C it leaves 28 mV and half the tail current; the step to vlo still settles in 105 ns
* with the filter's shunt closed. 48 two-fin units kept the tail, but their gates behind the tracking
* switches put a second R-C branch on vctrl that the loop model's fit of vctrl's loads missed by 2.6 %
Ni1 x vp tail vss nmos_lvt l=20n nfin=1 m=32   $ + input, 32 units
* - input side: drain d is the mirror diode
Ni2 d vn tail vss nmos_lvt l=20n nfin=1 m=32   $ - input, 32 units
* PMOS mirror: 4 units a side, each a 2-stack of two fins (1.25 uA a unit, weak inversion):
* low Vsg keeps the input pair saturated with inp at vhi at ss (one fin left it triode there,
* 14 mV of tracking error). The output stage Np1/Np2 has the same density, so x sits at d's
* voltage at 150 uA (low systematic offset)
Nm1_1 d d md1 vdd pmos_lvt l=20n nfin=2
Nm2_1 md1 d vdd vdd pmos_lvt l=20n nfin=2
Nm1_2 d d md2 vdd pmos_lvt l=20n nfin=2
Nm2_2 md2 d vdd vdd pmos_lvt l=20n nfin=2
Nm1_3 d d md3 vdd pmos_lvt l=20n nfin=2
Nm2_3 md3 d vdd vdd pmos_lvt l=20n nfin=2
Nm1_4 d d md4 vdd pmos_lvt l=20n nfin=2
Nm2_4 md4 d vdd vdd pmos_lvt l=20n nfin=2
* mirror output units, copies of the diode units
Nm3_1 x d mx1 vdd pmos_lvt l=20n nfin=2
Nm4_1 mx1 d vdd vdd pmos_lvt l=20n nfin=2
Nm3_2 x d mx2 vdd pmos_lvt l=20n nfin=2
Nm4_2 mx2 d vdd vdd pmos_lvt l=20n nfin=2
Nm3_3 x d mx3 vdd pmos_lvt l=20n nfin=2
Nm4_3 mx3 d vdd vdd pmos_lvt l=20n nfin=2
Nm3_4 x d mx4 vdd pmos_lvt l=20n nfin=2
Nm4_4 mx4 d vdd vdd pmos_lvt l=20n nfin=2

* ---------------------------------------------------------------- output stage
* PMOS common source: 240 fins = 120 mirror units' density at 150 uA; sources up to ~1 mA
* for the precharge
Np1 out x po vdd pmos_lvt l=20n nfin=240         $ 150 uA at the mirror's density
Np2 po x vdd vdd pmos_lvt l=20n nfin=240         $ upper half of the 2-stack
* hold boost: a second output stage and sink while holding, so that a precharge from vdd after a
* loss of lock slews C1 down at 300 uA, not 150. The copy keeps the stage's density, so x and the
* hold level stay where they are (a sink alone moved x 40 mV and vctrl 1.4 mV low of the tap).
Np3 out x pb vdd pmos_lvt l=20n nfin=240         $ copy of Np1
Np4 pb x pc vdd pmos_lvt l=20n nfin=240          $ copy of Np2
Np5 pc holdb vdd vdd pmos_lvt l=20n nfin=96      $ hold switch, 8 to 12 mV at 150 uA
Nk3 out ibias nk3 vss nmos_lvt l=20n nfin=120    $ copy of Nk1
Nk4 nk3 ibias nk4 vss nmos_lvt l=20n nfin=120    $ copy of Nk2
Nk5 nk4 hold vss vss nmos_lvt l=20n nfin=48      $ hold switch, 12 to 15 mV at 150 uA
* Miller compensation with a nulling resistor (~1/gm of the output stage). Cc sets the
* crossover near 70 MHz: in hold the error while C1 still draws its current through the
* filter's shunt falls with the loop gain there. Before the shunt, 0.6 pF took 120 ns to settle
* a falling step to 1 mV and 0.3 pF 25 ns, with under 1 % overshoot on a tracking step
Rz x cz {500*rscale}
Cc cz out {0.3p*cscale}
* decoupling on vdum: the pump's switch-over charge (100 uA x 30 ps = 3 fC) moves it ~3 mV
Cout out vss {1p*cscale}

* ---------------------------------------------------------------- control logic
* holdb, hsel decode: 00 vmid, 01 vhi, 10 vlo, 11 vmid
Nh1 holdb hold vss vss nmos_lvt l=20n nfin=2     $ inverter: drives six TG gates, ~10 fF
Nh2 holdb hold vdd vdd pmos_lvt l=20n nfin=3     $ PMOS 1.5x for equal edges
Ns0n s0b hsel0 vss vss nmos_lvt l=20n nfin=1     $ hsel0 inverter, static select
Ns0p s0b hsel0 vdd vdd pmos_lvt l=20n nfin=1     $ minimum device
Ns1n s1b hsel1 vss vss nmos_lvt l=20n nfin=1     $ hsel1 inverter, static select
Ns1p s1b hsel1 vdd vdd pmos_lvt l=20n nfin=1     $ minimum device
* shi = NOR(hsel1, s0b) = hsel0 & !hsel1
Nhi1 shi hsel1 vss vss nmos_lvt l=20n nfin=1     $ NOR pull-down, minimum
Nhi2 shi s0b vss vss nmos_lvt l=20n nfin=1       $ NOR pull-down, minimum
Nhi3 shi hsel1 hia vdd pmos_lvt l=20n nfin=2     $ series pull-up, 2 fins
Nhi4 hia s0b vdd vdd pmos_lvt l=20n nfin=2       $ series pull-up, 2 fins
* slo = NOR(hsel0, s1b) = hsel1 & !hsel0
Nlo1 slo hsel0 vss vss nmos_lvt l=20n nfin=1     $ NOR pull-down, minimum
Nlo2 slo s1b vss vss nmos_lvt l=20n nfin=1       $ NOR pull-down, minimum
Nlo3 slo hsel0 loa vdd pmos_lvt l=20n nfin=2     $ series pull-up, 2 fins
Nlo4 loa s1b vdd vdd pmos_lvt l=20n nfin=2       $ series pull-up, 2 fins
* smid = NOR(shi, slo)
Nmi1 smid shi vss vss nmos_lvt l=20n nfin=1      $ NOR pull-down, minimum
Nmi2 smid slo vss vss nmos_lvt l=20n nfin=1      $ NOR pull-down, minimum
Nmi3 smid shi mia vdd pmos_lvt l=20n nfin=2      $ series pull-up, 2 fins
Nmi4 mia slo vdd vdd pmos_lvt l=20n nfin=2       $ series pull-up, 2 fins
* complements for the tap gates' PMOS halves
Nsh1 shib shi vss vss nmos_lvt l=20n nfin=1      $ inverter, minimum
Nsh2 shib shi vdd vdd pmos_lvt l=20n nfin=1      $ inverter, minimum
Nsl1 slob slo vss vss nmos_lvt l=20n nfin=1      $ inverter, minimum
Nsl2 slob slo vdd vdd pmos_lvt l=20n nfin=1      $ inverter, minimum
Nsm1 smidb smid vss vss nmos_lvt l=20n nfin=1    $ inverter, minimum
Nsm2 smidb smid vdd vdd pmos_lvt l=20n nfin=1    $ inverter, minimum

* ---------------------------------------------------------------- input multiplexers
* tap select into vt: these gates drive a gate only (no DC current); 2 fins each keeps the
* RC with the ladder's ~17 kOhm and the pair's gate well under 1 ns
Ntm1 vt smid vmid vss nmos_lvt l=20n nfin=2      $ vmid tap, NMOS half
Ntm2 vt smidb vmid vdd pmos_lvt l=20n nfin=2     $ vmid tap, PMOS half
Nth1 vt shi vhi vss nmos_lvt l=20n nfin=2        $ vhi tap, NMOS half
Nth2 vt shib vhi vdd pmos_lvt l=20n nfin=2       $ vhi tap, PMOS half
Ntl1 vt slo vlo vss nmos_lvt l=20n nfin=2        $ vlo tap, NMOS half
Ntl2 vt slob vlo vdd pmos_lvt l=20n nfin=2       $ vlo tap, PMOS half
* + input: inp when tracking, the tap when holding
Npa1 vp holdb inp vss nmos_lvt l=20n nfin=2      $ tracking path, NMOS half
Npa2 vp hold inp vdd pmos_lvt l=20n nfin=2       $ tracking path, PMOS half
Npb1 vp hold vt vss nmos_lvt l=20n nfin=2        $ hold path, NMOS half
Npb2 vp holdb vt vdd pmos_lvt l=20n nfin=2       $ hold path, PMOS half
* - input: out when tracking, vctrl when holding
Nna1 vn holdb out vss nmos_lvt l=20n nfin=2      $ tracking feedback, NMOS half
Nna2 vn hold out vdd pmos_lvt l=20n nfin=2       $ tracking feedback, PMOS half
Nnb1 vn hold vctrl vss nmos_lvt l=20n nfin=2     $ hold feedback, NMOS half
Nnb2 vn holdb vctrl vdd pmos_lvt l=20n nfin=2    $ hold feedback, PMOS half

* ---------------------------------------------------------------- hold driver
* out -> vctrl: ~250 Ohm at mid-window keeps the pole with C2 (1.9 pF) near 300 MHz; off,
* both halves are reverse-biased by ~0.35 V and see only the tracking error, so the leakage
* onto vctrl is far below a nA
Nog1 vctrl hold out vss nmos_lvt l=20n nfin=24   $ NMOS half, strong near 0 V (precharge)
Nog2 vctrl holdb out vdd pmos_lvt l=20n nfin=24  $ PMOS half, strong near vhi

* ---------------------------------------------------------------- wire loads
Cw_out out 0 {cwire}
Cw_x x 0 {cwire}
Cw_d d 0 {cwire}
Cw_tail tail 0 {cwire}
Cw_vp vp 0 {cwire}
Cw_vn vn 0 {cwire}
Cw_vt vt 0 {cwire}
Cw_cz cz 0 {cwire}
Cw_po po 0 {cwire}
Cw_pb pb 0 {cwire}
Cw_pc pc 0 {cwire}
Cw_nk3 nk3 0 {cwire}
Cw_nk4 nk4 0 {cwire}
Cw_md1 md1 0 {cwire}
Cw_mx1 mx1 0 {cwire}
Cw_md2 md2 0 {cwire}
Cw_mx2 mx2 0 {cwire}
Cw_md3 md3 0 {cwire}
Cw_mx3 mx3 0 {cwire}
Cw_md4 md4 0 {cwire}
Cw_mx4 mx4 0 {cwire}
Cw_nt nt 0 {cwire}
Cw_nk nk 0 {cwire}
Cw_nbd nbd 0 {cwire}
Cw_holdb holdb 0 {cwire}
Cw_s0b s0b 0 {cwire}
Cw_s1b s1b 0 {cwire}
Cw_shi shi 0 {cwire}
Cw_slo slo 0 {cwire}
Cw_smid smid 0 {cwire}
Cw_shib shib 0 {cwire}
Cw_slob slob 0 {cwire}
Cw_smidb smidb 0 {cwire}
Cw_hia hia 0 {cwire}
Cw_loa loa 0 {cwire}
Cw_mia mia 0 {cwire}
.ends ugb
