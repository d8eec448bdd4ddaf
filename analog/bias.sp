* bias: resistor-referenced 10 uA for the pump, the buffer and the V-to-I

.subckt bias iout_cp iout_ugb iout_v2i vdd vss
* reference vdd/2 = 0.35 V at tt, 2.3 uA; Cref keeps the divider's thermal noise out of I0
Rd1 vdd vref {150k*rscale}
Rd2 vref vss {150k*rscale}
* Cref is split in halves to vdd and to vss: vref then follows vdd/2 through a supply ramp
* instead of lagging it by 75 ns, and the divider's noise still sees 1 pF
Crefp vdd vref {0.5p*cscale}
Crefn vref vss {0.5p*cscale}
* OTA input pair, NMOS, stacked (2 x 20 nm) for lower flicker and offset; 8 fins each keeps
* it near weak inversion at 2 uA a side so the tail node sits ~0.12 V above vss
Nm1a d1 x cs1 vss nmos_lvt l=20n nfin=8
Nm1b cs1 x cs vss nmos_lvt l=20n nfin=8
Nm2a g vref cs2 vss nmos_lvt l=20n nfin=8
Nm2b cs2 vref cs vss nmos_lvt l=20n nfin=8
* resistor tail: ~4 uA, needs no bias of its own (no start-up trap)
Rt cs vss {30k*rscale}
* PMOS mirror load, stacked, 4 fins: Vsg ~0.27 V at 2 uA, leaves the output in saturation
Nm3a d1 d1 l3 vdd pmos_lvt l=20n nfin=4
Nm3b l3 d1 vdd vdd pmos_lvt l=20n nfin=4
Nm4a g d1 l4 vdd pmos_lvt l=20n nfin=4
Nm4b l4 d1 vdd vdd pmos_lvt l=20n nfin=4
* dominant pole of the reference loop at the high-impedance gate node, referred to vdd
Cc g vdd {1p*cscale}
* pass device into R0: stacked PMOS, 6 fins: 10 uA at Vsg ~0.34 V
Np0a x g s0 vdd pmos_lvt l=20n nfin=6
Np0b s0 g vdd vdd pmos_lvt l=20n nfin=6
R0 x vss {35k*rscale}
* outputs: copies of the pass device (stacked, same Vsg), 1x, 1x and 8x. The V-to-I's 80 uA
* charges its gate filters at power-up and halves its diode's relative noise
Np1a iout_cp g s1 vdd pmos_lvt l=20n nfin=6
Np1b s1 g vdd vdd pmos_lvt l=20n nfin=6
Np2a iout_ugb g s2 vdd pmos_lvt l=20n nfin=6
Np2b s2 g vdd vdd pmos_lvt l=20n nfin=6
Np3a iout_v2i g s3 vdd pmos_lvt l=20n nfin=48
Np3b s3 g vdd vdd pmos_lvt l=20n nfin=48
* wire loads (every net of the block, outputs included: the bias drives them)
Cw_vref vref vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_g g vss {cwire}
Cw_x x vss {cwire}
Cw_cs cs vss {cwire}
Cw_cs1 cs1 vss {cwire}
Cw_cs2 cs2 vss {cwire}
Cw_l3 l3 vss {cwire}
Cw_l4 l4 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_iout_cp iout_cp vss {cwire}
Cw_iout_ugb iout_ugb vss {cwire}
Cw_iout_v2i iout_v2i vss {cwire}
.ends bias
