* Behavioural stand-in of cp (bench only): ideal current Icp*(up - dn)/vdd into vctrl while en.
* Ports as analog/cp.sp: up upb dn dnb boost vctrl vdum ibias en vdd vss
.subckt cp_behav up upb dn dnb boost vctrl vdum ibias en vdd vss icp=100u
Bi vss vctrl I = {icp} * (1 + v(boost)/{vdd}) * (v(up) - v(dn)) / {vdd} * (v(en) > {vdd/2} ? 1 : 0)
Rdum vdum vss 1g
Rib ibias vss 1g
.ends cp_behav
