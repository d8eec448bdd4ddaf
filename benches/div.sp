div bench: tspc2 and count, division ratio, first edge after release, highest frequency, power
* The ring's tap buffer is replaced by a clock driver: a sine source through a resistor into an
* inverter pair (2 then 4 fins, the tap buffer's size class), so tspc2 sees real edges and its
* input current is that of a real gate load. rst and nsel come through inverter pairs too.
* Loads: tspc2 drives count (the real next stage); div drives one 4-fin inverter, the stand-in
* for the PFD's div flip-flop clock input, and one 2-fin inverter, the logic's div_clk input.
* Two sets of runs, in the control block below:
*   1. 5 GHz input, N = 16, 20, 24: ring cycles between successive div rising edges (edges 1..8
*      at N = 16, 1..4 at N = 20 and 24), the first div edge after rst falls, and at N = 20 the
*      power of tspc2 and count
*   2. f_test GHz input (16.1 GHz: 15 % above the ring's highest first estimate, 14 GHz at ff,
*      used at every corner), N = 16, 20, 24: count_ok_fmax = 1 when both intervals of edges
*      1..3 are N cycles (within 0.25) and the count started on the first ring edge after
*      release: the first rise of tspc2's out follows ring edge 2 (before ring edge 3), and the
*      first div rise follows the (N/2)-th rise of tspc2's out (before the next one). At this
*      rate the dividers' latency exceeds a ring period, so the start is checked edge by edge.
* Figures:
*   div_ratio_n16/20/24     mean ring cycles per div period over the measured edges (5 GHz)
*   div_ratio_dev_max       largest |interval - N| of any single period, ring cycles (5 GHz)
*   div_offset_n16/20/24    (t(first div rise) - t(rst fall)) / T - N, ring cycles (5 GHz)
*   div_edge8_offset_n16    (t(8th div rise) - t(rst fall)) / T - 8N, ring cycles (5 GHz)
*   div_latency_ps          first div rise minus the N-th ring rising edge after release (N = 20)
*   div_release_phase       (first ring rising edge after rst falls - rst fall) / T (N = 20)
*   div_level_reset_v       div during reset, 2 ps before release (N = 20)
*   p_tspc2_mw, p_count_mw  supply power at 5 GHz in, N = 20
*   f_test_ghz, count_ok_fmax

.param fin=5e9 ns0=0 ns1=0
* rst falls at the source after about ten input periods, timed so that at tt it reaches the
* dividers about half a period before a rising clock edge at both 5 and 16.1 GHz (the rst path
* is 14 ps slower than the clock driver); the phase is measured, not assumed (div_release_phase)
.param trel={10.27/fin - 14p}

.subckt benchinv a y vdd vss nf=2
Np y a vdd vdd pmos_lvt l=20n nfin={nf}
Nn y a vss vss nmos_lvt l=20n nfin={nf}
.ends benchinv

vdd vdd 0 {vdd}
* separate supplies so each divider's power is read on its own
vddt vddt 0 {vdd}
vddc vddc 0 {vdd}

* clock driver: a sine at the input frequency through 1 kOhm with 2 fF (a 2 ps source) into the
* inverter pair, which squares it into real edges; the sine gives the integrator no corners. It
* starts at its peak, so clk starts high and the operating point has every dynamic node of the
* dividers held by rst.
vclk src 0 sin({vdd/2} {vdd/2} {fin} 0 0 90)
Rclk src s1 {1k*rscale}
Cclk s1 0 {2f*cscale}
xck1 s1 s2 vdd 0 benchinv nf=2
xck2 s2 clk vdd 0 benchinv nf=4
* stand-in for the output buffer's input, the other load of the ring's tap
xobl clk obl vdd 0 benchinv nf=2

* rst: high from the start, falls at trel with a 20 ps edge (the logic's flip-flop drives it)
vrst rsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
Rrst rsrc r1 {1k*rscale}
Crst r1 0 {2f*cscale}
xr1 r1 r2 vdd 0 benchinv nf=1
xr2 r2 rst vdd 0 benchinv nf=2

* nsel: static levels through inverter pairs
vns0 n0src 0 {ns0*vdd}
vns1 n1src 0 {ns1*vdd}
Rns0 n0src n0a {1k*rscale}
Rns1 n1src n1a {1k*rscale}
xn01 n0a n0b vdd 0 benchinv nf=1
xn02 n0b nsel0 vdd 0 benchinv nf=1
xn11 n1a n1b vdd 0 benchinv nf=1
xn12 n1b nsel1 vdd 0 benchinv nf=1

* the dividers
xdiv2 clk clk2 rst vddt 0 tspc2
xcnt clk2 nsel0 nsel1 rst div vddc 0 count
* div's loads: PFD div flip-flop clock (4-fin inverter stand-in) and logic div_clk (2 fins)
xlpfd div lpfd vdd 0 benchinv nf=4
xllog div llog vdd 0 benchinv nf=2

* wire loads on the bench's own nets (the dividers load the nets they drive)
Cw_s1 s1 0 {cwire}
Cw_s2 s2 0 {cwire}
Cw_clk clk 0 {cwire}
Cw_obl obl 0 {cwire}
Cw_r1 r1 0 {cwire}
Cw_r2 r2 0 {cwire}
Cw_rst rst 0 {cwire}
Cw_n0a n0a 0 {cwire}
Cw_n0b n0b 0 {cwire}
Cw_nsel0 nsel0 0 {cwire}
Cw_n1a n1a 0 {cwire}
Cw_n1b n1b 0 {cwire}
Cw_nsel1 nsel1 0 {cwire}
Cw_lpfd lpfd 0 {cwire}
Cw_llog llog 0 {cwire}

* rshunt: 10 GOhm from every node to ground. The dividers' dynamic nodes float in the operating
* point (a TSPC stage's inner node with both its devices off); at ss and -20 C their leakage is
* so small that no operating point was found (gmin and source stepping failed; 100 GOhm was not
* enough for every setting). 70 pA at 0.7 V moves a 0.3 fF node by 25 uV in a 100 ps
* half-period: no effect on the circuit.
.options method=trap rshunt=1e10
* time step: at most 1 ps in every run. With 4 ps allowed, the ff runs stopped on "timestep too
* small" at node s1 while the first driver inverter switched (with a pulse source and with this
* sine alike); at 1 ps every corner runs.

.control
* every result vector is made here, before the first analysis, so that it outlives each run's plot
let tper = 0
let tstop = 0
let vh = 0
let dd = 0
let devmax = 0
let okall = 1
let fast = 16.1e9
let div_ratio_n16 = 0
let div_ratio_n20 = 0
let div_ratio_n24 = 0
let div_offset_n16 = 0
let div_offset_n20 = 0
let div_offset_n24 = 0
let div_edge8_offset_n16 = 0
let div_latency_ps = 0
let div_release_phase = 0
let div_level_reset_v = 0
let p_tspc2_mw = 0
let p_count_mw = 0
let nrise = 0
let nedge = 0
let npa = 0
let npb = 0
* ------------------------------------------------ run 1: 5 GHz, N = 16, 20, 24
let tper = 1 / 5e9
alterparam fin=5e9
foreach n 16 20 24
  if $n = 16
    alterparam ns0=0
    alterparam ns1=0
    let nedge = 8
  end
  if $n = 20
    alterparam ns0=1
    alterparam ns1=0
    let nedge = 4
  end
  if $n = 24
    alterparam ns0=0
    alterparam ns1=1
    let nedge = 4
  end
  reset
  let tstop = (10.4 + nedge * $n + 2) * tper
  * largest step 2 ps (100 a cycle): against 1 ps (tt) the latency moved 0.35 ps, the offsets
  * 0.002 cycles, at 64 % of the deck's run time
  tran 1p $&tstop 0 2p
  let vh = 0.5 * v(vdd)[0]
  meas tran trel when v(rst)=$&vh fall=1
  meas tran d1 when v(div)=$&vh rise=1
  meas tran d2 when v(div)=$&vh rise=2
  meas tran d3 when v(div)=$&vh rise=3
  meas tran d4 when v(div)=$&vh rise=4
  * largest single-period error
  let dd = abs((d2 - d1) / tper - $n)
  if dd gt devmax
    let devmax = dd
  end
  let dd = abs((d3 - d2) / tper - $n)
  if dd gt devmax
    let devmax = dd
  end
  let dd = abs((d4 - d3) / tper - $n)
  if dd gt devmax
    let devmax = dd
  end
  if $n = 16
    meas tran d5 when v(div)=$&vh rise=5
    let dd = abs((d5 - d4) / tper - $n)
    if dd gt devmax
      let devmax = dd
    end
    meas tran d6 when v(div)=$&vh rise=6
    meas tran d7 when v(div)=$&vh rise=7
    meas tran d8 when v(div)=$&vh rise=8
    let dd = abs((d6 - d5) / tper - $n)
    if dd gt devmax
      let devmax = dd
    end
    let dd = abs((d7 - d6) / tper - $n)
    if dd gt devmax
      let devmax = dd
    end
    let dd = abs((d8 - d7) / tper - $n)
    if dd gt devmax
      let devmax = dd
    end
    let div_ratio_n16 = (d8 - d1) / (7 * tper)
    let div_offset_n16 = (d1 - trel) / tper - $n
    let div_edge8_offset_n16 = (d8 - trel) / tper - 8 * $n
  end
  if $n = 20
    let div_ratio_n20 = (d4 - d1) / (3 * tper)
    let div_offset_n20 = (d1 - trel) / tper - $n
    * the N-th ring rising edge after release, at the tspc2 input
    meas tran c1 when v(clk)=$&vh rise=1 from=$&trel
    meas tran cn when v(clk)=$&vh rise=20 from=$&trel
    let div_latency_ps = (d1 - cn) * 1e12
    let div_release_phase = (c1 - trel) / tper
    let tlv = trel - 2e-12
    meas tran lvl find v(div) at=$&tlv
    let div_level_reset_v = lvl
    * power over 20 input periods (one div period) from the 3rd div edge on
    let pa = d3
    let pb = d3 + 20 * tper
    meas tran it avg i(vddt) from=$&pa to=$&pb
    meas tran ic avg i(vddc) from=$&pa to=$&pb
    let p_tspc2_mw = -it * v(vdd)[0] * 1e3
    let p_count_mw = -ic * v(vdd)[0] * 1e3
  end
  if $n = 24
    let div_ratio_n24 = (d4 - d1) / (3 * tper)
    let div_offset_n24 = (d1 - trel) / tper - $n
  end
end
* ------------------------------------------------ run 2: the highest frequency
let tper = 1 / fast
alterparam fin=16.1e9
foreach n 16 20 24
  if $n = 16
    alterparam ns0=0
    alterparam ns1=0
  end
  if $n = 20
    alterparam ns0=1
    alterparam ns1=0
  end
  if $n = 24
    alterparam ns0=0
    alterparam ns1=1
  end
  reset
  let tstop = (10.4 + 3 * $n + 2) * tper
  tran 0.5p $&tstop 0 1p
  let vh = 0.5 * v(vdd)[0]
  * sentinels: a failed meas keeps the old value, and a vector that no meas made reads false in
  * the tests below
  foreach edge trel d1 d2 d3 c2 c3 h1 ha hb
    let $edge = -1
  end
  meas tran trel when v(rst)=$&vh fall=1
  * count the rising edges of div first, so that the edge measures below cannot fail
  let hi = v(div) gt vh
  let npa = length(hi) - 1
  let npb = length(hi) - 2
  let rises = (hi[1,$&npa] - hi[0,$&npb]) gt 0.5
  let nrise = mean(rises) * npa
  if nrise gt 2.5
    meas tran d1 when v(div)=$&vh rise=1
    meas tran d2 when v(div)=$&vh rise=2
    meas tran d3 when v(div)=$&vh rise=3
    * start: ring edges 2 and 3 after release, the first rise of tspc2's out, and the rises of
    * tspc2's out that bracket the first div rise
    meas tran c2 when v(clk)=$&vh rise=2 from=$&trel
    meas tran c3 when v(clk)=$&vh rise=3 from=$&trel
    meas tran h1 when v(clk2)=$&vh rise=1 from=$&trel
    let nh = $n / 2
    let nh1 = nh + 1
    meas tran ha when v(clk2)=$&vh rise=$&nh from=$&trel
    meas tran hb when v(clk2)=$&vh rise=$&nh1 from=$&trel
    if h1 lt c2
      let okall = 0
    end
    if h1 gt c3
      let okall = 0
    end
    if d1 lt ha
      let okall = 0
    end
    if d1 gt hb
      let okall = 0
    end
    let dd = abs((d2 - d1) / tper - $n)
    if dd gt 0.25
      let okall = 0
    end
    let dd = abs((d3 - d2) / tper - $n)
    if dd gt 0.25
      let okall = 0
    end
  end
  foreach edge trel d1 d2 d3 c2 c3 h1 ha hb
    if $edge lt 0
      let okall = 0
    end
  end
end
print div_ratio_n16 div_ratio_n20 div_ratio_n24
let div_ratio_dev_max = devmax
print div_ratio_dev_max
print div_offset_n16 div_offset_n20 div_offset_n24
print div_edge8_offset_n16
print div_latency_ps
print div_release_phase
print div_level_reset_v
print p_tspc2_mw p_count_mw
let f_test_ghz = fast / 1e9
print f_test_ghz
let count_ok_fmax = okall
print count_ok_fmax
.endc
.end
