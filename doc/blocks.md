# dewfall-synth: the analog blocks

Every block is one hand-written subcircuit in `analog/`, in the port order of the architecture
(*dewfall-synth: architecture and budgets*, "Blocks"). The reason for each device's size sits
beside the device. This page gives the design behind the sizes. Figures are from the block decks
at tt unless a corner is named; the README's tables hold the measured values at every corner.

Mismatch is a 10 mV sigma threshold offset per device instance, whatever its size. A matched
device is therefore split into many small instances, and a group of identical parallel units is
written once with `m` on its device lines and `{m*cwire}` on each net inside the unit. ngspice
does not pass an `m` on a subcircuit instance to the FinFETs, so `m` goes on device lines only.
The mismatch bench expands every such group into separate devices (`dewfall/expand.py`), so that
each unit draws its own offset.

## bias

One resistor-referenced current feeds the pump, the unity-gain buffer and the V-to-I. A transistor
OTA forces half of vdd (a ratio of two equal resistors) across R0, so the reference is I0 =
vdd/(2·R0) = 10 µA at tt. It has no threshold voltage in it, so it holds over process and
temperature. It moves with vdd (±5 %) and goes as 1/R with the passive spread. Every output is a
copy of I0, so Icp·R1 stays put over the ±15 % resistor spread, and the V-to-I's fixed current
over its degeneration resistor keeps Kv/f steady (one bias keeps Kv/N steady, as the
architecture's budgets ask).

| output | current | consumer |
|---|---|---|
| `iout_cp` | 10 µA | pump, diode group A |
| `iout_ugb` | 10 µA | buffer, diode Nbd |
| `iout_v2i` | 80 µA | V-to-I |

The outputs are sourced from vdd into the consumer's diode-connected NMOS. The OTA's tail is a
resistor, always on. With no current in R0 the OTA's output side pulls the pass gate low, so there
is no zero-current state. The reference divider's capacitor is split between vdd and vss, so vref
follows vdd/2 through a supply ramp. The Miller capacitor to vdd still carries the gate up with the
supply during power-up, so at slow devices and −20 °C the bias settles only after the precharge
would have ended, and `rst_n` is held low for 1 µs after power-up (*dewfall-synth: the control
logic*, "Ports").

## cp

The pump is a current-steering design of about 107 µA (100.5 µA at vmid, tt), raised ×1.2 by `boost`.
Every current source is a group of unit stacks. A unit is four LVT devices in series under one
gate (an 80 nm channel) for output resistance. The NMOS unit has one fin a device and carries 3.3
µA at Vgs ≈ 0.43 V (gm/I ≈ 9 /V, knee ≈ 0.2 V). The PMOS unit has two fins a device, since a PMOS
fin carries about 0.6 of an NMOS fin, and carries 3.3 µA at Vsg ≈ 0.40 V. Every ratio between
groups is a unit count.

| group | units | role | current |
|---|---|---|---|
| A | 3 NMOS | diode on `ibias` | 10 µA |
| C | 8 NMOS | feeds the PMOS diode D (8/3 of A) | 27 µA |
| D | 8 PMOS | diode on `pb` | 27 µA |
| E | 32 PMOS | UP source into `su` (32/8 of D) | 107 µA |
| R | 32 PMOS | replica of E into `rd` | 107 µA |
| S | 32 NMOS | replica of B into `rc`, gate `nbx` | 107 µA |
| B | 32 NMOS | DN sink from `sd`, gate `nbx` | 107 µA |
| Eb | 32 PMOS, 1-fin stacks 10 deep | boost source into `sub` | 21 µA |
| Bb | 32 NMOS, 1-fin stacks 20 deep | boost sink from `sdb` | 21 µA |

Each group is written as one unit stack whose four device lines carry `m` (the unit count), and
each of the stack's three inner nets carries that many wire loads. With no offsets this is exact,
and the pump deck runs in about a quarter of the time it took with 211 unit instances.

The unit counts follow each group's job. E and B set UP/DN matching, and R and S must match them,
so these four keep the 32 units that *Design review of the plan* asks for (R9): a unit's current
varies by about 9 % for 10 mV, and 32 units bring that to about 1.6 % a group. A, C and D are
common to UP and DN and set only the absolute current, where a few percent is small against the
loop's ×/÷ 1.3 bandwidth budget. C and D carry 27 µA so that the diode holds `pb` stiff through
the steering edges. The boost groups only add current for the 300 ns after a band step, when lock is held anyway, so
they need their current and no R9 match. Boost is a register setting, so the bandwidth rows hold
with it on (*Review of the second landing*, S2): it adds 0.2 of the pump, which keeps every
bandwidth under 12.5 MHz and still gives the top-band step at ss its reserve (T3). A 1-fin stack
shrinks less than linearly with its depth, so the source is 10 deep and the sink 20 deep.

**Replica bias.** R and S meet at `r` through copies of the on-switches. A single-stage amplifier
drives the sinks' gate `nbx` until `r` equals vctrl, so S (and B) carry exactly R's (and E's)
current at the pump's own drain voltages, and UP matches DN across the window whatever the stacks'
output resistance. The amplifier's input pair works in weak inversion, so it works with vctrl at
vlo on 0.7 V. It drives the NMOS gate (about 0.45 V), not the PMOS one (about 0.25 V at ss),
because an NMOS-input stage cannot pull its output that far below its inputs. It senses vctrl
itself, not vdum: with DN on for long, vdum carries the whole UP current and may drift, and the DN
current must not follow it. Cnbx (2 pF) is the replica loop's dominant pole. By hand, the loop
gain is about 25 (amplifier) times 25 (gm of S over the conductance at `r`), which puts the
crossover near 100 MHz, below the pole at `r` (about 300 MHz).

**Steering.** `su` goes to vctrl while up and en are high, else to vdum. `sd` comes from vctrl
while dn and en are high, else from vdum. The buffer holds vdum at vctrl, so the sources never see
a jump in drain voltage and the off switches see only the buffer's tracking error, which holds the
leakage onto vctrl to about 0.1 nA. Each side has one NAND and one NOR of the same strength, so UP
and DN see equal delays. The switches were sized for the first cut's ×2 boost (214 µA, about 40 mV of drop at the
window's edges) and drop about 24 mV at the ×1.2 boost's 128 µA.

**Boost.** Eb and Bb stay biased. With boost low their drains are open, so they carry no current
and their stack nodes sit at the rail. Parking their gates at the rails instead left the stack
nodes floating between off devices, and the operating point would not converge.

The comparators also sit on vctrl. Their kickback is measured in the strongarm deck and in the
loop, not in the pump deck.

## ugb

The unity-gain buffer holds the pump's dummy branch, and drives vctrl in hold. It is a two-stage
Miller amplifier: an NMOS input pair in weak inversion (it works down to vlo on a 0.7 V supply), a
PMOS mirror load, and a PMOS common-source output with a 150 µA NMOS sink. In hold a copy of the
output stage and its sink is switched in, so that a precharge from vdd after a loss of lock
slews C1 at 300 µA.

| hold | + input | − input | output |
|---|---|---|---|
| 0 | `inp` (vctrl) | `out` | `out` (vdum) follows vctrl |
| 1 | ladder tap chosen by `hsel1 hsel0` (00 vmid, 01 vhi, 10 vlo, 11 vmid) | vctrl | `out` drives vctrl through a wide transmission gate |

In hold, vctrl is the sensed node, so the gate's drop while R1 charges C1 is inside the loop. The
bias is 10 µA sourced into the diode Nbd (`iout_ugb`). The pump must be off (en = 0) while hold is
high, and the logic sees to that, not this block.

## lpf

R1 in series with C1, in parallel with C2, from vctrl to vss. The first cut came from the budgets:
Icp 100 µA, Kv ≈ 6 GHz/V and 9.3 MHz of bandwidth, with C1/C2 = 24 for at least 56° of margin
(*Design review of the plan*, R8). The values are the subcircuit's three parameters, so the loop
is retuned from the measured Kv by changing them alone.

A shunt across R1 lets the buffer charge C1 while it holds (*Review of the second landing*, S3).
It is a 470 Ω resistor in series with a 96-fin transmission gate, closed while `shunt` is high:
453 to 694 Ω over the corners and the window. It is never a short, because with C1 straight on
vctrl the buffer's output pole falls under its crossover and a hold step rings for hundreds of ns
(T1). Open, it leaks under 0.5 nA into the filter, and it leaves under 1 fC as it opens.

## ladder

Four resistors of 5, 2, 2 and 5 units (6 kΩ a unit, 84 kΩ in all) give vlo, vmid and vhi at 5/14,
7/14 and 9/14 of vdd, drawing 8.3 µA at 0.7 V.

## strongarm

The window comparator is a clocked StrongARM with an SR latch of NOR gates on its outputs. Its
input pair and tail are PMOS, for the window's low common mode (0.24 to 0.47 V over corners),
where an NMOS pair and its tail would have 0.24 V of gate drive to share. Evaluation is the
inverse of the clock: the PMOS tail is on while `clk` is low, so the falling edge of ref (with the
pump idle) starts the decision, and `clk` high resets. `outp` is high when inp > inn, and the SR
latch holds it through the reset phase until the next decision.

**Offset.** The pair and the latch are split into parallel one-fin instances. The input-referred
sensitivity of the threshold to one side's instances (all shifted together), worst at ss and a
common mode of 0.24 V, is 1.0 mV/mV for the pair, 0.45 for the latch PMOS and 0.3 for the latch
NMOS. With 24, 8 and 6 instances a side the sigma is √(2.9² + 2.2² + 1.7²) = 4.0 mV, so the 15 mV
limit is 3.7 sigma. Four latch instances gave 3.2 mV from the latch alone.

**Input filters.** With the pair's gates straight on the ladder taps (19 kΩ), each evaluation
kicked a tap by 0.25 to 0.37 V at tt, an error in the decision itself. Each input is therefore
isolated by a resistor and held by a capacitor. The pair's kick (about 0.25 fC, equal and opposite
at evaluation and reset) lands on the capacitor as a common-mode step, and little of it passes the
resistor within the 4 ns period. The first cut used 20 kΩ and 1 pF. On vctrl, the two comparators'
branches then put 2 pF behind 20 kΩ, more than C2, and took 12 % of the loop gain at 9 MHz
(*Design review of the plan*, "Review of the first landing", L2). The branch is now 200 kΩ and 0.1
pF, the same 20 ns time constant at a tenth of the load. Both inputs get the same filter, so both
gates see one source impedance during the decision.

## v2i

The V-to-I is resistor-degenerated and feeds the ring's supply node from vdd. Its core current
Icore = Ifix + Iv − Irep is mirrored ×4 into `vring`.

| term | source | value |
|---|---|---|
| Ifix | 7 × `iout_v2i` (80 µA) | 560 µA, fixed |
| Iv | (vctrl − Vgs)/Rs through one NMOS of 640 fins a side degenerated by Rs = 825 Ω | about 136 µA at vmid |
| Irep | (vref − Vgs)/Rs through a quarter-size replica with its gate at vref = vdd/2, copied ×4 back into the core node | cancels Iv at vmid |

So Icore = Ifix + (vctrl − vref)/Rs_eff, and the replica takes the device's Vgs (process and
temperature) out of Icore at vmid. In the first cut, without it, Kv/f in band 8 went from 1.05
(ff, 110 °C) to 1.52 (ss, −20 °C). The ring is current-fed (f ∝ Iring/(C·Vring)), so Kv/f is
(dIcore/dvctrl)/Icore (about 1.7 /V) times the ring's d ln f / d ln I (0.68 to 0.78, measured).
That is the same in every band to within the ring's own compression at the top: 1.22 to 1.25 /V in
bands 0 to 12 and 1.0 in band 15 at tt, and 1.07 (ff, 110 °C) to 1.33 (ss, −20 °C) in band 8. Ifix
and 1/Rs both go as 1/R, so Kv/f does not move with the resistor spread. The starving is light
(vring sits about 0.2 V below vdd) and the range is set by the bands.

The V-to-I sets the jitter, so its reference side is sized for noise (*Review of the second
landing*, S1). An earlier ×16 mirror multiplied the whole reference side's noise by 16. With the
mirror at ×4 the reference side carries four times the current, with four times the fins and a
quarter of the resistance, which halves each device's relative noise for about 0.4 mW. The DC
point and Kv are those of the ×16 design to 0.005 %. The fixed current's gate and the replica
copy's gate are filtered at 100 kHz (400 kΩ, 4 pF), inside the loop bandwidth, so the bias's and
the replica's noise is tracked out. Above the corner a filter resistor's noise falls as
1/(√R·C), and C stays small so that the bias current can charge it at power-up. The mirror's
diode, the fixed sink and the filter resistors now give the largest shares, mostly thermal
noise. At vctrl = vdd the current is bounded by Rs and by the output device leaving saturation,
which caps the ring's highest frequency, where the dividers must still count.

At power-up the 100 kHz filters would hold the ring's current far off for microseconds. The
logic holds `pre` high through reset and every precharge (S4), and two transmission gates short
the filter resistors meanwhile, so the filters follow their inputs. Both halves' gates are driven
through slowed inverters, because a bare edge on the NMOS halves put a 15 ps spike on the bias
line at the search's first count. In operation the gates are off with no voltage across them, so
the filters keep their time constant.

## ring

The ring has three single-ended inverters, current-fed from `vring`, with a 4-bit binary
switched-capacitor bank on each stage and a restoring tap buffer. The V-to-I feeds `vring` with a
current, and the ring takes whatever supply voltage that current needs (about 0.46 V at tt), so f
≈ Iring/(3·C·Vring). The frequency goes as 1/C in every band, and the V-to-I's relative current
slope sets Kv/f (about 1.25 /V in bands 0 to 12 at tt, falling to 1.0 in band 15, where the
devices' own delay starts to count). Code 15 switches every unit capacitor out (fastest), code 0
switches them all in.

The bank spans 2.43 to 7.98 GHz at tt, vmid (3.3 : 1). The architecture's first cut (≈ 2.8 to 9
GHz) assumed a twofold corner spread; current feeding spreads it less (×0.72 to ×1.22 at vmid over
ss, ff and −20 to 110 °C). The bank therefore sits about 12 % lower, which splits the margin
between f(0, vlo) at ff, 110 °C and f(15, vhi) at ss, −20 °C, and keeps the ring's highest
frequency low for the dividers.

Each inverter device is two 20 nm devices in series (twice the minimum length, for flicker:
*Design review of the plan*, R10) with 600 fins. At about 2 mA the ring sits at Vring ≈ 0.46 V,
which leaves the V-to-I's output about 0.2 V of headroom at tt and 0.14 V at ss, vhi. The devices'
own load is about 125 fF a node, which bounds code 15 (about 11.5 GHz at 2 mA with every unit
out).

Bit k of the bank is 2^k unit capacitors (Cu = 31 fF) to a bottom plate, switched to vss by an
NMOS of 15 × 2^k fins. That is about 350 Ω a unit, so Ron·Cu·2π·2.5 GHz ≈ 0.17 and a unit is about
85 % effective at the bottom of the range; an off switch adds about 0.15 fF. Each bit has one
driver inverter, all four equal (40 fins), so the band inputs carry equal loads and the bits
switch within 6 to 7 ps of each other at tt, ss and ff (*Design review of the plan*, R4). With 16
fins, bit 3's eightfold load against bit 0's spread them by 11 ps. The driver inverts, so a bit at
1 switches its capacitors out.

An off bottom plate would float and find its level only through its switch's leakage, so after a
start or a band switch the ring drifted 0.12 % over 20 ns (*Review of the second landing*, S5).
Every plate is held at vss by a resistor with R·Cb = 2.9 ns (93.6, 46.8, 23.4 and 11.7 kΩ for bits
0 to 3), at least six ring periods, so an off capacitor still floats at the ring's frequency. A
keeper to vdd, or a low resistance, would leave the capacitor on the ring node in both states
(T2). The drift after a one-band step is now 0.04 to 0.06 %.

The tap AC-couples node n3 (10 fF) into a self-biased inverter (50 kΩ feedback, biased at its own
threshold), so the 0 to Vring swing is read at every corner without a trip-point mismatch. Two
inverters from vdd then restore full swing into `out`.

## tspc2

A true-single-phase-clock divide-by-two on the ring's tap: one positive-edge TSPC flip-flop
(p-latch, precharged n-stage, n-latch) whose inverting output z is fed back to its data input, and
two inverters to `out`.

| port | function |
|---|---|
| `in` | the ring's full-swing tap output |
| `out` | half-rate clock for the counter, full swing, buffered |
| `rst` | high: divider held with `out` high |

After `rst` is released, `out` falls on the first rising edge of `in` and rises on the second, so
the counter sees its j-th clock edge on ring edge 2j, which puts the counter's first `div` edge on
ring edge N. In reset, one NMOS beside the evaluate device pulls the precharged node y low at
every clock high, so z is held at 1. The ring never stops, so the hold is refreshed every cycle. z
dips at each rising clock edge in reset while y discharges (to 0.34 V at ss); the two inverters
filter that and `out` stays above 0.66 V.

## count

A twisted-ring (Johnson) counter of six TSPC flip-flops divides the half-rate clock by 8, 10 or
12, which makes N = 16, 20 or 24 with tspc2. The feedback to the first stage is an AOI222 that
picks the inverted output of stage 4, 5 or 6, so the loop holds one gate and divides by 2M for M =
4, 5 or 6.

| port | function |
|---|---|
| `in` | tspc2's `out` |
| `nsel1 nsel0` | 00: divide by 8, 01: by 10, 10: by 12 (11 also selects 12 by the decode, and is not used) |
| `rst` | high: every stage held at 0 and `div` held low; released on a ref edge |
| `div` | to the PFD's div flip-flop and the logic's `div_clk` |

`nsel` must change only while `rst` is high, because a tap change on the run can leave the twisted
ring with more than one run of ones. The selected feedback tb (NOT Q(M)) is high for M clocks and
low for M, and its rising edges come every 2M clocks, on clock 2M, 4M and so on after release.
During reset tb is high, so a start latch f (set by the first fall of tb, on clock M, and cleared
by `rst`) gates it: `div` = tb AND f AND NOT rst is low in reset and first rises on clock 2M. With
tspc2 released at the same time (its output held high), clock j of the counter is ring edge 2j, so
the k-th rising edge of `div` is ring edge k·N. The flip-flop `count_dff` samples d on the rising
edge of ck, and `rst` (with ck high) forces q to 0.

## pfd

A tri-state phase-frequency detector without dead zone, with lock-detect taps. Two static edge
flip-flops with D tied high (U on ref, D on div) are each built as

- x = NOR3(rr, rst, xb), armed (x = 1) while the clock is low and no reset is present,
- xb = NOR2(x, ckb), which holds x low after a reset until the clock has gone low again,
- y = NAND2(x, clk), which falls on the clock's rising edge when armed,

so a rising edge sets the output, rr or rst clears it, and a clock still high when the reset ends
does not set it again. Every node is driven, so `rst` can be held for microseconds. The outputs
are b = y through an always-on transmission gate, up = NOT b, a = NOT y and upb = NOT a. The gate
matches one inverter's delay into the same load, so up and upb cross together.

The reset is rr = NOR2(bu, bd) = up AND dn, one gate. The reset path rr → x → y → b → up is the
delay: in lock both outputs are high for about 27 ps at tt (21 ps ff, 35 ps ss), so the net pulse
follows the phase error with no dead zone.

For the lock sampler, lk = NAND2(bu, bd) = up OR dn, and lkd is lk through a replica of the reset
path (NOR2, NOR3, NAND2 and the gate, each with its real load) plus a delay of five inverters. lk
is then still high at lkd's rising edge only when the phase error exceeds about 30 ps at tt. The
replica cancels the reset time, which moves twice as much over the corners. `up`, `upb`, `dn` and
`dnb` drive the pump's steering gates; `lk` and `lkd` drive the sampler.

## sampler

d = `lk` and clk = `lkd` from the PFD. A static master-slave flip-flop captures d on clk's rising
edge: master latch m is transparent while clk is low, slave latch s while clk is high. The slave's
cross-coupled loop regenerates a capture taken while d moves. A third static latch l, transparent
while clk is low, passes the slave to q only after clk has fallen and holds q through the next
capture. q therefore moves once a cycle, after the slave has had the rest of the pulse and its own
loop gain to resolve, and l's loop adds a second regeneration. q is high when up OR dn was still
high at clk's rising edge. At DC (clk low) the slave holds and is bistable, so a deck's operating
point may need a hint on node s; the first clk pulse overwrites it.

## outbuf

Four inverters, non-inverting, take the ring's tap to the 20 fF output load. They taper by about
2.6 a stage from a 2+2-fin input (about 0.2 fF on the ring's tap) to a last stage of 44+34 fins.
The limit is 15 % of the 6 GHz period, 25 ps from 10 to 90 %. The chain is sized for about 20 ps
at ss (0.665 V, 110 °C) with the load at 23 fF (20 fF with cscale 1.15), so the margin covers wire
loads doubling. The PMOS are about 1.25 times the NMOS, because a pmos_lvt fin carries 25 µA
against an nmos_lvt fin's 30 µA at ss (saturation, full gate drive). Rise and fall then agree
within 1 to 2 ps and the duty cycle stays within 1 %.

## pll

The top level connects the leaf blocks and has no devices of its own. Its capacitors are the wire
loads of the nets between blocks (`{cwire}` each).

| port | function |
|---|---|
| `ref` | 250 MHz reference, with real edges from its driver |
| `band0`..`band3` | band code from the logic (frequency rises with the code) |
| `boost`, `cp_en` | pump ×1.2, pump enable |
| `hold`, `hsel0`, `hsel1` | the buffer drives vctrl to the tap hsel (00 vmid, 01 vhi, 10 vlo) |
| `pfd_rst`, `div_rst` | PFD reset, divider reset (released on a ref edge) |
| `pre` | the V-to-I's filter bypass, high through reset and the precharge |
| `shunt` | the filter's shunt across R1, high while the buffer holds and low one reference cycle before the hand-over |
| `nsel0`, `nsel1` | 00: N = 16, 01: N = 20, 10: N = 24 |
| `clk_out` | output clock into its load |
| `div` | divided clock (the logic's `div_clk`) |
| `lock_sample`, `above`, `below` | sampler and window comparators, to the logic |
