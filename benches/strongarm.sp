* strongarm bench: window comparators above and below on the ladder taps, clocked by ref
*
* Two instances as in the PLL: above (inp = vctrl, inn = vhi) and below (inp = vlo, inn = vctrl).
* Each has its own copy of the vctrl net (loop filter R1 1.9 kOhm to C1 45 pF, C2 1.9 pF on the
* net, 47 pF in all; held by a 1 MOhm source standing for the idle pump), so that both thresholds
* are searched in the same runs; in the PLL both kick the one vctrl, so kickback_mv is the sum.
* ref: 250 MHz, 20 ps edges, through a 4-fin inverter, so clk falls (evaluation) at 0.5 ns + k*4 ns.
*
* Figures (typical deck; signoff supplies models, corner parameters and cells):
*   power_uw            both comparators, mean over two ref periods
*   kickback_mv         peak deviation of vctrl, the two instances' kicks added
*   kickback_c1_uv      peak deviation on C1 (the loop filter's charge)
*   kickback_tap_mv     peak deviation of the ladder taps vhi, vlo (larger of the two)
*   threshold_above_mv  vctrl - vhi at which above's outp goes high (bisection, 0.375 mV steps)
*   threshold_below_mv  vlo - vctrl at which below's outp goes high
*   resolve_ps          clk falling at the comparator to outp at vdd/2, 1 mV past the threshold,
*                       the slower instance; outp starts low
*   input_branch_pf     capacitance of above's input branch on vctrl at 100 kHz (.ac, through
*                       the ammeter vmeas), the larger of reset and evaluation
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
xlad vlo vmid vhi vdd 0 ladder
vref ref0 0 pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Nrp clk ref0 vdd vdd pmos_lvt l=20n nfin=4
Nrn clk ref0 0 0 nmos_lvt l=20n nfin=4
Cw_clk clk 0 {cwire}
vseta seta 0 dc {vdd*7/14} ac 1
Rsa seta vca {1meg*rscale}
R1a vca vc1a {1.9k*rscale}
C1a vc1a 0 {45p*cscale}
C2a vca 0 {1.9p*cscale}
Cw_vca vca 0 {cwire}
Cw_vc1a vc1a 0 {cwire}
vsetb setb 0 {vdd*7/14}
Rsb setb vcb {1meg*rscale}
R1b vcb vc1b {1.9k*rscale}
C1b vc1b 0 {45p*cscale}
C2b vcb 0 {1.9p*cscale}
Cw_vcb vcb 0 {cwire}
Cw_vc1b vc1b 0 {cwire}
* ammeter for the input branch's admittance
vmeas vca vcai 0
xa vcai vhi clk outpa outna vdda 0 strongarm
xb vlo vcb clk outpb outnb vdda 0 strongarm
* next stage: a logic input on each output
Nla1p la1 outpa vdd vdd pmos_lvt l=20n nfin=2
Nla1n la1 outpa 0 0 nmos_lvt l=20n nfin=2
Nla2p la2 outna vdd vdd pmos_lvt l=20n nfin=2
Nla2n la2 outna 0 0 nmos_lvt l=20n nfin=2
Nlb1p lb1 outpb vdd vdd pmos_lvt l=20n nfin=2
Nlb1n lb1 outpb 0 0 nmos_lvt l=20n nfin=2
Nlb2p lb2 outnb vdd vdd pmos_lvt l=20n nfin=2
Nlb2n lb2 outnb 0 0 nmos_lvt l=20n nfin=2
Cw_la1 la1 0 {cwire}
Cw_la2 la2 0 {cwire}
Cw_lb1 lb1 0 {cwire}
Cw_lb2 lb2 0 {cwire}
* the SR latches start with outp low: the op otherwise lands on their metastable point.
* rshunt: 1 GOhm from every node to ground (0.7 nA at most; 9 uV on a ladder tap) gives the
* devices' internal thermal nodes a path; without it the op failed on a singular matrix at
* those nodes in 1 to 9 of 10 runs at ss, -20 C, whatever the iteration limits.
.ic v(outpa)=0 v(outna)={vdd} v(outpb)=0 v(outnb)={vdd}
.options method=trap rshunt=1e9
.control
set num_threads=1
* ---- run 1: vctrl at vmid, three ref periods: kickback and power
* Largest step 2 ps: the kickback moved 0.3 % at most against 1 ps over the six points, in 60 % of
* the CPU time. At 5 ps the run stopped at four of them (timestep too small at clk's edge, vhi).
tran 1p 12.6n 0 2p
let vh0 = v(vhi)[0]
let vl0 = v(vlo)[0]
let vhalf = v(vdd)[0]/2
set vh = "$&vh0"
set vl = "$&vl0"
set vhf = "$&vhalf"
let ka = vecmax(abs(v(vca) - v(vca)[0]))
let kb = vecmax(abs(v(vcb) - v(vcb)[0]))
let kc = vecmax(abs(v(vc1a) - v(vc1a)[0])) + vecmax(abs(v(vc1b) - v(vc1b)[0]))
let kh = vecmax(abs(v(vhi) - vh0))
let kl = vecmax(abs(v(vlo) - vl0))
let kickback_mv = 1000*(ka + kb)
let kickback_c1_uv = 1e6*kc
let kickback_tap_mv = 1000*kh
if kl > kh
  let kickback_tap_mv = 1000*kl
end
meas tran idda avg i(vdda) from=4.5n to=12.5n
let power_uw = -1e6*idda*v(vdd)[0]
echo power_uw = $&power_uw
echo kickback_mv = $&kickback_mv
echo kickback_c1_uv = $&kickback_c1_uv
echo kickback_tap_mv = $&kickback_tap_mv
destroy all
* ---- runs 2 on: bisection of both thresholds at once, one decision a run (clk falls at 0.5 ns,
* outp read at 1.4 ns, far past the slowest resolution of 0.2 ns), on the grid -48 mV + 0.375 mV k (k = 0 to
* 256). The set value steers the search, and the figure is the input difference the comparator
* saw (rshunt and the 1 MOhm source move vctrl by about 1 mV from the set value). Both thresholds
* sat within 0.3 mV of zero at the six points of the whole run of 70fd08e, so each search starts
* from +-3 mV (k = 120 to 136). An end of that bracket that no run has shown runs last, where the
* search ends next to it. Where it disagrees, that comparator's search runs again from +-48 mV,
* whose ends count as shown at their set values.
set ka_lo = 120
set ka_hi = 136
set kb_lo = 120
set kb_hi = 136
set loax = -0.003
set hiax = 0.003
set lobx = -0.003
set hibx = 0.003
* whether a run has shown each end (low: outp low, high: outp high)
set a_lo_shown = 0
set a_hi_shown = 0
set b_lo_shown = 0
set b_hi_shown = 0
repeat 16
  * each comparator's next point: a halving, an end to show, or none (done, -1)
  set ka = -1
  let wa = $ka_hi - $ka_lo
  if wa gt 1
    let km = floor(($ka_lo + $ka_hi)/2)
    set ka = "$&km"
  else
    if $a_lo_shown = 0
      set ka = $ka_lo
    else
      if $a_hi_shown = 0
        set ka = $ka_hi
      end
    end
  end
  set kb = -1
  let wb = $kb_hi - $kb_lo
  if wb gt 1
    let km = floor(($kb_lo + $kb_hi)/2)
    set kb = "$&km"
  else
    if $b_lo_shown = 0
      set kb = $kb_lo
    else
      if $b_hi_shown = 0
        set kb = $kb_hi
      end
    end
  end
  let work = ($ka ge 0) | ($kb ge 0)
  if work
    * a comparator that is done sits at its low end
    set pa = $ka
    if $ka lt 0
      set pa = $ka_lo
    end
    set pb = $kb
    if $kb lt 0
      set pb = $kb_lo
    end
    let va = $vh - 0.048 + 0.000375*$pa
    let vb = $vl - (-0.048 + 0.000375*$pb)
    reset
    alter vseta dc = $&va
    alter vsetb dc = $&vb
    tran 1p 1.4n
    let n = length(time) - 1
    let da = v(outpa)[n]
    let db = v(outpb)[n]
    let xa = v(vca)[0] - v(vhi)[0]
    let xb = v(vlo)[0] - v(vcb)[0]
    set xas = "$&xa"
    set xbs = "$&xb"
    set a_high = 0
    if da > $vhf
      set a_high = 1
    end
    set b_high = 0
    if db > $vhf
      set b_high = 1
    end
    destroy all
    * comparator above
    if $ka ge 0
      if $ka = $ka_lo
        if $a_high = 0
          set a_lo_shown = 1
          set loax = $xas
        else
          set ka_lo = 0
          set ka_hi = 256
          set loax = -0.048
          set hiax = 0.048
          set a_lo_shown = 1
          set a_hi_shown = 1
        end
      else
        if $ka = $ka_hi
          if $a_high = 1
            set a_hi_shown = 1
            set hiax = $xas
          else
            set ka_lo = 0
            set ka_hi = 256
            set loax = -0.048
            set hiax = 0.048
            set a_lo_shown = 1
            set a_hi_shown = 1
          end
        else
          if $a_high = 1
            set ka_hi = $ka
            set hiax = $xas
            set a_hi_shown = 1
          else
            set ka_lo = $ka
            set loax = $xas
            set a_lo_shown = 1
          end
        end
      end
    end
    * comparator below
    if $kb ge 0
      if $kb = $kb_lo
        if $b_high = 0
          set b_lo_shown = 1
          set lobx = $xbs
        else
          set kb_lo = 0
          set kb_hi = 256
          set lobx = -0.048
          set hibx = 0.048
          set b_lo_shown = 1
          set b_hi_shown = 1
        end
      else
        if $kb = $kb_hi
          if $b_high = 1
            set b_hi_shown = 1
            set hibx = $xbs
          else
            set kb_lo = 0
            set kb_hi = 256
            set lobx = -0.048
            set hibx = 0.048
            set b_lo_shown = 1
            set b_hi_shown = 1
          end
        else
          if $b_high = 1
            set kb_hi = $kb
            set hibx = $xbs
            set b_hi_shown = 1
          else
            set kb_lo = $kb
            set lobx = $xbs
            set b_lo_shown = 1
          end
        end
      end
    end
  end
end
let lo_set = -0.048 + 0.000375*$ka_lo
let hi_set = -0.048 + 0.000375*$ka_hi
set loa = "$&lo_set"
set hia = "$&hi_set"
let lo_set = -0.048 + 0.000375*$kb_lo
let hi_set = -0.048 + 0.000375*$kb_hi
set lob = "$&lo_set"
set hib = "$&hi_set"
set searched = 1
let wa = $ka_hi - $ka_lo
let wb = $kb_hi - $kb_lo
if (wa gt 1) | (wb gt 1) | ($a_lo_shown = 0) | ($a_hi_shown = 0) | ($b_lo_shown = 0) | ($b_hi_shown = 0)
  echo "the threshold search did not end"
  set searched = 0
end
let tha = ($loa + $hia)/2
let thb = ($lob + $hib)/2
let threshold_above_mv = 1000*($loax + $hiax)/2
let threshold_below_mv = 1000*($lobx + $hibx)/2
* no threshold is printed where the search did not end, so the run fails
if $searched = 1
  echo threshold_above_mv = $&threshold_above_mv
  echo threshold_below_mv = $&threshold_below_mv
end
* ---- last run: 1 mV past each threshold, outp from low to high: resolution time
let va = $vh + tha + 0.001
let vb = $vl - thb - 0.001
reset
alter vseta dc = $&va
alter vsetb dc = $&vb
tran 1p 1.4n
meas tran ta trig v(clk) val=$vhf fall=1 targ v(outpa) val=$vhf rise=1
meas tran tb trig v(clk) val=$vhf fall=1 targ v(outpb) val=$vhf rise=1
let resolve_ps = 1e12*ta
if tb > ta
  let resolve_ps = 1e12*tb
end
echo resolve_ps = $&resolve_ps
* ---- input branch on vctrl: C = Im(i/v)/w at 100 kHz, well below the filter's 8 MHz corner
let vref_high = 2*$vhf
set vrh = "$&vref_high"
destroy all
reset
alter vseta dc = $vh
alter vref dc = 0
ac lin 1 100k 100k
let cres = imag(i(vmeas)/v(vcai))/(2*pi*1e5)
set cr = "$&cres"
destroy all
alter vref dc = $vrh
ac lin 1 100k 100k
let ceva = imag(i(vmeas)/v(vcai))/(2*pi*1e5)
let input_branch_pf = 1e12*$cr
if ceva > $cr
  let input_branch_pf = 1e12*ceva
end
echo input_branch_pf = $&input_branch_pf
.endc
.end
