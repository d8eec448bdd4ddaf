"""The pump's currents and vctrl's other loads on transistors, and the file of a point's parts."""

import json
import re
from pathlib import Path

import numpy as np
import scipy.optimize

from dewfall import measure, osc, spice, stim, top
from dewfall.model.params import LoopParts, Tuning
from dewfall.spice import run_timed

# vctrl's impedance
AC_BAND = 8
AC_START, AC_STOP, AC_POINTS = 1e5, 2e8, 20      # Hz, points a decade; the loop acts below f_ref
FIT_TOLERANCE = 0.02                             # largest error of the admittance fit
L_HOLD = 1e6                                     # H: holds vctrl's DC level, open at 100 kHz and up


def tap_volts(vdd):
    return [vdd * numerator / denominator for _, numerator, denominator in osc.TAPS]


# ---------------------------------------------------------------- pump currents

PUMP_STATES = {
    # name: (up, dn, boost, en)
    "up": (1, 0, 0, 1),
    "dn": (0, 1, 0, 1),
    "up_boost": (1, 0, 1, 1),
    "dn_boost": (0, 1, 1, 1),
    "idle": (0, 0, 0, 1),
}


def pump_deck(corner, folder, volts, rscale):
    """The pump with its buffer, bias and ladder, every resistor at rscale of nominal; vctrl
    swept by a source through 1 mOhm in each state of PUMP_STATES."""
    start, stop = volts[0], volts[-1]
    step = volts[1] - volts[0]
    name = f"pump_r{rscale:.2f}"
    lines = [
        f"* dewfall blocks: pump currents over vctrl (bias, cp, ugb, ladder on transistors), rscale {rscale:g}",
        f'.include "{corner.header}"',
        "* ngspice keeps the last definition: the resistors' spread of this run",
        f".param rscale={rscale:g}",
        f'.include "{corner.netlist}"',
        ".options method=trap",
        ".csparam vddv={vdd}",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        "Xbias icp iugb iv2i vdd 0 bias",
        "* the V-to-I's input diode stands in for its consumer",
        "Nv2i_in iv2i iv2i 0 0 nmos_lvt l=20n nfin=4",
        "Xcp up upb dn dnb boost vctrl vdum icp en vdd 0 cp",
        "Xugb vctrl vdum iugb hold hsel0 hsel1 vlo vmid vhi vctrl vdd 0 ugb",
        "Xlad vlo vmid vhi vdd 0 ladder",
        *(f"Cw_{net} {net} 0 {{cwire}}" for net in ("icp", "iugb", "iv2i", "vctrl", "vdum", "vlo", "vmid", "vhi")),
        "Vset vsetn 0 dc {vdd/2}",
        "Rset vsetn vctrl 1m",
        "Rprobe rprobe 0 {1k*rscale}",
    ]
    for node in ("up", "upb", "dn", "dnb", "boost", "en", "hold", "hsel0", "hsel1"):
        lines += stim.logic(node, [0])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for state, (up, dn, boost, en) in PUMP_STATES.items():
        # the drivers invert: a source at vdd gives 0
        for node, bit in (("up", up), ("upb", 1 - up), ("dn", dn), ("dnb", 1 - dn), ("boost", boost), ("en", en)):
            lines.append(f"alter v{node}_in dc={'0' if bit else '$&vddv'}")
        lines += [f"dc vset {start:.5f} {stop + step / 2:.5f} {step:.5f}", f"wrdata {name}_{state}.dat i(vset)"]
    lines += ["op", "print @rprobe[r]", ".endc", ".end"]
    outputs = tuple(f"{name}_{state}.dat" for state in PUMP_STATES)
    return spice.Deck("\n".join(lines) + "\n", folder, name, outputs, timeout=3600)


def read_table(path):
    """The numbers of a wrdata file below its header line, one row a line."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
        return np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: unreadable ({error})") from None


def read_sweep(path, volts):
    """The current column of a dc sweep's wrdata file, checked against the swept volts."""
    data = read_table(path)
    if data.ndim != 2 or data.shape != (len(volts), 2) or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: expected {len(volts)} rows of sweep and current")
    if np.max(np.abs(data[:, 0] - volts)) > 1e-6:
        raise measure.MeasureError(f"{path}: the sweep is not at the asked voltages")
    return data[:, 1]


def check_rscale(log_text, rscale):
    """The run's probe resistor shows that its resistors were at rscale of nominal."""
    found = re.findall(r"@rprobe\[r\]\s*=\s*(\S+)", log_text)
    if not found or abs(float(found[-1]) - 1e3 * rscale) > 1e-6 * 1e3:
        raise spice.SpiceError(f"the pump run's resistors are not at rscale {rscale:g} (probe: {found or 'none'})")


def pump_volts(vdd):
    """A quarter of the window a step, from a step under vlo to a step over vhi."""
    vlo, _, vhi = tap_volts(vdd)
    step = (vhi - vlo) / 4
    return vlo + step * np.arange(-1, 6)


def pump_result(folder, name, volts, vdd):
    """(volts, up, dn, boost_ratio, leakage) of one pump run (see pump_currents)."""
    vlo, _, vhi = tap_volts(vdd)
    currents = {state: read_sweep(Path(folder) / f"{name}_{state}.dat", volts) for state in PUMP_STATES}
    up, dn = currents["up"], -currents["dn"]
    if np.any(up <= 0) or np.any(dn <= 0):
        raise measure.MeasureError(f"{name}: pump currents have the wrong sign: UP {up}, DN {dn}")
    inside = (volts >= vlo - 1e-9) & (volts <= vhi + 1e-9)
    ratio = (currents["up_boost"] - currents["dn_boost"]) / (up + dn)
    boost_ratio = float(np.mean(ratio[inside]))
    idle = -currents["idle"]
    leakage = float(idle[inside][np.argmax(np.abs(idle[inside]))])
    return tuple(volts), tuple(up), tuple(dn), boost_ratio, leakage


def boosted_result(folder, name, volts):
    """(volts, up, dn) of one pump run with boost on, UP into vctrl and DN out of it."""
    up = read_sweep(Path(folder) / f"{name}_up_boost.dat", volts)
    dn = -read_sweep(Path(folder) / f"{name}_dn_boost.dat", volts)
    if np.any(up <= 0) or np.any(dn <= 0):
        raise measure.MeasureError(f"{name}: boosted pump currents have the wrong sign: UP {up}, DN {dn}")
    return tuple(volts), tuple(up), tuple(dn)


def boosted_results(corner, folder, factors):
    """{factor: (volts, up, dn)} with boost on, from the runs of pump_decks."""
    volts = pump_volts(corner.vdd)
    return {factor: boosted_result(folder, f"pump_r{factor:.2f}", volts) for factor in factors}


def pump_currents(corner, folder, log=print, rscale=None, workers=1):
    """(volts, up, dn, boost_ratio, leakage): UP into vctrl and DN out of it over the window and
    a quarter of it beyond each end, the boost's ratio (mean over the window), and the net current out of vctrl
    with the pump idle (largest by size in the window, with its sign); every resistor at the
    corner's rscale, or at rscale where given. A list of rscales gives {rscale: result}."""
    factors = rscale if isinstance(rscale, (list, tuple)) else [corner.params["rscale"] if rscale is None else rscale]
    decks = pump_decks(corner, folder, factors)
    logs = [text for text, _ in run_timed(decks, workers)]
    found = pump_results(corner, folder, factors, logs, log)
    return found if isinstance(rscale, (list, tuple)) else found[factors[0]]


def pump_decks(corner, folder, factors):
    return [pump_deck(corner, folder, pump_volts(corner.vdd), factor) for factor in factors]


def pump_results(corner, folder, factors, logs, log=print):
    """{factor: (volts, up, dn, boost_ratio, leakage)} of the runs of pump_decks."""
    volts = pump_volts(corner.vdd)
    found = {}
    for factor, text in zip(factors, logs):
        check_rscale(text, factor)
        found[factor] = pump_result(folder, f"pump_r{factor:.2f}", volts, corner.vdd)
        _, up, dn, boost_ratio, leakage = found[factor]
        log(f"pump currents, schematic (bias, cp, ugb, ladder; resistors at {factor:g} of nominal), uA: " + ", ".join(
            f"{v:.3f} V UP {u * 1e6:.2f} DN {d * 1e6:.2f}" for v, u, d in zip(volts, up, dn)))
        _, up_boost, dn_boost = boosted_result(folder, f"pump_r{factor:.2f}", volts)
        ratios = np.concatenate([np.divide(up_boost, up), np.divide(dn_boost, dn)])
        log(f"pump at {factor:g} of nominal R: boost ratio {boost_ratio:.3f} (window mean; UP and DN "
            f"{ratios.min():.3f} to {ratios.max():.3f} over the sweep), idle leakage out of "
            f"vctrl {leakage * 1e9:.3f} nA (largest in the window)")
    return found


# ---------------------------------------------------------------- vctrl's impedance

def branch_admittance(f, shunt, series_r, series_c, conductance=0.0):
    """Y of a capacitor beside one series R-C branch and a conductance."""
    s = 2j * np.pi * np.asarray(f, float)
    return conductance + s * shunt + 1 / (series_r + 1 / (s * series_c))


def fit_branches(f, admittance):
    """(shunt C, series R, series C, conductance) of branch_admittance that best fits a measured
    admittance, and the fit's largest relative error."""
    f = np.asarray(f, float)
    y = np.asarray(admittance, complex)
    if f.shape != y.shape or len(f) < 8 or not np.all(np.isfinite(y)):
        raise measure.MeasureError("admittance: too few or invalid points")
    w = 2 * np.pi * f
    c_high = max(y[-1].imag / w[-1], 1e-18)
    c_low = max(y[0].imag / w[0], 1e-18)
    shunt0, series_c0 = c_high, max(c_low - c_high, 1e-3 * c_low)
    series_r0 = 1 / max(y[-1].real - y[0].real, 1e-3 * w[-1] * c_high)
    g0 = max(y[0].real, 1e-15)

    def residual(logs):
        model = branch_admittance(f, *np.exp(logs))
        error = (model - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    start = np.log([shunt0, series_r0, series_c0, g0])
    best = scipy.optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
    shunt, series_r, series_c, conductance = np.exp(best.x)
    error = float(np.max(np.abs(branch_admittance(f, shunt, series_r, series_c, conductance) - y) / np.abs(y)))
    return (float(shunt), float(series_r), float(series_c), float(conductance)), error


def ac_top():
    """analog/pll.sp with every block that has a branch on vctrl (pump, buffer, comparators,
    V-to-I, bias, ladder) and the PFD that drives the pump, less the filter; vctrl held at its
    DC level through L_HOLD and fed 1 A ac. The ring, the dividers, the output buffer and the
    sampler have no branch on vctrl and go: the whole IP's operating point did not converge
    (gmin and source stepping failed at tt), where the ring's balanced DC point and the
    dividers' floating nodes are the hard part."""
    return top.derive_top("pll_ac", drop=("xlpf", "xring", "xdiv2", "xcount", "xout", "xsmp"), add=[
        "* the ring's supply current stands in as a resistor (0.46 V at 2.2 mA, tt): it keeps the",
        "* V-to-I's output mirror in saturation; vring has no path back to vctrl",
        "Rring vring vss 210",
        "* vctrl held at vhold's level by an inductor (open at the run's frequencies), fed 1 A ac",
        f"Lhold vctrl vhold_node {L_HOLD:g}",
        "Vhold vhold_node vss dc {vhold}",
        "Iac vss vctrl dc 0 ac 1",
    ])


def ac_deck(corner, folder):
    levels = {f"band{bit}": (AC_BAND >> bit) & 1 for bit in range(4)}
    levels.update(ref=0, div=0, boost=0, cp_en=1, hold=0, hsel0=0, hsel1=0, pfd_rst=1, div_rst=1, nsel0=1, nsel1=0,
                  pre=0, shunt=0)
    lines = [
        "* dewfall blocks: vctrl's impedance with every load on it, and the filter's own",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        ac_top(),
        "* 1 GOhm from every node, as in the loop decks: without it the operating point failed at ff, -20 C",
        ".options method=trap rshunt=1e9",
        ".param vhold={vdd/2}",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
    ]
    for node, bit in levels.items():
        lines += stim.logic(node, [bit])
    lines += [
        "Xpll ref band0 band1 band2 band3 boost cp_en hold hsel0 hsel1 pfd_rst div_rst pre shunt",
        "+ nsel0 nsel1 clk_out div lock_sample above below vdd 0 pll_ac",
        "Rlock_sample lock_sample 0 1meg",
        "Rclk_out clk_out 0 1meg",
        *(line for node in ("above", "below") for line in top.logic_load(node)),
        "* the filter alone, for its own R1, C1, C2",
        "Xlpf_alone lpf_node 0 vdd 0 lpf",
        f"Llpf lpf_node 0 {L_HOLD:g}",
        "Iac_lpf 0 lpf_node dc 0 ac 1",
        "* the comparators' latches are given a state for the operating point",
        ".nodeset v(above)=0 v(xpll.above_n)={vdd} v(below)=0 v(xpll.below_n)={vdd}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "let z_re = real(v(xpll.vctrl))",
        "let z_im = imag(v(xpll.vctrl))",
        "let l_re = real(v(lpf_node))",
        "let l_im = imag(v(lpf_node))",
        "wrdata vctrl_ac.dat z_re z_im l_re l_im",
        ".endc",
        ".end",
    ]
    return spice.Deck("\n".join(lines) + "\n", folder, "vctrl_ac", ("vctrl_ac.dat",), timeout=3600)


def read_ac(path):
    data = read_table(path)
    if data.ndim != 2 or data.shape[1] != 5 or len(data) < 8 or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: expected rows of frequency and two complex impedances")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def vctrl_loads(corner, folder, log=print):
    """(r1, c1, c2, c_extra, r_branch, c_branch) from one .ac run: the filter alone, and every
    other load on vctrl (the whole IP less its filter, at its operating point)."""
    spice.run(ac_deck(corner, folder))
    return loads_from_ac(folder, log)


def loads_from_ac(folder, log=print):
    """vctrl_loads' figures from the run of ac_deck in folder."""
    f, z_rest, z_lpf = read_ac(Path(folder) / "vctrl_ac.dat")
    (c2, r1, c1, g_lpf), error_lpf = fit_branches(f, 1 / z_lpf)
    (c_extra, r_branch, c_branch, g_rest), error_rest = fit_branches(f, 1 / z_rest)
    for what, error in (("the filter", error_lpf), ("the other loads", error_rest)):
        if error > FIT_TOLERANCE:
            raise measure.MeasureError(f"{what}: the fit of C beside one series R-C misses by {100 * error:.1f} %")
    log(f"vctrl .ac, schematic (the blocks on vctrl from analog/pll.sp less lpf; pump enabled and idle, vctrl at vdd/2): "
        f"c_extra {c_extra * 1e15:.1f} fF, series branch {r_branch / 1e3:.2f} kOhm + {c_branch * 1e15:.1f} fF, "
        f"conductance {g_rest * 1e9:.3f} nS; fit within {100 * error_rest:.2f} %")
    log(f"filter .ac, schematic (lpf alone): R1 {r1:.1f} Ohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF "
        f"(C1/C2 {c1 / c2:.2f}); fit within {100 * error_lpf:.2f} %")
    return r1, c1, c2, c_extra, r_branch, c_branch


def vctrl_branches(corner, folder, log=print):
    """(c_extra, r_branch, c_branch): every load on vctrl beside the filter."""
    return vctrl_loads(corner, folder, log)[3:]


# ---------------------------------------------------------------- the parts file

def save_parts(path, parts, pumps, rscale, cscale, boosted=None):
    """The point's measured parts as JSON, for reading them again outside the bench (the boosted
    currents, where given, by load_boosted)."""
    data = {name: getattr(parts, name) for name in
            ("corner", "vdd", "temp", "vlo", "vmid", "vhi", "r1", "c1", "c2", "c_extra", "r_branch", "c_branch",
             "boost_ratio", "leakage", "pfd_reset", "sampler_threshold", "comparator_offset", "f_ref")}
    data.update(icp_volts=list(parts.icp_volts), icp_up=list(parts.icp_up), icp_dn=list(parts.icp_dn),
                rscale=rscale, cscale=cscale,
                tuning={"temps": list(parts.tuning.temps), "volts": list(parts.tuning.volts),
                        "freq": parts.tuning.freq.tolist(), "bands": list(parts.tuning.bands)},
                pumps={f"{factor:g}": [list(map(float, part)) for part in result[:3]] for factor, result in pumps.items()})
    if boosted is not None:
        data["boosted"] = {f"{factor:g}": [list(map(float, part)) for part in result] for factor, result in boosted.items()}
    Path(path).write_text(json.dumps(data, indent=1, default=float))


def load_parts(path):
    """(parts, pumps, rscale, cscale) from save_parts' file."""
    data = json.loads(Path(path).read_text())
    data.pop("boosted", None)
    tuning = data.pop("tuning")
    pumps = {float(factor): tuple(map(tuple, part)) for factor, part in data.pop("pumps").items()}
    rscale, cscale = data.pop("rscale"), data.pop("cscale")
    for name in ("icp_volts", "icp_up", "icp_dn"):
        data[name] = tuple(data[name])
    parts = LoopParts(tuning=Tuning(temps=tuple(tuning["temps"]), volts=tuple(tuning["volts"]),
                                    freq=np.array(tuning["freq"]), bands=tuple(tuning["bands"])), **data)
    return parts, pumps, rscale, cscale


def load_boosted(path):
    """{factor: (volts, up, dn)} with boost on from save_parts' file; a file without them raises."""
    data = json.loads(Path(path).read_text())
    if "boosted" not in data:
        raise measure.MeasureError(f"{path}: no boosted pump currents")
    return {float(factor): tuple(map(tuple, part)) for factor, part in data["boosted"].items()}
