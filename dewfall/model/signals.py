"""The signals between the control logic and the analog loop, one reference period at a time.

The time model (dewfall.model.timemodel.Plant) takes the logic's outputs for a period and returns what
the analog side shows the logic over that period. The Python reference of the logic
(dewfall.model.ctrl.Controller) and the RTL under cocotb both sit on the other side of this pair.
"""

import dataclasses

NSEL = {16: 0, 20: 1, 24: 2}            # nsel[1:0] for each divide ratio
N_OF_NSEL = {code: n for n, code in NSEL.items()}
HSEL = {"vmid": 0, "vhi": 1, "vlo": 2}  # hsel[1:0]: the ladder tap that hold drives vctrl to


@dataclasses.dataclass(frozen=True)
class Controls:
    """The logic's outputs, as they stand after a rising ref edge (held for the period). The
    last three are status flags: the analog side ignores them. shunt closes the filter's path
    across R1 (only while hold stands), and pre the V-to-I's filter bypass, which the time model
    has no state for."""

    band: int = 0
    boost: bool = False
    cp_en: bool = False
    hold: bool = True
    hsel: int = 0
    shunt: bool = False
    pre: bool = False
    div_rst: bool = True
    pfd_rst: bool = True
    nsel: int = 1
    lock: bool = False
    lol: bool = False
    cal_fail: bool = False


@dataclasses.dataclass(frozen=True)
class Period:
    """What the analog side shows the logic over one reference period.

    The period opens at t_start, a rising ref edge when ref_edge is true (with the reference
    stuck, periods go on at the nominal rate with no edge). div_edges are the rising edges of the
    divided clock in [t_start, t_start + T_REF), absolute times. above and below are the window
    comparators' outputs after their evaluation on ref's falling edge in this period (held when
    there is none); lock_sample is the sampler's output at the end of the period. The rest is
    for the benches only: the logic never sees it.
    """

    t_start: float
    ref_edge: bool
    div_edges: tuple
    above: bool
    below: bool
    lock_sample: bool
    phase_error: float = 0.0     # s, divided edge minus ref edge at the PFD (divided late: > 0)
    vctrl: float = 0.0
    f_osc: float = 0.0
    slips: int = 0               # cycle slips seen in this period
    temp: float = 25.0
