dewfall-synth pfd and lock sampler bench
* The phase-frequency detector and the lock sampler, loaded by their next stages, with ref and
* div at 250 MHz from inverter drivers. Phase error = t(div rising) - t(ref rising) at the PFD's
* pins; positive error (ref leads) gives UP. Each run holds rst high over the first edge pair
* (ref at 0.3 ns), releases it at 2.5 ns with both clocks low, and compares the edges at 4.3 ns
* and 8.3 ns; pulse figures come from the second compared cycle, q from both.
* Figures: reset pulse in lock, up/dn skew, up/upb and dn/dnb alignment, the net pulse at
* +-20 ps (dead zone), sampler q at 0, +-Delta/2 and +-2 Delta (design review R5, Delta = 30 ps),
* the lock threshold found by bisection on each sign, the rst hold, and the supply power.

.param err=0
.param tper=4n
* ref's first rising edge and the end of the rst hold (the threshold search moves both)
.param tfirst=0.3n
.param trel=2.5n

* ---------------------------------------------------------------- supplies
* vdut feeds the PFD and the sampler alone (power figure); vbench feeds drivers and loads
vdut vdut 0 {vdd}
vbench vb 0 {vdd}

* ---------------------------------------------------------------- stimuli through transistor drivers
* pulse sources with 20 ps edges, through 1 kOhm, into an inverter pair (1 fin, then 2 fins)
vsref sref 0 pulse(0 {vdd} {tfirst} 20p 20p {tper/2-20p} {tper})
vsdiv sdiv 0 pulse(0 {vdd} {tfirst+err} 20p 20p {tper/2-20p} {tper})
vsrst srst 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
Rref sref gref {1k*rscale}
Rdiv sdiv gdiv {1k*rscale}
Rrst srst grst {1k*rscale}
Nb1p hr gref vb vb pmos_lvt l=20n nfin=1
Nb1n hr gref 0 0 nmos_lvt l=20n nfin=1
Nb2p ref hr vb vb pmos_lvt l=20n nfin=2
Nb2n ref hr 0 0 nmos_lvt l=20n nfin=2
Nb3p hd gdiv vb vb pmos_lvt l=20n nfin=1
Nb3n hd gdiv 0 0 nmos_lvt l=20n nfin=1
Nb4p div hd vb vb pmos_lvt l=20n nfin=2
Nb4n div hd 0 0 nmos_lvt l=20n nfin=2
Nb5p hs grst vb vb pmos_lvt l=20n nfin=1
Nb5n hs grst 0 0 nmos_lvt l=20n nfin=1
Nb6p rst hs vb vb pmos_lvt l=20n nfin=2
Nb6n rst hs 0 0 nmos_lvt l=20n nfin=2
Cw_gref gref 0 {cwire}
Cw_gdiv gdiv 0 {cwire}
Cw_grst grst 0 {cwire}
Cw_hr hr 0 {cwire}
Cw_hd hd 0 {cwire}
Cw_hs hs 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_div div 0 {cwire}
Cw_rst rst 0 {cwire}

* ---------------------------------------------------------------- devices under test
xp ref div rst up upb dn dnb lk lkd vdut 0 pfd
xs lk lkd q vdut 0 sampler

* ---------------------------------------------------------------- next-stage loads
* Stand-in for the charge pump's steering switches until the pump exists: each of up, upb,
* dn, dnb drives four inverter inputs of 4 fins each (nfin=4 per device).
.subckt tbload4 a vdd vss
Nl1p y1 a vdd vdd pmos_lvt l=20n nfin=4
Nl1n y1 a vss vss nmos_lvt l=20n nfin=4
Nl2p y2 a vdd vdd pmos_lvt l=20n nfin=4
Nl2n y2 a vss vss nmos_lvt l=20n nfin=4
Nl3p y3 a vdd vdd pmos_lvt l=20n nfin=4
Nl3n y3 a vss vss nmos_lvt l=20n nfin=4
Nl4p y4 a vdd vdd pmos_lvt l=20n nfin=4
Nl4n y4 a vss vss nmos_lvt l=20n nfin=4
Cw_y1 y1 0 {cwire}
Cw_y2 y2 0 {cwire}
Cw_y3 y3 0 {cwire}
Cw_y4 y4 0 {cwire}
.ends tbload4
xlup up vb 0 tbload4
xlupb upb vb 0 tbload4
xldn dn vb 0 tbload4
xldnb dnb vb 0 tbload4
* q drives the logic: one inverter of 2 fins
Nlqp qo q vb vb pmos_lvt l=20n nfin=2
Nlqn qo q 0 0 nmos_lvt l=20n nfin=2
Cw_qo qo 0 {cwire}

* the sampler's slave latch holds at DC (clk low) and is bistable: a hint for the operating
* point (without it, ss at -20 C found none); the first lkd pulse overwrites it
.nodeset v(xs.s)=0
.options method=trap
.control
set num_threads=1
* run counters live in shell variables: vectors do not carry from one run's plot to the next
set nbad = 0
set rstmax = 0
set r5 = 1
* first guess of the lock threshold (ps), from the reset pulse in lock
set guess = 0
* largest step 2 ps: against 1 ps (tt, 110 C) the reset pulse moved 0.07 ps, the skews and
* alignments 0.05 ps at most, the thresholds not at all, at 55 % of the run time
* fixed error points (s): lock, +-20 ps, +-Delta/2 (Delta = 30 ps), +-2 Delta
foreach ev 0 20e-12 -20e-12 15e-12 -15e-12 60e-12 -60e-12
  alterparam err = $ev
  reset
  tran 1p 8.8n 0 2p
  let vsup = v(vb)[0]
  let vh = vsup / 2
  * rst hold: up and dn must stay low over the first edge pair (ref and div edges near 0.3 ns)
  let mu = -1
  let md = -1
  meas tran mu max v(up) from=0.1n to=2.45n
  meas tran md max v(dn) from=0.1n to=2.45n
  let m = max(mu, md)
  let m = max(m, $rstmax)
  set rstmax = "$&m"
  * edges of the second compared cycle, sampler q after each compared cycle
  let trf = -1
  let tdv = -1
  let tur = -1
  let tuf = -1
  let tdr = -1
  let tdf = -1
  let tubf = -1
  let tubr = -1
  let tdbf = -1
  let tdbr = -1
  let qv1 = -1
  let qv2 = -1
  meas tran trf when v(ref)=$&vh rise=1 td=8.0n
  meas tran tdv when v(div)=$&vh rise=1 td=8.0n
  meas tran tur when v(up)=$&vh rise=1 td=8.0n
  meas tran tuf when v(up)=$&vh fall=1 td=8.0n
  meas tran tdr when v(dn)=$&vh rise=1 td=8.0n
  meas tran tdf when v(dn)=$&vh fall=1 td=8.0n
  meas tran tubf when v(upb)=$&vh fall=1 td=8.0n
  meas tran tubr when v(upb)=$&vh rise=1 td=8.0n
  meas tran tdbf when v(dnb)=$&vh fall=1 td=8.0n
  meas tran tdbr when v(dnb)=$&vh rise=1 td=8.0n
  meas tran qv1 find v(q) at=8.0n
  meas tran qv2 find v(q) at=8.75n
  let got = (mu gt -0.5) & (md gt -0.5) & (trf gt 0) & (tdv gt 0) & (tur gt 0) & (tuf gt tur)
  let got = got & (tdr gt 0) & (tdf gt tdr) & (tubf gt 0) & (tubr gt tubf) & (tdbf gt 0)
  let got = got & (tdbr gt tdbf) & (qv1 gt -0.5) & (qv2 gt -0.5)
  if got = 0
    let n = $nbad + 1
    set nbad = "$&n"
    set r5 = 0
    echo "measure failed at error $ev"
  else
    let ein = (tdv - trf) * 1e12
    let wup = (tuf - tur) * 1e12
    let wdn = (tdf - tdr) * 1e12
    let net = wup - wdn
    let dev = net - ein
    * q as 0/1; both compared cycles must agree
    let q1 = qv1 gt vh
    let q2 = qv2 gt vh
    let qb = q2
    if q1 ne q2
      let qb = 0.5
    end
    * R5 points only: |error| <= Delta/2 wants 0, >= 2 Delta wants 1
    let want = abs(ein) gt 30
    let r5pt = (abs(ein) lt 16) | (abs(ein) gt 59)
    if r5pt
      if qb ne want
        set r5 = 0
      end
    end
    if $ev = 0
      let pwr = 1
      meas tran pwr avg i(vdut) from=4.25n to=8.25n
      let reset_ps = (min(tuf, tdf) - max(tur, tdr)) * 1e12
      let skew_rise_ps = (tur - tdr) * 1e12
      let skew_fall_ps = (tuf - tdf) * 1e12
      let up_upb_rise_ps = (tur - tubf) * 1e12
      let up_upb_fall_ps = (tuf - tubr) * 1e12
      let dn_dnb_rise_ps = (tdr - tdbf) * 1e12
      let dn_dnb_fall_ps = (tdf - tdbr) * 1e12
      let power_uw = -pwr * vsup * 1e6
      echo "reset_pulse_ps = $&reset_ps"
      echo "updn_skew_rise_ps = $&skew_rise_ps"
      echo "updn_skew_fall_ps = $&skew_fall_ps"
      echo "up_upb_rise_ps = $&up_upb_rise_ps"
      echo "up_upb_fall_ps = $&up_upb_fall_ps"
      echo "dn_dnb_rise_ps = $&dn_dnb_rise_ps"
      echo "dn_dnb_fall_ps = $&dn_dnb_fall_ps"
      echo "pfd_sampler_power_uw = $&power_uw"
      echo "net_minus_error_0_ps = $&dev"
      echo "q_err_0 = $&qb"
      let guess_ps = reset_ps + 4
      set guess = "$&guess_ps"
    end
    if $ev = 20e-12
      echo "error_in_p20_ps = $&ein"
      echo "net_pulse_p20_ps = $&net"
      echo "net_minus_error_p20_ps = $&dev"
    end
    if $ev = -20e-12
      echo "error_in_m20_ps = $&ein"
      echo "net_pulse_m20_ps = $&net"
      echo "net_minus_error_m20_ps = $&dev"
    end
    if $ev = 15e-12
      echo "q_err_p15 = $&qb"
    end
    if $ev = -15e-12
      echo "q_err_m15 = $&qb"
    end
    if $ev = 60e-12
      echo "q_err_p60 = $&qb"
    end
    if $ev = -60e-12
      echo "q_err_m60 = $&qb"
    end
  end
end
let rmv = $rstmax * 1e3
echo "rst_updn_max_mv = $&rmv"
* design review R5: q = 0 at 0 and +-Delta/2, q = 1 at +-2 Delta, every measure present
echo "r5_pass = $r5"

* lock threshold: bisection on the grid 15 + 45 k / 32 ps (k = 0 to 32, Delta/2 to 2 Delta in
* 1.4 ps steps) for each sign, q from the first compared cycle (the run ends at 4.8 ns). The
* positive threshold sat 3.1 to 5.2 ps above the reset pulse at the six points of the whole run of
* 70fd08e, and the negative one within a step of it, so each search starts from four steps around
* that guess. An end of the bracket that no run has shown runs last, where the search ends next to
* it, and where it disagrees the search runs again over the whole grid. q = 1 at Delta/2 prints
* 0 ps and q = 0 at 2 Delta 120 ps, so that a threshold outside the grid fails its row. A failed
* measurement reads as q = 0 and counts in measure_failures.
* A search run compares the first edge pair after the operating point: rst falls at 0.3 ns and
* the pair comes at 0.6 ns, q is read 0.45 ns later as in the lock point's runs. The held pair
* and the 2 ns before it that those runs need for the rst hold change no decision: q comes from
* lk and lkd, which stay low while rst is held.
alterparam tfirst = 0.6n
alterparam trel = 0.3n
foreach sg 1 -1
  set klo = 0
  set khi = 32
  if $guess gt 0
    let k = floor(($guess - 15) * 32 / 45 + 0.5)
    let k = max(k, 2)
    let k = min(k, 30)
    let kl = k - 2
    let kh = k + 2
    set klo = "$&kl"
    set khi = "$&kh"
  end
  * whether a run has shown q = 0 at klo and q = 1 at khi
  set lo_shown = 0
  set hi_shown = 0
  set ths = -1
  foreach run 1 2 3 4 5 6 7 8 9 10 11 12
    if $ths lt 0
      let width = $khi - $klo
      set kk = -1
      set halving = 0
      if width gt 1
        set halving = 1
        let km = floor(($klo + $khi) / 2)
        set kk = "$&km"
      else
        if $lo_shown = 0
          set kk = $klo
        else
          if $hi_shown = 0
            set kk = $khi
          else
            let th = 15 + 45 * ($klo + 0.5) / 32
            set ths = "$&th"
          end
        end
      end
      if $kk ge 0
        let ev = $sg * (15 + 45 * $kk / 32) * 1e-12
        alterparam err = $&ev
        reset
        tran 1p 1.1n 0 2p
        let vh = v(vb)[0] / 2
        let qv2 = -1
        meas tran qv2 find v(q) at=1.05n
        if qv2 lt -0.5
          let n = $nbad + 1
          set nbad = "$&n"
        end
        let qh = qv2 gt vh
        set q = "$&qh"
        if $halving = 1
          if $q = 1
            set khi = $kk
            set hi_shown = 1
          else
            set klo = $kk
            set lo_shown = 1
          end
        else
          if $kk = $klo
            if $q = 0
              set lo_shown = 1
            else
              if $klo = 0
                set ths = 0
              else
                set klo = 0
                set khi = 32
                set hi_shown = 0
              end
            end
          else
            if $q = 1
              set hi_shown = 1
            else
              if $khi = 32
                set ths = 120
              else
                set klo = 0
                set khi = 32
                set lo_shown = 0
              end
            end
          end
        end
      end
    end
  end
  if $ths lt 0
    echo "the threshold search did not end"
    let n = $nbad + 1
    set nbad = "$&n"
  end
  if $sg = 1
    echo "lock_threshold_pos_ps = $ths"
    set guess = 0
    if $ths gt 0
      if $ths lt 120
        set guess = $ths
      end
    end
  else
    echo "lock_threshold_neg_ps = $ths"
  end
end
echo "measure_failures = $nbad"
.endc
.end
