* pll: dewfall-synth top level

.subckt pll ref band0 band1 band2 band3 boost cp_en hold hsel0 hsel1 pfd_rst div_rst pre shunt
+ nsel0 nsel1 clk_out div lock_sample above below vdd vss
* phase detection and lock sampling
xpfd ref div pfd_rst up upb dn dnb lk lkd vdd vss pfd
xsmp lk lkd lock_sample vdd vss sampler
* bias, pump, buffer, filter, window
xbias icp iugb iv2i vdd vss bias
xcp up upb dn dnb boost vctrl vdum icp cp_en vdd vss cp
xugb vctrl vdum iugb hold hsel0 hsel1 vlo vmid vhi vctrl vdd vss ugb
xlpf vctrl shunt vdd vss lpf
xlad vlo vmid vhi vdd vss ladder
xabove vctrl vhi ref above above_n vdd vss strongarm
xbelow vlo vctrl ref below below_n vdd vss strongarm
* oscillator
xv2i vctrl iv2i pre vring vdd vss v2i
xring vring band0 band1 band2 band3 rout vdd vss ring
* dividers and output
xdiv2 rout d2 div_rst vdd vss tspc2
xcount d2 nsel0 nsel1 div_rst div vdd vss count
xout rout clk_out vdd vss outbuf
* wire loads of the nets between blocks
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_lk lk 0 {cwire}
Cw_lkd lkd 0 {cwire}
Cw_icp icp 0 {cwire}
Cw_iugb iugb 0 {cwire}
Cw_iv2i iv2i 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_vdum vdum 0 {cwire}
Cw_vlo vlo 0 {cwire}
Cw_vmid vmid 0 {cwire}
Cw_vhi vhi 0 {cwire}
Cw_above_n above_n 0 {cwire}
Cw_below_n below_n 0 {cwire}
Cw_vring vring 0 {cwire}
Cw_rout rout 0 {cwire}
Cw_d2 d2 0 {cwire}
.ends pll
