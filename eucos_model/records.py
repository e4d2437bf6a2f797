"""Records on the behavioural model: repeated load steps, the two-tone test and the offset held after acquire."""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from eucos_meas import limits
from eucos_meas.benches import function as function_figures
from eucos_meas.table import MeasureError, column, read_table
from eucos_meas.waveform import tone_amplitude, window_max_abs, window_mean

from . import decks, fit
from .run import simulate

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/eucos.toml"
OSDI = ROOT / "build" / "model" / "eucos.osdi"
RUNS = ROOT / "build" / "model-records"
DOC = ROOT / "doc"
PLOTS = DOC / "plots"
HELD_POINTS = ROOT / "records" / "held_points.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")

# load steps: the recovery bench's 100 mV step first, then pairs that return to zero, then a staircase
STEPS_MV = (100, -100, 25, -25, 50, -50, 200, -200, 25, 50, 100, 200, -200, -100, -50, -25)
STEP_FIRST = 2e-6
STEP_SPACING = 4e-6
ACQUIRE = 300e-9
PROBE_HZ = 2e6

# two tones at LO + 8 and LO + 9 MHz; levels are the available power of each tone
TONE_LEVELS_DBM = tuple(-50 + 2.5 * k for k in range(13))
TONE_STEP = 2e-12
TONE_CHECK_DBM = -30.0
TONE_CHECK_STEPS = (10e-12, 5e-12, 4e-12, 3e-12, 2e-12, 1e-12)
STEP_AGREEMENT_DB = 0.1
IM3_SLOPE_TOLERANCE = 0.1
FUNDAMENTAL_SLOPE_TOLERANCE = 0.02

# held offset: the function bench's timing, with whole tone periods in the 0.5 us window
HELD_OFFSETS_HZ = (2e6, 4e6, 6e6, 8e6, 10e6, 12e6)
HELD_LEVELS_DBM = (-50.0, -40.0, -34.0)
HELD_PHASES_DEG = (0.0, 90.0, 180.0, 270.0)
HELD_STEP = 20e-12
HELD_CHECK_STEPS = (20e-12, 10e-12, 5e-12)


def workers():
    return max(1, min(2, len(os.sched_getaffinity(0))))


def supply(corner):
    return float(limits.corner(corner)["vdd"])


# fitted model cards

def card_path(corner):
    return ROOT / "build" / "model-runs" / corner / "spec" / "model" / corner / "eucos_fit.spice"


def card_command(corner):
    return f"signoff sim {CONFIG} model --corner {corner} --out build/model-runs/{corner}"


def ensure_card(corner):
    """The fitted card of a corner; the model bench is run only where none is there yet."""
    path = card_path(corner)
    if not path.is_file():
        print(f"fitting the model at {corner}: {card_command(corner)}", flush=True)
        subprocess.run(card_command(corner).split(), cwd=ROOT, check=False)
    if not path.is_file():
        raise MeasureError(f"no fitted card at {corner}; `{card_command(corner)}` wrote none")
    return path


def card_parameters(path):
    text = Path(path).read_text()
    return {key.lower(): float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", text)}


def stretch_iip3_dbm():
    return float(limits.spec("iip3")["min"])


def model_iip3_dbm(parameters):
    """IIP3 of the model's cubic: aip3 is the input amplitude at the intercept, across 50 ohm."""
    return fit.dbm(parameters["aip3"])


# arithmetic of the records

def closed_loop_impedance(parameters, frequency, load_ohm=decks.LOAD_OHM, load_farad=decks.LOAD_FARAD):
    """Differential impedance of the model's loaded outputs in normal mode, offset loop closed."""
    s = 2j * math.pi * frequency
    half = 1 / (1 / parameters["r0"] + 1 / load_ohm + s * (parameters["c0"] + load_farad))
    wu = 2 * math.pi * parameters["fu_normal"]
    wl = wu / parameters["int_gain"]
    return 2 * half / (1 + half / parameters["r0"] * wu / (s + wl))


def step_current(parameters, volts, frequency=PROBE_HZ):
    """Differential current that moves the open-loop output by volts, sized from the in-phase
    impedance at the probe frequency as the recovery bench sizes its step."""
    return volts / closed_loop_impedance(parameters, frequency).real


def static_error(parameters, volts, load_ohm=decks.LOAD_OHM):
    """Output that the leaky integrator leaves in normal mode under a load step of volts (open loop)."""
    share = load_ohm / (parameters["r0"] + load_ohm)
    return volts / (1 + parameters["int_gain"] * share)


def microvolts(volts):
    return f"{round(1e6 * volts, 1) + 0.0:.1f}"


def local_slopes(levels, values):
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    return np.diff(values) / np.diff(levels)


def small_signal_span(levels, fundamental_db, product_db):
    """Longest run of neighbouring levels over which the fundamental rises 1 dB per dB and the
    third-order product 3 dB per dB, both within tolerance. Returns the indices of its points."""
    fundamental = local_slopes(levels, fundamental_db)
    product = local_slopes(levels, product_db)
    good = (np.abs(fundamental - 1) <= FUNDAMENTAL_SLOPE_TOLERANCE) & (np.abs(product - 3) <= IM3_SLOPE_TOLERANCE)
    best, start = (0, 0), None
    for k, ok in enumerate(list(good) + [False]):
        if ok and start is None:
            start = k
        elif not ok and start is not None:
            if k - start > best[1] - best[0]:
                best = (start, k)
            start = None
    if best[1] - best[0] < 2:
        raise MeasureError("fewer than three neighbouring levels lie in the small-signal region")
    return list(range(best[0], best[1] + 1))


def intercept(levels, fundamental_db, product_db, chosen):
    """IIP3 and OIP3 where the slope-one line through the fundamentals meets the slope-three line
    through the products, each fitted to the chosen points by least squares."""
    x = np.asarray(levels, dtype=float)[chosen]
    first = float(np.mean(np.asarray(fundamental_db, dtype=float)[chosen] - x))
    third = float(np.mean(np.asarray(product_db, dtype=float)[chosen] - 3 * x))
    iip3 = (first - third) / 2
    return iip3, iip3 + first


def phase_envelope(held):
    """Mean and amplitude of a sine of the RF phase, from its values at 0, 90, 180 and 270 degrees."""
    if len(held) != 4:
        raise MeasureError("the held offset needs the four phases 0, 90, 180 and 270 degrees")
    h0, h90, h180, h270 = (float(value) for value in held)
    return (h0 + h90 + h180 + h270) / 4, math.hypot((h0 - h180) / 2, (h90 - h270) / 2)


def phase_value(found, phase_deg):
    """Held offset at any RF phase from the sine through the four runs."""
    cosine, sine = found["quadrature"]
    angle = math.radians(phase_deg)
    return found["mean"] + cosine * math.cos(angle) + sine * math.sin(angle)


def held_ratio(offset_volts, if_volts):
    """Held offset as a share of the IF amplitude at the output."""
    if if_volts <= 0:
        raise MeasureError("no tone at the output")
    return offset_volts / if_volts


# decks

def _deck(title, card, body, analysis, options="reltol=1e-6 abstol=1e-15 vntol=1e-9"):
    return f"""{title}
{body}
* loads
Rlp outp 0 {decks.LOAD_OHM:g}
Clp outp 0 {decks.LOAD_FARAD:g}
Rln outn 0 {decks.LOAD_OHM:g}
Cln outn 0 {decks.LOAD_FARAD:g}

Ndut rf lo lob outp outn acq 0 eucos_fit
.include {card}
.option {options}

.control
set num_threads=1
pre_osdi {OSDI}
set wr_vecnames
set wr_singlescale
{analysis}
.endc
.end
"""


def step_times():
    return [STEP_FIRST + k * STEP_SPACING for k in range(len(STEPS_MV))]


def steps_deck(card, vdd, amps_per_mv):
    """Static LO in state A, RF terminated, the load current stepped with an acquire pulse at each step."""
    acquire, level, total = ["0 0"], ["0 0"], 0.0
    for at, size in zip(step_times(), STEPS_MV):
        acquire.append(f"{at:.6g} 0 {at + 1e-9:.6g} {vdd:g} {at + ACQUIRE:.6g} {vdd:g} {at + ACQUIRE + 1e-9:.6g} 0")
        level.append(f"{at:.6g} {total:.6g}")
        total += size * amps_per_mv
        level.append(f"{at + 1e-9:.6g} {total:.6g}")
    stop = step_times()[-1] + STEP_SPACING
    body = f"""* acquire for 300 ns at each step
Vacq acq_drive 0 pwl({' '.join(acquire)})
Racq acq_drive acq 1k

* LO static in state A, RF terminated
Vlo lo_emf lob dc {decks.LO_EMF}
Rlo lo_emf lo 50
Rrf rf 0 50

* load-node current, in amperes as volts, between outn and outp as on the recovery bench
Vlevel level 0 pwl({' '.join(level)})
Gstep outn outp level 0 1
"""
    analysis = f"""tran 0.1n {stop:.6g} 0 0.5n
let vdiff = v(outp) - v(outn)
let acquire = v(acq)
let load = v(level)
wrdata steps.dat vdiff acquire load"""
    return _deck("EUCOS model, repeated load steps with acquire", card, body, analysis)


def two_tone_deck(card, dbm, step):
    level = decks.emf(dbm)
    first, second = (decks.LO_HZ + offset for offset in decks.TONE_IF_HZ)
    body = f"""* two tones of {dbm:g} dBm each
Vrf1 rf_emf1 0 sin(0 {level:.6g} {first:g})
Vrf2 rf_emf rf_emf1 sin(0 {level:.6g} {second:g})
Rrf rf_emf rf 50

Vacq acq_drive 0 0
Racq acq_drive acq 1k
Vlo lo_emf lob sin(0 {decks.LO_EMF} {decks.LO_HZ:g})
Rlo lo_emf lo 50
"""
    analysis = f"""tran {step:g} {decks.TONE_STOP:g} 0 {step:g}
let vdiff = v(outp) - v(outn)
wrdata two_tone.dat vdiff"""
    return _deck("EUCOS model, two tones", card, body, analysis)


def held_deck(card, vdd, offset_hz, rf_emf, phase, step):
    """The function bench's stimulus on the model. The model has no enable, so en only marks the
    time from which the window is read, and it drives nothing but its own resistor."""
    body = f"""* enable mark at 5 ns, with a 300 ns acquire pulse
Ven en_drive 0 pulse(0 {vdd:g} 5n 1n 1n 10u 20u)
Ren en_drive 0 1k
Vacq acq_drive 0 pulse(0 {vdd:g} 5n 1n 1n 299n 20u)
Racq acq_drive acq 1k

Vlo lo_emf lob sin(0 {decks.LO_EMF} {decks.LO_HZ:g})
Rlo lo_emf lo 50
Vrf rf_emf 0 sin(0 {rf_emf:.6g} {decks.LO_HZ + offset_hz:g} 0 0 {phase:g})
Rrf rf_emf rf 50
"""
    analysis = f"""tran {step:g} 1.51u 0 {step:g}
let vdiff = v(outp) - v(outn)
let enable = v(en_drive)
wrdata function.dat vdiff enable"""
    return _deck("EUCOS model, function bench stimulus", card, body, analysis)


def run_deck(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    simulate(folder, name, deck)
    return folder


# gain-step sequences

def recovery_command(corner):
    return f"signoff sim {CONFIG} recovery --corner {corner} --out build/model-records/recovery/{corner}"


def transistor_recovery(corner):
    """step_mv, enable_mv and step_ua as the recovery bench prints them, or the reason there are none."""
    done = subprocess.run(recovery_command(corner).split(), cwd=ROOT, capture_output=True, text=True)
    found = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", done.stdout.splitlines()[0] if done.stdout else ""))
    figures = {key: float(found[key]) for key in ("step_mv", "enable_mv", "step_ua") if key in found}
    if done.returncode != 0 or len(figures) < 3:
        return None, f"`{recovery_command(corner)}` exited {done.returncode}"
    return figures, None


def model_steps(corner):
    card = ensure_card(corner)
    parameters = card_parameters(card)
    amps_per_mv = step_current(parameters, 1e-3)
    folder = run_deck(RUNS / "steps" / corner, "steps", steps_deck(card, supply(corner), amps_per_mv))
    table = read_table(folder / "steps.dat")
    time, out = column(table, "time"), column(table, "vdiff")
    rows = []
    for at, size in zip(step_times(), STEPS_MV):
        edge = at + 0.5e-9
        before = window_mean(time, out, at - 0.5e-6, at)
        jump = window_max_abs(time, out - before, edge, edge + 0.3e-6)
        rows.append({"size_mv": size, "at_us": 1e6 * edge, "jump_mv": 1e3 * jump,
                     "step_mv": 1e3 * window_max_abs(time, out, edge + 1.0e-6, edge + 1.5e-6),
                     "settled_mv": 1e3 * window_mean(time, out, edge + STEP_SPACING - 0.5e-6, edge + STEP_SPACING - 1e-9)})
    return {"parameters": parameters, "step_ua": 100 * amps_per_mv * 1e6, "rows": rows, "folder": folder}


def steps_record():
    results, failures = {}, []
    for corner in CORNERS:
        try:
            results[corner] = model_steps(corner)
        except MeasureError as error:
            failures.append(f"model at {corner}: {error}")
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        transistors = dict(zip(CORNERS, pool.map(transistor_recovery, CORNERS)))
    for corner, (figures, error) in transistors.items():
        if error:
            failures.append(f"transistors at {corner}: {error}")

    lines = [
        "<!-- Written by eucos_model/records.py (make model-steps). -->",
        "# Gain steps on the model",
        "",
        "An LNA gain step moves the mixer's output operating point, which the recovery bench stands for",
        "with a differential current step at the load nodes. This record runs a sequence of such steps",
        "on the behavioural model, each followed by a 300 ns acquire pulse, and reads each step's",
        "recovery figure as the recovery bench does: the largest |outp - outn| from 1.0 to 1.5 us",
        "after the step. The model's parameters are those fitted at each corner from the extracted core",
        f"(`{card_command('X')}`), and the model run is `make model-steps` on",
        f"{datetime.date.today().isoformat()}.",
        "",
        "## Stimulus",
        "",
        "The LO is static in state A and the RF port is terminated in 50 ohm, as on the recovery bench.",
        "The step current is sized so that it would move the open-loop output by the step's size in",
        "millivolts. We take the in-phase part of the model's differential output impedance at 2 MHz",
        "in normal mode with the loop closed, worked out from the card's `r0`, `c0`, `fu_normal` and",
        "`int_gain`, which is the quantity that the recovery bench reads with its 2 MHz probe. Steps",
        f"come every {STEP_SPACING * 1e6:g} us from {STEP_FIRST * 1e6:g} us on, and the current stays after each",
        "step, so the load level is the sum of the steps so far. The first eight steps come in pairs",
        "that return to zero, and the last eight climb to 375 mV and come back.",
        "",
        "| Corner | r0 (ohm) | fu_normal (kHz) | fu_acquire (MHz) | int_gain | Static error of 100 mV (uV) | Model step for 100 mV (uA) | Transistor step (uA) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        if corner not in results:
            continue
        p = results[corner]["parameters"]
        figures = transistors[corner][0]
        shown = f"{figures['step_ua']:.2f}" if figures else "failed"
        lines.append(f"| {corner} | {p['r0']:.1f} | {p['fu_normal'] / 1e3:.1f} | {p['fu_acquire'] / 1e6:.2f} | "
                     f"{p['int_gain']:.0f} | {microvolts(static_error(p, 0.1))} | {results[corner]['step_ua']:.2f} | {shown} |")
    lines += [
        "",
        "The transistor step is the one that the recovery bench sizes from its own probe on the",
        "extracted core. The model's `r0` comes from an `.ac` fit that leaves out self-heating, so its",
        "impedance reads higher than that of the transient probe and its 100 mV step is smaller.",
        "",
        "The static error is what the model's leaky integrator leaves in normal mode under a load",
        "that would move the open-loop output by 100 mV, `0.1 V / (1 + int_gain * 10 kohm / (r0 + 10 kohm))`.",
        "In acquire the loop removes nearly all of a step within 300 ns. After acquire ends, the",
        "output drifts from there towards the static error with the normal-mode time constant, and",
        "that drift is most of the model's recovery figure.",
        "",
        "## First step beside the transistors",
        "",
        "The first step is the recovery bench's step of 100 mV up. The transistor figures are the",
        "recovery bench on the extracted core with the other blocks as schematics",
        f"(`{recovery_command('X')}`, run by the same target).",
        "",
        "| Corner | Model step_mv | Transistor step_mv | Transistor enable_mv |",
        "|---|---|---|---|",
    ]
    ratios = []
    for corner in CORNERS:
        model = f"{results[corner]['rows'][0]['step_mv']:.4f}" if corner in results else "failed"
        figures = transistors[corner][0]
        lines.append(f"| {corner} | {model} | " + (f"{figures['step_mv']:.4f} | {figures['enable_mv']:.4f} |"
                                                    if figures else "failed | failed |"))
        if figures and corner in results:
            ratios.append(figures["step_mv"] / results[corner]["rows"][0]["step_mv"])
    if ratios:
        lines += [
            "",
            f"The transistors leave {min(ratios):.1f} to {max(ratios):.1f} times as much as the model after the same step.",
            "The model cannot show where the difference comes from, because it has no common-mode loop",
            "and keeps its normal-mode output conductance and leak in acquire (\"Behavioural model\",",
            "section \"What the model leaves out\"). It therefore understates the recovery figure, and",
            "the recovery bench on the transistors stays the reference for it.",
        ]
    lines += [
        "",
        "## Every step",
        "",
        "Jump is the largest change of the output within 300 ns of the step, against its mean over the",
        "0.5 us before, in millivolts. It stays under the step's size because the acquire loop starts",
        "pulling as the step arrives. Step_mv is the recovery figure and settled the mean output over",
        "the last 0.5 us before the next step, both in microvolts. After a step back to zero load the",
        "loop has nothing left to hold, so both are near zero.",
        "",
    ]
    present = [corner for corner in CORNERS if corner in results]
    lines.append("| Step | Size (mV) | " + " | ".join(f"{c} jump | {c} step_mv | {c} settled" for c in present) + " |")
    lines.append("|---|---|" + "---|---|---|" * len(present))
    for k, size in enumerate(STEPS_MV):
        cells = []
        for corner in present:
            row = results[corner]["rows"][k]
            cells.append(f"{row['jump_mv']:.1f} | {microvolts(row['step_mv'] / 1e3)} | {microvolts(row['settled_mv'] / 1e3)}")
        lines.append(f"| {k + 1} | {size:+d} | " + " | ".join(cells) + " |")
    if present:
        worst = max((row["step_mv"], corner, k) for corner in present for k, row in enumerate(results[corner]["rows"]))
        lines += ["", f"The largest recovery figure on the model is {worst[0]:.4f} mV, after step {worst[2] + 1} at {worst[1]},",
                  f"where the load has reached {sum(STEPS_MV[:worst[2] + 1])} mV.", ""]
    if failures:
        lines += ["## Runs that failed", ""] + [f"- {failure}" for failure in failures] + [""]
    lines += ["![Load steps on the model at tt](plots/model_steps.png)", ""]
    (DOC / "model-steps.md").write_text("\n".join(lines))
    if "tt" in results:
        plot_steps(results["tt"]["folder"] / "steps.dat")
    return not failures


# two-tone test

def two_tone_amplitudes(folder):
    table = read_table(folder / "two_tone.dat")
    found = fit.tones(table["time"], column(table, "vdiff"), decks.TONE_FIT_HZ, decks.TONE_START, decks.TONE_STOP)
    return fit.two_tone_levels_db(found[:2], found[2:])


def two_tone_point(task):
    corner, card, dbm, step = task
    folder = RUNS / "two-tone" / corner / f"{dbm:+.1f}dbm_{step * 1e12:g}ps"
    run_deck(folder, "two_tone", two_tone_deck(card, dbm, step))
    return two_tone_amplitudes(folder)


def model_two_tone(corner):
    card = ensure_card(corner)
    tasks = [(corner, card, dbm, TONE_STEP) for dbm in TONE_LEVELS_DBM]
    tasks += [(corner, card, TONE_CHECK_DBM, step) for step in TONE_CHECK_STEPS if step != TONE_STEP]
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        found = list(pool.map(two_tone_point, tasks))
    levels = list(TONE_LEVELS_DBM)
    fundamental = [f for f, _ in found[:len(levels)]]
    product = [p for _, p in found[:len(levels)]]
    checks = {TONE_STEP: found[levels.index(TONE_CHECK_DBM)]}
    checks.update({task[3]: value for task, value in zip(tasks[len(levels):], found[len(levels):])})
    chosen = small_signal_span(levels, fundamental, product)
    iip3, oip3 = intercept(levels, fundamental, product, chosen)
    return {"parameters": card_parameters(card), "levels": levels, "fundamental": fundamental, "product": product,
            "chosen": chosen, "iip3": iip3, "oip3": oip3, "checks": checks}


def single_point_iip3(dbm, fundamental_db, product_db):
    return dbm + (fundamental_db - product_db) / 2


def two_tone_record():
    results, failures = {}, []
    for corner in CORNERS:
        try:
            results[corner] = model_two_tone(corner)
        except MeasureError as error:
            failures.append(f"{corner}: {error}")

    lines = [
        "<!-- Written by eucos_model/records.py (make model-two-tone). -->",
        "# Two-tone test on the model",
        "",
        "Two tones of equal level at LO + 8 and LO + 9 MHz drive the behavioural model with the LO",
        "running, as in the two-tone run of the model bench. Each level is the available power of one",
        "tone into 50 ohm. The fundamentals at 8 and 9 MHz and the third-order products at 7 and 10 MHz",
        "are fitted together at baseband over 0.1 to 1.1 us, and each is the mean of its pair. The",
        "model's parameters are those fitted at each corner from the extracted core",
        f"(`{card_command('X')}`), and the model runs are `make model-two-tone` on",
        f"{datetime.date.today().isoformat()}, at a step of {TONE_STEP * 1e12:g} ps.",
        "",
        "The intercept comes from a line of slope one through the fundamentals and a line of slope",
        "three through the products, each fitted by least squares over the small-signal points. These",
        "are the longest run of neighbouring levels over which the fundamental rises by 1 dB per dB",
        f"within {FUNDAMENTAL_SLOPE_TOLERANCE} and the products by 3 dB per dB within {IM3_SLOPE_TOLERANCE}.",
        "The model's cubic has an intercept at the input amplitude `aip3`, which gives the expected",
        "IIP3 in the last column.",
        "",
        "| Corner | Points fitted (dBm) | IIP3 (dBm) | OIP3 (dBV, differential peak) | IIP3 from `aip3` (dBm) |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        if corner not in results:
            lines.append(f"| {corner} | failed | | | |")
            continue
        r = results[corner]
        span = f"{r['levels'][r['chosen'][0]]:g} to {r['levels'][r['chosen'][-1]]:g}"
        lines.append(f"| {corner} | {span} | {r['iip3']:.2f} | {r['oip3']:.2f} | {model_iip3_dbm(r['parameters']):.2f} |")
    least = stretch_iip3_dbm()
    below = [corner for corner in CORNERS if corner in results and results[corner]["iip3"] < least]
    lines += ["", f"The stretch row on IIP3 asks for {least:g} dBm or more on the model. "
              + (f"The fitted intercept misses it at {' and '.join(below)}." if below else "The fitted intercept meets it at every corner.")]
    lines += [
        "",
        "## Every level",
        "",
        "Output levels are in dBV of the differential peak amplitude. The slopes (fundamental / IM3)",
        "are in dB per dB to the next level up.",
        "",
    ]
    present = [corner for corner in CORNERS if corner in results]
    lines.append("| Level (dBm) | " + " | ".join(f"{c} fundamental | {c} IM3 | {c} slopes" for c in present) + " |")
    lines.append("|---|" + "---|---|---|" * len(present))
    for k, level in enumerate(TONE_LEVELS_DBM):
        cells = []
        for corner in present:
            r = results[corner]
            mark = " *" if k in r["chosen"] else ""
            if k + 1 < len(r["levels"]):
                slopes = local_slopes(r["levels"][k:k + 2], r["fundamental"][k:k + 2])[0], \
                    local_slopes(r["levels"][k:k + 2], r["product"][k:k + 2])[0]
                slope_text = f"{slopes[0]:.3f} / {slopes[1]:.3f}"
            else:
                slope_text = ""
            cells.append(f"{r['fundamental'][k]:.2f}{mark} | {r['product'][k]:.2f} | {slope_text}")
        lines.append(f"| {level:g} | " + " | ".join(cells) + " |")
    lines += ["", "Points marked * are those fitted.", "", "## Step size", "",
              f"The model bench found that a step of 10 ps moved IIP3 by 0.3 dB. Here the level of {TONE_CHECK_DBM:g} dBm",
              "is run again at other steps, and the IIP3 of that one level is",
              "`level + (fundamental - IM3) / 2`, as the model bench reads it. Every time point is a",
              "multiple of the step. We check a run of steps rather than one halving, because a single",
              "step can be far off where its neighbours agree (design failure note \"A 5 ps step hid the",
              "model's third-order products\").", "",
              "| Corner | " + " | ".join(f"{step * 1e12:g} ps" for step in TONE_CHECK_STEPS) + " |",
              "|---|" + "---|" * len(TONE_CHECK_STEPS)]
    finest = min(TONE_CHECK_STEPS)
    apart = set()
    for corner in present:
        checks = results[corner]["checks"]
        found = {step: single_point_iip3(TONE_CHECK_DBM, *checks[step]) for step in TONE_CHECK_STEPS}
        apart |= {step for step in TONE_CHECK_STEPS if abs(found[step] - found[finest]) > STEP_AGREEMENT_DB}
        lines.append(f"| {corner} | " + " | ".join(f"{found[step]:.3f}" for step in TONE_CHECK_STEPS) + " |")
    lines.append("")
    if apart:
        shown = ", ".join(f"{step * 1e12:g} ps" for step in sorted(apart, reverse=True))
        lines += [f"At {shown} the IIP3 of one corner or more lies over {STEP_AGREEMENT_DB} dB from that at {finest * 1e12:g} ps.", ""]
    if TONE_STEP in apart:
        lines += [f"The step of {TONE_STEP * 1e12:g} ps used above is among them, so the figures above are not converged.", ""]
    if failures:
        lines += ["## Runs that failed", ""] + [f"- {failure}" for failure in failures] + [""]
    lines += ["![Two-tone test on the model at tt](plots/model_two_tone.png)", ""]
    (DOC / "model-two-tone.md").write_text("\n".join(lines))
    if "tt" in results:
        plot_two_tone(results["tt"])
    return not failures


# offset held after acquire

def held_point(task):
    corner, card, offset_hz, rf_emf, phase, step = task
    name = f"{offset_hz / 1e6:g}mhz_{rf_emf * 1e3:.4g}mv_{phase:g}deg_{step * 1e12:g}ps"
    folder = run_deck(RUNS / "held" / corner / name, "function", held_deck(card, supply(corner), offset_hz, rf_emf, phase, step))
    offset = function_figures(folder)["offset_mv"] / 1e3
    table = read_table(folder / "function.dat")
    if_volts = tone_amplitude(column(table, "time"), column(table, "vdiff"), offset_hz, 0.5e-6, 1.5e-6)
    return offset, if_volts


def read_held_points():
    if not HELD_POINTS.is_file():
        return []
    return tomllib.loads(HELD_POINTS.read_text()).get("point", [])


def held_set(corner, card, offset_hz, rf_emf, pool):
    """Held offset at each RF phase, its mean and phase amplitude, and the IF amplitude."""
    tasks = [(corner, card, offset_hz, rf_emf, phase, HELD_STEP) for phase in HELD_PHASES_DEG]
    found = list(pool.map(held_point, tasks))
    held = [value for value, _ in found]
    mean, amplitude = phase_envelope(held)
    return {"phase0": held[0], "mean": mean, "amplitude": amplitude, "if": found[0][1],
            "quadrature": ((held[0] - held[2]) / 2, (held[1] - held[3]) / 2)}


def model_held(corner, points):
    card = ensure_card(corner)
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        grid = {(offset, dbm): held_set(corner, card, offset, decks.emf(dbm), pool)
                for dbm in HELD_LEVELS_DBM for offset in HELD_OFFSETS_HZ}
        beside = [held_set(corner, card, float(p["if_offset_hz"]), float(p["rf_emf_v"]), pool) for p in points]
        checks = [(corner, card, 8e6, decks.emf(-40.0), 0.0, step) for step in HELD_CHECK_STEPS if step != HELD_STEP]
        steps = {HELD_STEP: grid[(8e6, -40.0)]["phase0"]}
        steps.update({task[5]: value[0] for task, value in zip(checks, pool.map(held_point, checks))})
        between = held_point((corner, card, 8e6, decks.emf(-40.0), 45.0, HELD_STEP))[0]
    return {"grid": grid, "beside": beside, "steps": steps, "sine": (between, grid[(8e6, -40.0)])}


def held_record(corners):
    points = read_held_points()
    results, failures = {}, []
    for corner in corners:
        try:
            results[corner] = model_held(corner, [p for p in points if p["corner"] == corner])
        except MeasureError as error:
            failures.append(f"{corner}: {error}")

    lines = [
        "<!-- Written by eucos_model/records.py (make model-held). -->",
        "# Offset held after acquire",
        "",
        "When acquire ends with a tone in band, the offset loop holds the part of the tone that its",
        "integrator was following at that moment, and the output carries it as an offset that decays",
        "with the normal-mode time constant (design review, R14). This record measures that offset on",
        "the behavioural model with the function bench's stimulus: the LO and RF running from the",
        "start, `acq` high from 5 to 305 ns, and the mean of outp - outn from 1.0 to 1.5 us after the",
        "enable edge (the function bench's `offset_mv`, read by its own measurement code). The model",
        "has no enable and its integrator starts at zero, so the enable edge only marks time. The tone",
        "offsets have whole periods in the 0.5 us window, so the tone itself averages out.",
        "",
        "The held offset depends on the phase of the tone when acquire ends. Each point is therefore",
        "run with the RF source at phases of 0, 90, 180 and 270 degrees. The model is linear in the",
        "RF input at these levels, so the held offset is a sine of that phase, and its amplitude is",
        "`hypot((h0 - h180) / 2, (h90 - h270) / 2)`. The worst case over phase is that amplitude plus",
        "the magnitude of the mean of the four runs. The phase of 0 is the function bench's own.",
        "",
        "The model's parameters are those fitted at each corner from the extracted core",
        f"(`{card_command('X')}`), and the model runs are `make model-held` on",
        f"{datetime.date.today().isoformat()}, at a step of {HELD_STEP * 1e12:g} ps as on the function bench.",
        "Levels are the available power of the tone into 50 ohm.",
        "",
    ]
    for corner in corners:
        if corner not in results:
            continue
        grid = results[corner]["grid"]
        lines += [f"## Model at {corner}", "",
                  "Held offset in millivolts at the function bench's phase (bench) and the worst over phase",
                  "(worst), with the worst at -40 dBm as a share of the IF amplitude at the output.", "",
                  "| Tone offset (MHz) | " + " | ".join(f"{dbm:g} dBm bench | {dbm:g} dBm worst" for dbm in HELD_LEVELS_DBM)
                  + " | Share at -40 dBm |",
                  "|---|" + "---|---|" * len(HELD_LEVELS_DBM) + "---|"]
        for offset in HELD_OFFSETS_HZ:
            cells = []
            for dbm in HELD_LEVELS_DBM:
                found = grid[(offset, dbm)]
                cells.append(f"{1e3 * found['phase0']:.3f} | {1e3 * (abs(found['mean']) + found['amplitude']):.3f}")
            found = grid[(offset, -40.0)]
            share = held_ratio(abs(found["mean"]) + found["amplitude"], found["if"])
            lines.append(f"| {offset / 1e6:g} | " + " | ".join(cells) + f" | {100 * share:.0f} % |")
        lines.append("")

    lines += ["## Beside the transistors", "",
              "Each transistor point is a run of the function bench on the extracted core with the other",
              "blocks as schematics, listed with its command in `records/held_points.toml`. The model is run",
              "on the same tone offset and source voltage, at the bench's phase and over phase.", "",
              "| Corner | Tone offset (MHz) | Source EMF (mV) | Level (dBm) | Transistors (mV) | Model (mV) | "
              "Model, worst over phase (mV) | Command |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        chosen = [p for p in points if p["corner"] == corner]
        found_all = results[corner]["beside"] if corner in results else [None] * len(chosen)
        for point, found in zip(chosen, found_all):
            dbm = fit.dbm(float(point["rf_emf_v"]) / 2)
            model = f"{1e3 * found['phase0']:.3f} | {1e3 * (abs(found['mean']) + found['amplitude']):.3f}" \
                if found else "failed | failed"
            lines.append(f"| {corner} | {float(point['if_offset_hz']) / 1e6:g} | {1e3 * float(point['rf_emf_v']):.3f} | "
                         f"{dbm:.2f} | {float(point['offset_mv']):.2f} | {model} | `{point['command']}` |")
    compared = []
    for corner in corners:
        chosen = [p for p in points if p["corner"] == corner]
        if corner in results:
            compared += [(float(p["offset_mv"]) / 1e3, found) for p, found in zip(chosen, results[corner]["beside"])]
    if compared:
        inside = all(abs(held) <= abs(found["mean"]) + found["amplitude"] for held, found in compared)
        lines += ["", "At the bench's phase the model and the transistors differ in size and sometimes in sign.",
                  "The held value at a given phase follows the tone's phase at the moment acquire ends, which",
                  "moves by a whole turn every 3.3 MHz over the 305 ns of acquire, so the bench's phase",
                  "gives a different point of the sine at each offset. The model is not expected to end",
                  "acquire at the same phase of the tone as the transistors, which release the loop through",
                  "their own inverters and switches. We have not run the transistors over phase."]
        if inside:
            lines += ["Every transistor point lies within the model's worst over phase. Until the transistors",
                      "are run over phase, the model's worst over phase is the figure for the datasheet."]
        else:
            lines += ["At least one transistor point lies outside the model's worst over phase, so the model",
                      "understates the held offset there."]
    lines += ["", "## Step size", "",
              "The point at 8 MHz, -40 dBm and the bench's phase was run again at smaller steps.", "",
              "| Corner | " + " | ".join(f"{step * 1e12:g} ps (mV)" for step in HELD_CHECK_STEPS) + " |",
              "|---|" + "---|" * len(HELD_CHECK_STEPS)]
    for corner in corners:
        if corner in results:
            steps = results[corner]["steps"]
            lines.append(f"| {corner} | " + " | ".join(f"{1e3 * steps[step]:.4f}" for step in HELD_CHECK_STEPS) + " |")
    lines += ["", "The sine in the RF phase was checked with one more run at 45 degrees, 8 MHz and -40 dBm,",
              "against the value that the four phases predict.", "",
              "| Corner | Run at 45 degrees (mV) | From the four phases (mV) |", "|---|---|---|"]
    for corner in corners:
        if corner in results:
            between, found = results[corner]["sine"]
            predicted = phase_value(found, 45.0)
            lines.append(f"| {corner} | {1e3 * between:.4f} | {1e3 * predicted:.4f} |")
    lines.append("")
    if failures:
        lines += ["## Runs that failed", ""] + [f"- {failure}" for failure in failures] + [""]
    lines += ["![Held offset on the model at tt](plots/model_held.png)", ""]
    (DOC / "held-offset.md").write_text("\n".join(lines))
    if "tt" in results:
        plot_held(results["tt"]["grid"], [p for p in points if p["corner"] == "tt"])
    return not failures


# plots

def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    return plt, figure, axes


def _save(plt, figure, name, foot):
    figure.text(0.01, 0.01, foot, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    PLOTS.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOTS / name)
    plt.close(figure)


def plot_steps(path):
    table = read_table(path)
    plt, figure, axes = _figure()
    axes.plot(table["time"] * 1e6, table["vdiff"] * 1e3, linewidth=0.8)
    for at in step_times():
        axes.axvspan((at + 1.0e-6) * 1e6, (at + 1.5e-6) * 1e6, color="green", alpha=0.15)
    axes.set_ylim(-220, 220)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title("Load steps of 25 to 200 mV, each with 300 ns of acquire")
    axes.grid(True, alpha=0.3)
    _save(plt, figure, "model_steps.png", "model fitted to the extracted core, tt; make model-steps; shaded: step_mv windows")


def plot_two_tone(result):
    plt, figure, axes = _figure()
    levels = np.asarray(result["levels"])
    axes.plot(levels, result["fundamental"], "o", markersize=3, label="fundamental (8, 9 MHz)")
    axes.plot(levels, result["product"], "s", markersize=3, label="IM3 (7, 10 MHz)")
    line = np.linspace(levels[0], result["iip3"] + 2, 50)
    axes.plot(line, line - result["iip3"] + result["oip3"], linewidth=0.8, color="C0")
    axes.plot(line, 3 * (line - result["iip3"]) + result["oip3"], linewidth=0.8, color="C1")
    axes.axvline(result["iip3"], color="grey", linestyle=":", linewidth=1)
    axes.set_ylim(min(result["product"]) - 5, result["oip3"] + 5)
    axes.set_xlabel("available power per tone (dBm)")
    axes.set_ylabel("output, differential peak (dBV)")
    axes.set_title(f"Two-tone test on the model, IIP3 {result['iip3']:.2f} dBm")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    _save(plt, figure, "model_two_tone.png", "model fitted to the extracted core, tt; make model-two-tone")


def plot_held(grid, points):
    plt, figure, axes = _figure()
    offsets = [f / 1e6 for f in HELD_OFFSETS_HZ]
    for dbm in HELD_LEVELS_DBM:
        worst = [1e3 * (abs(grid[(f, dbm)]["mean"]) + grid[(f, dbm)]["amplitude"]) for f in HELD_OFFSETS_HZ]
        line, = axes.plot(offsets, worst, "-", linewidth=1.2, label=f"model, {dbm:g} dBm, worst over phase")
        axes.plot(offsets, [1e3 * abs(grid[(f, dbm)]["phase0"]) for f in HELD_OFFSETS_HZ], "o",
                  markersize=4, markerfacecolor="none", color=line.get_color())
    if points:
        axes.plot([float(p["if_offset_hz"]) / 1e6 for p in points], [abs(float(p["offset_mv"])) for p in points],
                  "k*", markersize=8, label="transistors, extracted core, bench phase")
    axes.set_ylim(bottom=0)
    axes.set_xlabel("tone offset from the LO (MHz)")
    axes.set_ylabel("|mean outp - outn|, 1.0 to 1.5 us (mV)")
    axes.set_title("Offset held after acquire (circles: the function bench's phase)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    _save(plt, figure, "model_held.png", "model fitted to the extracted core, tt; make model-held")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucos_model.records")
    parser.add_argument("record", choices=("steps", "two-tone", "held"))
    parser.add_argument("--corner", action="append", choices=CORNERS, help="held offset only; every corner if not given")
    arguments = parser.parse_args(argv)
    if not OSDI.is_file():
        print(f"no {OSDI.relative_to(ROOT)}; run make model", file=sys.stderr)
        return 1
    if arguments.record == "steps":
        done = steps_record()
    elif arguments.record == "two-tone":
        done = two_tone_record()
    else:
        done = held_record(tuple(arguments.corner or CORNERS))
    return 0 if done else 1


if __name__ == "__main__":
    sys.exit(main())
