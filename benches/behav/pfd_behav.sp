* Behavioural stand-in of pfd (bench only, never in analog/): XSPICE flip-flops with an AND reset
* of 25 ps, used to close the loop before the transistor PFD was swapped in.
* Ports as analog/pfd.sp: ref div rst up upb dn dnb lk lkd vdd vss
.subckt pfd_behav ref div rst up upb dn dnb lk lkd vdd vss
aadc [ref div rst] [dref ddiv drst] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
ahi dhi one
.model one d_pullup(load=0)
aup dhi dref dnull dclr dupq dupqb dffm
adn dhi ddiv dnull dclr ddnq ddnqb dffm
.model dffm d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0)
alo dnull zero
.model zero d_pulldown(load=0)
aand [dupq ddnq] dboth andm
.model andm d_and(rise_delay=20e-12 fall_delay=5e-12)
aor [dboth drst] dclr orm
.model orm d_or(rise_delay=1e-12 fall_delay=1e-12)
alk [dupq ddnq] dlk orm
abuf dlk dlkd bufm
.model bufm d_buffer(rise_delay=50e-12 fall_delay=50e-12)
adac [dupq dupqb ddnq ddnqb dlk dlkd] [up upb dn dnb lk lkd] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends pfd_behav
