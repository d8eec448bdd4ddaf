* dewfall loop, all behavioural, at tt: the first closing of the loop, before any transistor
* block was swapped in (design notes, "Behavioural loop first"). Bench only.
* Run: cd benches/behav && ngspice -b loop_behav.sp   (prints vfin, the settled vctrl)
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include pfd_behav.sp
.include cp_behav.sp
* XSPICE oscillator of Kv/f = 1.25 /V about 5 GHz at 0.35 V, divided by 20
.model vco_fit d_osc(cntl_array=[0 0.25 0.35 0.45 0.7] freq_array=[2.8e9 4.375e9 5e9 5.625e9 7.2e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model divm d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
aosc vctrl dosc vco_fit
adiv dosc ddiv divm
adac [ddiv] [div] dacd
.model dacd dac_bridge(out_low=0 out_high=0.7 t_rise=15e-12 t_fall=15e-12)
vdd vdd 0 0.7
vref ref 0 pulse(0 0.7 3.9n 15p 15p 1.985n 4n)
vrst rst 0 pwl(0 0.7 3.5n 0.7 3.52n 0)
ven en 0 0.7
vb boost 0 0
xpfd ref div rst up upb dn dnb lk lkd vdd 0 pfd_behav
xcp up upb dn dnb boost vctrl vdum ib en vdd 0 cp_behav
* the first-cut loop filter
R1 vctrl n1 1.9k
C1 n1 0 45p
C2 vctrl 0 1.875p
.ic v(vctrl)=0.33 v(n1)=0.33
.tran 2p 2u uic
.control
run
meas tran vfin avg v(vctrl) from=1.8u to=2u
.endc
.end
