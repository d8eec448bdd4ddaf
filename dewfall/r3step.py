"""The top-band step of design review R3 on transistors, outside the sign-off run (`make r3step`).

The whole IP runs on transistors at N = 24, in lock on band 14 with vctrl just above vhi, and
the band steps to 15 on a ref edge as the tracking steps it, with boost driven as the logic drives
it. At a fixed corner 6 GHz sits where it sits in band 14 (at ss 110 C, 70 mV under vhi), so we
move the reference instead: N * f_ref is band 14's frequency at ABOVE_VHI over vhi, the point where
a slow drift of the ring makes the tracking step. We read the peak phase error, the sampler's high cycles outside the 300 ns hold, whether lock
holds (no slip, fewer than 64 consecutive sampler-high cycles outside the hold) and the time the
phase error takes to settle. The lock state comes from the loop bench's runs: the osc bench's
tuning of bands 14 and 15, the PFD-held run that trims vctrl to the IP's own ring, and the
ten-cycle run's deck with the band, boost and N inputs retimed.

    python3 -m dewfall.r3step [--corner ss] [--temp 110] [--boost 0|1] [--folder build/r3step]
    python3 -m dewfall.r3step plot CSV PNG [TITLE]      (the run's phase error, sampler and vctrl)
"""

import argparse
import csv
import dataclasses
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from dewfall import loop, measure, osc, search, spice, stim

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "dewfall.limits.toml"
CONFIG = ROOT / "signoff" / "dewfall.toml"

N = 24
F_REF = loop.F_REF
T_REF = loop.T_REF        # the loop bench's, which its deck functions plan with
BAND = 14
HOLD_CYCLES = 75              # the logic's hold after a band step (lock flag held, boost on)
LOSS_CYCLES = 64              # consecutive sampler-high cycles outside the hold that lose lock
CYCLES_BEFORE = 6             # ref cycles in lock before the step
CYCLES_AFTER = 140            # ref cycles after it: the hold, the 36 cycles the time model needs, the tail
ABOVE_VHI = 3e-3              # lock point over vhi, so that 'above' reads high before the step
SETTLED_PS = 10.0             # settled: every later error within this of the error before the step
RUN_TIMEOUT = 4 * 3600.0      # the stepped run takes about an hour of one core at ss
# This run, outside the sign-off run, keeps the loop bench's former ladder: a whole-IP run that
# stops with "timestep too small" runs again at the next step, and one with no operating point
# again with the next guess of the ring's supply, then with vctrl nudged (ss, 0.381012 V: all
# four guesses failed; 20 uV above it three of four passed; 50 uV moves the ring by 0.3 MHz).
RING_STEPS = (4e-12, 3e-12, 2e-12)
START_NUDGES = (0.0, 20e-6, -20e-6, 50e-6, -50e-6)
VECTORS = ("v(ref)", "v(div)", "v(lock_sample)", "v(above)", "v(below)", "v(xpll.vctrl)", "v(xpll.xlpf.z)",
           "v(xpll.vring)", "v(band0)", "v(boost)")


def first_start(make):
    """Run make(guess, nudge, max_step) for the osc bench's guesses of the ring's supply, then again
    for each start-voltage nudge of START_NUDGES, until one gives an operating point; a run that
    stops with "timestep too small" after its start runs again at the next step of RING_STEPS.
    Returns (guess, nudge, max_step). Any other failure raises, as does the last."""
    for nudge in START_NUDGES:
        for guess in osc.START_GUESSES:
            try:
                step = spice.run_stepped(lambda max_step: make(guess, nudge, max_step), RING_STEPS,
                                         log=lambda text: None)
                return guess, nudge, step
            except spice.SpiceError as error:
                if not error.op_failed or (nudge == START_NUDGES[-1] and guess is osc.START_GUESSES[-1]):
                    raise
    raise AssertionError("unreachable")


def corner_at(name, temp, folder):
    """A spice.Corner of the locked limits at temp, with the loop bench's cells as its netlist and
    an ngspice start-up file in folder (as the sign-off command writes them for its benches)."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    entry = next((entry for entry in limits["corner"] if entry["name"] == name), None)
    if entry is None:
        raise spice.SpiceError(f"the limits have no corner {name}")
    cells = next(bench["cell"] for bench in config["bench"] if bench["name"] == "loop")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("PDK_ROOT"):
        raise spice.SpiceError("PDK_ROOT is not set: the run needs the ASAP7 kit")
    pdk = Path(os.environ["PDK_ROOT"]) / "asap7"
    if not (pdk / "models" / "osdi" / "bsimcmg.osdi").is_file():
        raise spice.SpiceError(f"no ASAP7 kit under PDK_ROOT ({pdk})")
    params = entry["params"]
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {name} temp={temp:g}",
        f".include {pdk}/models/ngspice/7nm_{entry['process'].upper()}.pm",
        ".option seed=1 method=trap",
        f".temp {temp:g}",
        f".param vdd={entry['vdd']}",
        *(f".param {key}={value}" for key, value in params.items()),
    ]) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "analog" / f"{cell}.sp").read_text() for cell in cells))
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
        f"osdi {pdk}/models/osdi/bsimcmg.osdi"]) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return spice.Corner(name, entry["process"], float(entry["vdd"]), float(temp), dict(params), header, netlist,
                        folder)


def retimed(text, sources, vectors=None):
    """A whole-IP deck of the loop bench with the bench source of each logic input in sources
    ({node: (bits, times)}) replaced, N = 24's divide select written, and, where vectors are
    given, those written out in place of the deck's own."""
    nsel0, nsel1 = search.NSEL[N]
    sources = {"nsel0": ([nsel0], []), "nsel1": ([nsel1], []), **sources}
    for node, (bits, times) in sources.items():
        line = stim.logic(node, bits, times)[0]
        text, count = re.subn(rf"(?m)^V{node}_in {node}_in 0 .*$", lambda _: line, text)
        if count != 1:
            raise spice.SpiceError(f"the loop bench's deck has {count} sources of {node}")
    text = text.replace(f"N = {loop.N}", f"N = {N}", 1)
    if vectors:
        data = re.search(r"(?m)^wrdata (\S+) .*$", text)
        text = text[:data.start()] + f"wrdata {data[1]} " + " ".join(vectors) + text[data.end():]
    return text


def band_sources(before, after, t_step):
    return {f"band{bit}": ([(before >> bit) & 1, (after >> bit) & 1], [t_step]) for bit in range(4)}


def with_reference(text, period, delay):
    """The deck with ref's bench source at period, first rising edge at delay."""
    line = stim.clock("ref", period, delay)[0]
    text, count = re.subn(r"(?m)^Vref_in ref_in 0 .*$", lambda _: line, text)
    if count != 1:
        raise spice.SpiceError(f"the loop bench's deck has {count} ref sources")
    return text


def held_deck(corner, v_ctrl, t_release, guess, max_step):
    """The loop bench's PFD-held run on band 14 at N = 24."""
    deck = loop.transistor_deck(corner, BAND, v_ctrl, v_ctrl, t_release, guess, name="held",
                                t_stop=t_release + T_REF + 0.3e-9, max_step=max_step)
    return dataclasses.replace(deck, text=retimed(deck.text, band_sources(BAND, BAND, t_release)))


def shifted_plan(plan, period):
    """loop.cycle_start's plan, made for the loop bench's reference period, with ref at period:
    the same first counted ref edge, the source's first edge and the PFD's release one period
    of the new reference before it, and the end CYCLES_AFTER periods after the step."""
    shift = T_REF - period
    return dataclasses.replace(plan, ref_delay=plan.ref_delay + shift, t_pfd=plan.t_pfd + shift)


def step_deck(corner, plan, period, t_step, boost, guess, nudge, max_step):
    """The ten-cycle run's deck from plan, run to plan.t_stop, with the band stepped 14 -> 15 at
    t_step and boost high for the hold after it where boost is set."""
    deck = loop.transistor_deck(corner, BAND, plan.v_ctrl + nudge, plan.v_c1 + nudge, plan.t_release, guess,
                                name="step", t_stop=plan.t_stop, t_pfd=plan.t_pfd, ref_delay=plan.ref_delay,
                                max_step=max_step)
    sources = band_sources(BAND, BAND + 1, t_step)
    if boost:
        sources["boost"] = ([0, 1, 0], [t_step, t_step + HOLD_CYCLES * period])
    text = with_reference(retimed(deck.text, sources, VECTORS), period, plan.ref_delay)
    return dataclasses.replace(deck, text=text, timeout=RUN_TIMEOUT, first=False)


def step_figures(data, vdd, t_pfd, t_step, period):
    """The step's figures from the stepped run: the phase error of every ref edge after the PFD's
    release (the k-th divided edge against the k-th ref edge, so errors past half a period are
    read whole), the sampler at each ref edge, and the counts and times of the text above."""
    t = data["time"]
    refs = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    divs = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
    refs = refs[refs > t_pfd]
    first = int(np.argmin(np.abs(divs - refs[0])))
    divs = divs[first:]
    count = min(len(refs), len(divs))
    refs, divs = refs[:count], divs[:count]
    errors = divs - refs
    sampler = np.interp(refs, t, data["v(lock_sample)"]) > vdd / 2
    above = np.interp(refs, t, data["v(above)"]) > vdd / 2
    before = refs < t_step
    after = ~before
    if before.sum() < 3 or after.sum() < HOLD_CYCLES + LOSS_CYCLES // 2:
        raise measure.MeasureError(f"{before.sum()} ref edges before the step and {after.sum()} after it")
    reference = float(np.mean(errors[before][-3:]))
    hold_end = t_step + HOLD_CYCLES * period
    outside = refs >= hold_end
    run, longest = 0, 0
    for high in sampler[outside]:
        run = run + 1 if high else 0
        longest = max(longest, run)
    high_after_hold = 0
    for high in sampler[outside]:
        if not high:
            break
        high_after_hold += 1
    off = np.abs(errors - reference) > SETTLED_PS * 1e-12
    late = np.where(off & after)[0]
    settle = float(refs[late[-1] + 1] - t_step) if len(late) and late[-1] + 1 < count else None
    slip = bool(np.any(np.abs(np.diff(errors[after])) > period / 2))
    peak = int(np.argmax(np.abs(errors[after] - reference)))
    vctrl = np.interp(refs, t, data["v(xpll.vctrl)"])
    return {
        "errors": errors, "refs": refs, "sampler": sampler, "above": above, "reference": reference,
        "peak_error_ps": float((errors[after] - reference)[peak]) * 1e12,
        "peak_error_periods": float(abs((errors[after] - reference)[peak]) / period),
        "peak_cycle": peak, "sampler_high_in_hold": int(np.sum(sampler[after & ~outside])),
        "sampler_high_after_hold": high_after_hold, "sampler_longest_outside_hold": longest,
        "lock_holds": int(longest < LOSS_CYCLES and not slip), "slip": int(slip),
        "settle_ns": settle * 1e9 if settle is not None else None,
        "vctrl": vctrl, "vctrl_before": float(np.mean(vctrl[before][-3:])), "vctrl_end": float(vctrl[-1]),
        "above_before": int(np.sum(above[before][-4:])),
    }


def write_csv(path, figures, t_step):
    """One row a ref edge after the PFD's release: time from the step, phase error from the
    error before it, the sampler, vctrl."""
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["t_from_step_ns", "error_ps", "sampler", "vctrl_v"])
        for ref, error, high, vctrl in zip(figures["refs"], figures["errors"], figures["sampler"], figures["vctrl"]):
            out.writerow([f"{(ref - t_step) * 1e9:.4f}", f"{(error - figures['reference']) * 1e12:.2f}", int(high),
                          f"{vctrl:.5f}"])


def plot(csv_path, png_path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(csv_path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    t = np.array([float(row["t_from_step_ns"]) for row in rows])
    error = np.array([float(row["error_ps"]) for row in rows])
    sampler = np.array([int(row["sampler"]) for row in rows], bool)
    vctrl = np.array([float(row["vctrl_v"]) for row in rows])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(4.8, 3.8), dpi=90, sharex=True)
    top.plot(t, error, ".-", markersize=2, linewidth=0.8, label="phase error")
    top.plot(t[sampler], error[sampler], "r.", markersize=3, label="sampler high")
    top.axvspan(0, HOLD_CYCLES * float(np.median(np.diff(t))), color="0.9", zorder=0)
    top.set_ylabel("div - ref (ps)")
    top.legend(fontsize=7)
    top.set_title(title, fontsize=8)
    bottom.plot(t, vctrl, linewidth=1)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("ns from the band step (shaded: the hold)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path)
    print(f"wrote {png_path}")


def run(corner, boost, log=print):
    log(f"r3step: transistors, whole IP, corner {corner}; N = {N}, band {BAND} -> {BAND + 1}, "
        f"boost {'on for the hold' if boost else 'off (the reset value of boost enable)'}")
    fits = {}
    for band in (BAND, BAND + 1):
        volts, freqs, _, _, taps = loop.fit_oscillator(corner, band, log)
        coefficients, error = loop.cubic_fit(volts, freqs)
        fits[band] = (volts, freqs, coefficients)
        log(f"r3step: band {band}, cubic through the tuning points, largest error {100 * error:.3f} %")
    volts, freqs, coefficients = fits[BAND]
    v_natural = loop.lock_voltage(volts, freqs, N * F_REF)
    v_lock = taps["vhi"] + ABOVE_VHI
    f_target = loop.cubic(coefficients, v_lock)
    period = N / f_target
    v_after = loop.lock_voltage(*fits[BAND + 1][:2], f_target)
    log(f"r3step: at {N * F_REF / 1e9:.1f} GHz band {BAND} locks at {v_natural:.4f} V; the window is "
        f"{taps['vlo']:.4f} to {taps['vhi']:.4f} V. The run locks band {BAND} at {v_lock:.4f} V "
        f"({1e3 * ABOVE_VHI:.0f} mV over vhi): {f_target / 1e9:.4f} GHz, f_ref {1e-6 / period:.2f} MHz; "
        f"band {BAND + 1} holds that at {v_after:.4f} V")

    t_release = loop.T_RELEASE_CYCLES
    guess, nudge, step = first_start(lambda guess, nudge, max_step: held_deck(corner, v_lock + nudge, t_release,
                                                                                   guess, max_step))
    v_held = v_lock + nudge
    held = loop.held_figures(measure.read_wrdata(Path(corner.folder) / "held.dat"), corner.vdd, t_release,
                             t_release - search.T_LOGIC)
    log(f"r3step: PFD-held run: the IP's ring at {held.f_ring / 1e9:.4f} GHz at {v_held:.5f} V "
        f"({100 * (held.f_ring / loop.cubic(coefficients, v_held) - 1):+.3f} % from the fit), dividers' latency "
        f"{held.latency * 1e12:.1f} ps")

    plan = shifted_plan(loop.cycle_start(held, t_release, v_held, v_held, v_held, 0.0, coefficients, f_target), period)
    t_step = plan.t_div + CYCLES_BEFORE * period + search.T_LOGIC
    plan = dataclasses.replace(plan, t_stop=t_step + CYCLES_AFTER * period + 0.3e-9)
    log(f"r3step: stepped run from vctrl and C1 at {plan.v_ctrl:.5f} V, band step at {t_step * 1e9:.3f} ns, "
        f"end at {plan.t_stop * 1e9:.1f} ns")
    guess, nudge, step = first_start(lambda guess, nudge, max_step: step_deck(corner, plan, period, t_step, boost,
                                                                                   guess, nudge, max_step))
    data = measure.read_wrdata(Path(corner.folder) / "step.dat", VECTORS)
    figures = step_figures(data, corner.vdd, plan.t_pfd, t_step, period)
    log(f"r3step: stepped run done (largest step {step * 1e12:g} ps, vctrl nudged {nudge * 1e6:+.0f} uV)")
    log("r3step: phase error (ps) from the error before the step, every ref edge from 3 before it: "
        + " ".join(f"{(e - figures['reference']) * 1e12:.0f}" for e in figures["errors"][CYCLES_BEFORE - 3:]))
    log("r3step: sampler at each ref edge from the step: "
        + "".join("1" if high else "0" for high in figures["sampler"][figures["refs"] >= t_step]))
    log(f"r3step: 'above' on the last four ref edges before the step: {figures['above_before']} of 4")
    write_csv(Path(corner.folder) / "r3step.csv", figures, t_step)
    log(f"r3step: phase error by ref edge written to {Path(corner.folder) / 'r3step.csv'}")
    for name in ("peak_error_ps", "peak_error_periods", "peak_cycle", "sampler_high_in_hold", "sampler_high_after_hold",
                 "sampler_longest_outside_hold", "slip", "lock_holds", "settle_ns", "vctrl_before", "vctrl_end"):
        value = figures[name]
        log(f"{name} = {'none' if value is None else f'{value:.6g}'}")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["plot"]:
        if len(argv) not in (3, 4):
            print("usage: python3 -m dewfall.r3step plot CSV PNG [TITLE]", file=sys.stderr)
            return 2
        plot(argv[1], argv[2], argv[3] if len(argv) == 4 else "Band 14 to 15 in lock, whole IP on transistors (make r3step)")
        return 0
    parser = argparse.ArgumentParser(prog="python3 -m dewfall.r3step")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=float, default=110.0)
    parser.add_argument("--boost", type=int, choices=(0, 1), default=0)
    parser.add_argument("--folder", default=str(ROOT / "build" / "r3step"))
    options = parser.parse_args(argv)
    os.environ.setdefault("DEWFALL_JOBS", "2")
    try:
        corner = corner_at(options.corner, options.temp, options.folder)
        run(corner, bool(options.boost))
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"r3step: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
