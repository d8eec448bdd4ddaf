# dewfall-synth: design rules for the analog blocks

These rules hold for every hand-written subcircuit in `analog/` and every deck in `benches/`.
The block list, ports and first-cut budgets are those of the architecture document (*dewfall-synth:
architecture and budgets*, sections "Blocks" and "Budgets"); the limits are the specification's.

## Devices and passives
- Devices are ASAP7 low-threshold FinFETs, instance names starting with `N`:
  `Nm1 d g s b nmos_lvt l=20n nfin=4`. The kit draws one gate length (20 nm); a longer channel is
  two or more devices in series. Bulk of an NMOS is `vss`, of a PMOS `vdd`.
- Every device carries a short comment on its line or the line above: the reason for its size.
- Resistors are written `{R*rscale}`, capacitors `{C*cscale}`; ASAP7 has no passive devices, so
  they are ideal elements whose +-15 % spread rides on the corner parameters `rscale`, `cscale`.
- Every net inside a block carries its wire load: `Cw_<net> <net> 0 {cwire}`. Ports are loaded
  by the block that owns the net's driver (the net between blocks is loaded once, by its driver).
- No block defines `vdd`, `rscale`, `cscale`, `cwire` or `vt_sigma`: the corner sets them.

## Ports and signal conventions
Ports are in the order of the architecture's table; `pfd` has one more input, `rst`, after `div`
(added for the second plan review, case 2: held high through band search, it clears and holds
both flip-flops).

| signal | meaning |
|---|---|
| logic levels | 0 V and `vdd`; every digital input has real edges from a transistor driver in benches |
| `bias.iout_cp`, `bias.iout_ugb` | 10 uA nominal at tt, sourced by the bias block from `vdd` into the consumer's diode-connected NMOS |
| `bias.iout_v2i` | sourced into the V-to-I's diode-connected NMOS; value is the V-to-I's own |
| `cp.en` | 1: pump active; 0: both currents steered into `vdum`, `vctrl` untouched |
| `cp.boost` | 1: a second equal branch doubles the pump current |
| `ugb.hold`, `hsel1 hsel0` | hold = 0: `out` (vdum) follows `inp` (vctrl). hold = 1: `vctrl` is driven to the tap `00` vmid, `01` vhi, `10` vlo |
| `ring.band3..0` | band code; frequency rises with the code (code 15: least capacitance) |
| `ring.out` | the ring's restoring tap buffer, full swing; drives `tspc2.in` and `outbuf.in` |
| `count.nsel1 nsel0` | `00` divide by 8 (N = 16), `01` by 10 (N = 20), `10` by 12 (N = 24) |
| `tspc2.rst`, `count.rst` | high: divider held, `div` low. After `rst` falls on a ref edge, the k-th rising edge of `div` comes k*N ring cycles later |
| `pfd` | UP (ref leads) raises `vctrl`; `lk` = up OR dn; `lkd` = lk through a replica of the reset path plus about 30 ps |
| `sampler` | d = `lk`, clk = `lkd`; q = 1 when up or dn is still high at lkd's rising edge |
| `strongarm` | evaluates on the falling edge of `clk` (the pll ties it to ref); `outp` = 1 when inp > inn, held by an SR latch until the next evaluation. `above`: inp = vctrl, inn = vhi; `below`: inp = vlo, inn = vctrl |

## Corners
tt: 0.70 V, 25 C, passives x1.00. ss: 0.665 V, 110 C, x1.15. ff: 0.735 V, -20 C, x0.85. Range rows
also run each corner's process at -20 C and 110 C. `cwire` is 0.15 fF (0.3 fF for the stretch rows).

## Decks
A plain ngspice deck with a title line; instantiates the cells by name (the sign-off command
supplies models, parameters and the listed cells); feeds from `{vdd}`; clocks and data through a
transistor driver or a real source impedance with real edges; each block loaded by its next
stage; `.options method=trap`; time step of 1 ps or less for ASAP7, 50 steps a cycle for
frequency; `set num_threads=1`. Figures are printed as `name = number`. A failed `meas` keeps its
old value, so a deck checks that a measure ran before it prints it.
