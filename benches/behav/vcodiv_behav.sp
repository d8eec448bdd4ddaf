* Behavioural oscillator and dividers (bench only, never in analog/): the divided clock of the
* ring and its dividers, as the phase of a quadrature oscillator at f(vctrl)/N. f(vctrl) is a
* cubic fitted by the loop bench to this corner's V-to-I and ring tuning of the preset band
* (parameters f0..f3, Hz, Hz/V, Hz/V^2, Hz/V^3). The state (x, y) = (cos, sin) of the divided
* phase; a weak amplitude term holds x^2 + y^2 at 1. The divided clock is high while y > 0,
* shaped by tanh into an edge of about 15 ps, and leaves through two inverters sized as the
* counter's output stage, so the PFD sees a transistor's edge. The bench sets the start phase
* with .ic on x and y. (An XSPICE oscillator was tried first: its events stop ASAP7's models
* with "timestep too small"; see the design notes.)
* The dividers' latency (ring edge to divided edge, measured by the loop bench on the
* transistor dividers) is given as delay, less the two inverters' own delay: the edge is taken
* from the phase turned back by w*delay, a delay of that many seconds at the present frequency.
* Ports: vctrl div vdd vss
.subckt vcodiv_behav vctrl div vdd vss f0=5e9 f1=0 f2=0 f3=0 n=20 delay=0
* divided frequency in rad/s, from the fitted tuning
Bw w 0 V = 6.283185307 / {n} * ({f0} + {f1}*v(vctrl) + {f2}*v(vctrl)^2 + {f3}*v(vctrl)^3)
* quadrature integrators: 1 pF each, current = 1e-12 x rate (a capacitance of the circuit's
* order keeps the matrix well conditioned when a time step is cut short at an edge)
Cx x 0 1p
Cy y 0 1p
Bx 0 x I = 1e-12 * (-v(w)*v(y) + 1e8*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
By 0 y I = 1e-12 * (v(w)*v(x) + 1e8*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
* the divided clock, high while the delayed phase's sine is above 0
Bd diva vss V = {vdd} / 2 * (1 + tanh(90 * (v(y)*cos(v(w)*{delay}) - v(x)*sin(v(w)*{delay}))))
Np1 divb diva vdd vdd pmos_lvt l=20n nfin=4
Nn1 divb diva vss vss nmos_lvt l=20n nfin=4
Np2 div divb vdd vdd pmos_lvt l=20n nfin=4
Nn2 div divb vss vss nmos_lvt l=20n nfin=4
Cw_divb divb 0 {cwire}
Cw_div div 0 {cwire}
.ends vcodiv_behav
