"""Block simulations at one corner that set the parameters of the real-number model."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from tresar.stress import logical_lines

ROOT = Path(__file__).resolve().parents[1]

STEPS = (224, 126, 71, 40, 22, 13, 7, 4, 2, 1, 1)
FALLING_GROUPS = 2
UNITS_A_SIDE = 512
SOURCE_RESISTANCE = 200.0
BOLTZMANN = 1.380649e-23

NGSPICE_MINUTES = 10
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# Sampling levels of the charge curve, as a share of the differential full scale 2 vref. The search for each
# level follows the ideal decisions for this attenuation. Any a near it leaves the same final state within a
# few LSB, and the fit below takes the real a.
CURVE_LEVELS = 11
CURVE_SPAN = 0.96
SEARCH_ATTENUATION = 0.984
CURVE_RELTOL = 1e-4

# Switch levels for the on-resistance
RON_LEVELS = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5)
RON_PROBE = 0.01

# Overdrives of the decision time: the row's 1.46 mV and ten times as much, which gives the latch's time constant
DECIDE_OVERDRIVES = (1.46e-3, 14.6e-3)
DECIDE_CM = {"cm024": 0.24, "cm042": 0.42, "cm045": 0.45, "cm075": 0.75}

# The comparator's offset matters where the late decisions sit, so it is searched at 0.45 V.
OFFSET_CM = 0.45


class BlockError(Exception):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vref: float
    vcm: float
    temperature: float
    seed: int

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_VREF", "SIGNOFF_VCM", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BlockError(f"not run by signoff: {', '.join(missing)} unset")
        try:
            return cls(
                name=os.environ["SIGNOFF_CORNER"],
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                folder=Path(os.environ["SIGNOFF_DIR"]),
                vdd=float(os.environ["SIGNOFF_VDD"]),
                vref=float(os.environ["SIGNOFF_VREF"]),
                vcm=float(os.environ["SIGNOFF_VCM"]),
                temperature=float(os.environ["SIGNOFF_TEMP"]),
                seed=int(os.environ.get("SIGNOFF_SEED") or 1),
            )
        except ValueError as error:
            raise BlockError(f"garbled corner setting: {error}") from error

    @property
    def lsb(self):
        return self.vref / 512


# Decks and ngspice

def deck(corner, title, body):
    """A deck that takes the kit and the cells from signoff, and sar_core from the project."""
    body = body.replace(".include spice/", f".include {ROOT}/spice/")
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    body = body.replace("$ROOT", str(ROOT))
    kit_cells = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    if "sky130_fd_sc_hd__" in body:
        if not kit_cells.is_file():
            raise BlockError(f"the kit's standard cells are not at {kit_cells}")
        lines.append(f".include {kit_cells}")
    return "\n".join(lines) + "\n" + body


def bench_body(name):
    """A bench deck of the project without its title line."""
    path = ROOT / "benches" / f"{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    return text.split("\n", 1)[1]


# A deck's .tran line, its step cap kept when a bench moves its stop
TRAN = re.compile(r"^\.tran (\S+) \S+$", re.M)


def with_stop(body, stop_ns):
    return TRAN.sub(lambda match: f".tran {match.group(1)} {stop_ns:g}n", body)


def simulate(corner, name, text, minutes=NGSPICE_MINUTES):
    """Run one deck in the corner's folder and return the figures it printed."""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    log = corner.folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True, text=True,
                                timeout=60 * minutes)
    except FileNotFoundError as error:
        raise BlockError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"{name}: ngspice ran past {minutes} minutes") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " failed" in lowered or "singular matrix" in lowered:
            raise BlockError(f"{name}: {line.strip()} (see {log})")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for key, value in figures.items():
        if not math.isfinite(value):
            raise BlockError(f"{name}: {key} is {value} (see {log})")
    return figures


def need(figures, name, key):
    if key not in figures:
        raise BlockError(f"{name}: no '{key} = number' in its output")
    return figures[key]


# DAC groups, read from the netlist

def subckt(text, name):
    body = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
        elif body is not None and words[0].lower() == ".ends":
            return body
        elif body is not None:
            body.append(words)
    raise BlockError(f"the netlist has no subcircuit {name}")


BOTTOM_PLATE = re.compile(r"bot(\d+)")


def dac_groups(netlist_text):
    """Units of ctl1..ctl11 and of the dummy, and the unit's instance line, from cdac_side.

    Units are counted on their bottom-plate nets bot1 to bot11, so a flat extraction with no driver
    instances reads like the schematic. A unit with both plates on one net is a shorted dummy and
    takes no part."""
    body = subckt(netlist_text, "cdac_side")
    units = [0] * len(STEPS)
    dummy = 0
    unit_line = None
    for words in body:
        if len(words) < 4 or "cap_mim_m3_1" not in words[3].lower():
            continue
        top, bottom = words[1].lower(), words[2].lower()
        if top == bottom:
            continue
        if top != "top":
            raise BlockError(f"unit {words[0]} does not sit on the top plate")
        group = BOTTOM_PLATE.fullmatch(bottom)
        if group and 1 <= int(group.group(1)) <= len(STEPS):
            units[int(group.group(1)) - 1] += 1
        elif bottom == "avss":
            dummy += 1
        else:
            raise BlockError(f"unit {words[0]} sits on {bottom}, which is no group's bottom plate")
        line = [words[3]] + sorted(word.lower() for word in words[4:])
        if unit_line is None:
            unit_line = line
        elif line != unit_line:
            raise BlockError(f"unit {words[0]} differs from the others: {' '.join(words[3:])}")
    for k, count in enumerate(units, start=1):
        if not count:
            raise BlockError(f"bot{k} of cdac_side holds no unit")
    if sum(units) + dummy != UNITS_A_SIDE:
        raise BlockError(f"cdac_side holds {sum(units) + dummy} units, not {UNITS_A_SIDE}")
    return tuple(units), dummy, unit_line


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def kit_parameter(corner, name):
    """A number from the kit files that the corner's header includes, as a plain value or as
    {nominal+corner_factor*shift} with the header's corner_factor."""
    header = corner.header.read_text()
    factor = re.search(rf"\.param\s+corner_factor\s*=\s*({NUMBER})", header)
    plain = re.compile(rf"\b{name}\s*=\s*({NUMBER})")
    shifted = re.compile(rf"\b{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}")
    for line in header.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            text = Path(words[1]).read_text()
            match = shifted.search(text)
            if match:
                if not factor:
                    raise BlockError(f"the header of {corner.name} sets no corner_factor")
                return float(match.group(1)) + float(factor.group(1)) * float(match.group(2))
            match = plain.search(text)
            if match:
                return float(match.group(1))
    raise BlockError(f"the kit files of {corner.name} give no {name}")


def unit_capacitor(corner, unit_line):
    """Capacitance of one unit at the corner, from an AC run of the kit model, and its relative mismatch."""
    instance = " ".join(unit_line)
    body = "\n".join([
        ".option num_threads=1",
        f"XC top 0 {instance}",
        "Vtop top 0 dc 0 ac 1",
        ".control",
        "ac lin 1 1meg 1meg",
        "let unit_cap = imag(-i(Vtop))/(2*pi*1e6)",
        'echo "unit_cap = $&unit_cap"',
        ".endc",
        ".end",
    ])
    figures = simulate(corner, "unit", deck(corner, "* Tresar model: one DAC unit", body))
    capacitance = need(figures, "unit", "unit_cap")

    sizes = dict(word.lower().split("=", 1) for word in unit_line[1:] if "=" in word)
    try:
        width, length = float(sizes["w"]), float(sizes["l"])
    except (KeyError, ValueError) as error:
        raise BlockError(f"the DAC unit gives no w and l: {instance}") from error
    shrink = kit_parameter(corner, "sw_cap_mim_dw") * 1e6
    matching = kit_parameter(corner, "sw_mm_cmim")
    sigma = matching / math.sqrt((width + shrink) * (length + shrink))
    return capacitance, sigma


# Comparator offset spread, from the kit's matching and the first pair's area

def offset_sigma(corner):
    text = (ROOT / "spice/comparator.spice").read_text()
    pair = [words for words in subckt(text, "comparator") if words[0].upper() in ("XMP1A", "XMP1B")]
    if len(pair) != 2:
        raise BlockError("the comparator's first pair (XMP1A, XMP1B) is not in spice/comparator.spice")
    model = pair[0][5]
    sizes = dict(word.lower().split("=", 1) for word in pair[0][6:] if "=" in word)
    area = float(sizes["w"]) * float(sizes["l"])
    matching = kit_parameter(corner, f"sw_mm_vth0_{model}")
    return matching * math.sqrt(2) / math.sqrt(area)


# Charge curve, hold step and attenuation, with switches and comparator attached

def ideal_search(x_lsb):
    """Decisions d1..d11 of the search for an input in LSB, steps scaled by the search attenuation."""
    residue = x_lsb / SEARCH_ATTENUATION
    decisions = []
    for units in STEPS:
        decision = 1 if residue > 0 else 0
        decisions.append(decision)
        residue -= (2 * decision - 1) * units
    return decisions


def side_controls(decisions):
    """ctl1..ctl11 of each side for the decisions: falling groups on the higher side, lifted on the lower."""
    p_side, n_side = [], []
    for k, decision in enumerate(decisions):
        higher_p = decision == 1
        on_p = higher_p if k < FALLING_GROUPS else not higher_p
        p_side.append(1 if on_p else 0)
        n_side.append(0 if on_p else 1)
    return p_side, n_side


def bottom_shift(controls, vref):
    """Bottom-plate shift of a side, in volts over all 512 units, for its ctl pattern."""
    shift = 0.0
    for k, on in enumerate(controls):
        if on:
            shift += (-vref if k < FALLING_GROUPS else vref) * STEPS[k] / UNITS_A_SIDE
    return shift


# sar_core behind the package with the latch held in reset (clk and cmp_en low), the preamp biased as in use
HELD_CORE = (
    "Xcore inp inn 0 sample 0",
    "+ " + " ".join(f"ctlp{k}" for k in range(len(STEPS), 0, -1)),
    "+ " + " ".join(f"ctln{k}" for k in range(len(STEPS), 0, -1)),
    "+ ibias out outb vref_core avdd_core avss_core sar_core",
)


def pwl(points):
    return " ".join(f"{time * 1e9:.3f}n {value:.6g}" for time, value in points)


def charge_curve(corner):
    """Held value against input for each side, and the differential top plate after the search."""
    period = 100e-9
    sample_on, sample_off = 2e-9, 34.5e-9
    held_at, controls_at, final_at, return_at = 44.5e-9, 46e-9, 86e-9, 88e-9
    edge = 0.5e-9

    levels = np.linspace(-CURVE_SPAN, CURVE_SPAN, CURVE_LEVELS) * corner.vref
    patterns = [side_controls(ideal_search(vd / corner.lsb)) for vd in levels]

    source_p, source_n = [(0.0, corner.vcm + levels[0] / 2)], [(0.0, corner.vcm - levels[0] / 2)]
    sample = [(0.0, 0.0)]
    controls = {f"ctl{side}{k + 1}": [(0.0, 0.0)] for side in "pn" for k in range(len(STEPS))}
    for i, vd in enumerate(levels):
        start = i * period
        if i:
            source_p += [(start, corner.vcm + levels[i - 1] / 2), (start + edge, corner.vcm + vd / 2)]
            source_n += [(start, corner.vcm - levels[i - 1] / 2), (start + edge, corner.vcm - vd / 2)]
        sample += [(start + sample_on, 0.0), (start + sample_on + edge, corner.vdd),
                   (start + sample_off, corner.vdd), (start + sample_off + edge, 0.0)]
        p_side, n_side = patterns[i]
        for side, pattern in (("p", p_side), ("n", n_side)):
            for k, on in enumerate(pattern):
                if on:
                    controls[f"ctl{side}{k + 1}"] += [
                        (start + controls_at, 0.0), (start + controls_at + edge, corner.vdd),
                        (start + return_at, corner.vdd), (start + return_at + edge, 0.0)]
    stop = len(levels) * period

    lines = [
        f".option num_threads=1 klu reltol={CURVE_RELTOL:g}",
        ".include spice/sar_core.spice",
        ".include benches/package.spice",
        "Vdd avdd 0 {vdd}",
        "Vref vref 0 {vref}",
        "Xpackage avdd vref avdd_core vref_core avss_core 0 package",
        "Ibias avdd ibias 10u",
        f"Vsource_p source_p 0 pwl({pwl(source_p)})",
        f"Vsource_n source_n 0 pwl({pwl(source_n)})",
        f"Rsource_p source_p inp {SOURCE_RESISTANCE:g}",
        f"Rsource_n source_n inn {SOURCE_RESISTANCE:g}",
        f"Vsample sample_source 0 pwl({pwl(sample)})",
        "Rsample sample_source sample 100",
    ]
    for name, points in controls.items():
        if len(points) > 1:
            lines += [f"V{name} {name}_source 0 pwl({pwl(points)})", f"R{name} {name}_source {name} 100"]
        else:
            lines.append(f"V{name} {name} 0 0")
    # the latch stays in reset, so no kickback reaches the plates, while the preamp is biased as in use
    lines += [
        *HELD_CORE,
        ".save v(xcore.top_p) v(xcore.top_n) v(source_p) v(source_n)",
        f".tran 0.1n {stop * 1e9:.1f}n",
        ".control",
        "run",
    ]
    for i in range(len(levels)):
        start = i * period
        for name, node, when in (("held_p", "xcore.top_p", held_at), ("held_n", "xcore.top_n", held_at),
                                 ("final_p", "xcore.top_p", final_at), ("final_n", "xcore.top_n", final_at),
                                 ("source_p", "source_p", held_at), ("source_n", "source_n", held_at)):
            lines.append(f"meas tran {name}_{i} find v({node}) at={(start + when) * 1e9:.3f}n")
            lines.append(f'echo "{name}_{i} = $&{name}_{i}"')
    lines += [".endc", ".end"]
    figures = simulate(corner, "charge_curve", deck(corner, "* Tresar model: sampling and charge curve",
                                                      "\n".join(lines)))

    held_p = np.array([need(figures, "charge_curve", f"held_p_{i}") for i in range(len(levels))])
    held_n = np.array([need(figures, "charge_curve", f"held_n_{i}") for i in range(len(levels))])
    final_p = np.array([need(figures, "charge_curve", f"final_p_{i}") for i in range(len(levels))])
    final_n = np.array([need(figures, "charge_curve", f"final_n_{i}") for i in range(len(levels))])
    input_p = np.array([need(figures, "charge_curve", f"source_p_{i}") for i in range(len(levels))])
    input_n = np.array([need(figures, "charge_curve", f"source_n_{i}") for i in range(len(levels))])

    # top-plate move against the bottom-plate move, both sides
    moved = (final_p - final_n) - (held_p - held_n)
    shift = np.array([bottom_shift(p, corner.vref) - bottom_shift(n, corner.vref) for p, n in patterns])
    design = np.column_stack([shift, np.ones_like(shift)])
    (attenuation, _), *_ = np.linalg.lstsq(design, moved, rcond=None)
    # the constant of the fit is a real offset of the redistribution, so it stays in the curve
    error = moved - attenuation * shift
    held = held_p - held_n
    if not 0.9 < attenuation < 1.0:
        raise BlockError(f"charge_curve: attenuation {attenuation:.5f} is outside 0.9 to 1")

    # The levels are symmetric, so both sides sample the same voltages. The model takes one table for both,
    # averaged where they meet.
    side_input = np.round(np.concatenate([input_p, input_n]), 6)
    side_step = np.concatenate([held_p - input_p, held_n - input_n])
    hold_v = np.unique(side_input)
    hold_step = np.array([side_step[side_input == v].mean() for v in hold_v])
    return {
        "attenuation": float(attenuation),
        "charge_vd": held,
        "charge_error": error,
        "hold_v": hold_v,
        "hold_step": hold_step,
    }


def smooth_curve(vd, error, points=41):
    """The charge error on a fine grid, by a cubic spline through the simulated levels. The curve has two
    turns a side (about 0.1 LSB at tt), which the spline follows within 0.01 LSB from eleven levels, while the
    model's own linear interpolation would cut them short."""
    order = np.argsort(vd)
    vd, error = np.asarray(vd)[order], np.asarray(error)[order]
    grid = np.linspace(vd[0], vd[-1], points)
    return grid, CubicSpline(vd, error)(grid)


# Switch on-resistance against input

def switch_resistance(corner):
    hold = 60e-9
    levels = [level for level in RON_LEVELS if level <= corner.vref]
    points = [(0.0, levels[0])]
    for i, level in enumerate(levels[1:], start=1):
        points += [(i * hold + 20e-9, levels[i - 1]), (i * hold + 20.5e-9, level)]
    stop = len(levels) * hold + 20e-9
    lines = [
        ".option num_threads=1",
        "Vdd avdd 0 {vdd}",
        "Vref vref 0 {vref}",
        f"Vlevel level 0 pwl({pwl(points)})",
        "Rlevel level in 1m",
        f"Vprobe probe level {RON_PROBE:g}",
        "Vcurrent out probe 0",
        "Vsample sample 0 pwl(0 0 10n 0 10.5n {vdd})",
        # the feedthrough dummy's input, the other side of a differential input at the level
        f"Vopposite opposite 0 pwl({pwl([(time, 2 * corner.vcm - value) for time, value in points])})",
        "Xswitch in out opposite sample avdd 0 bootstrap_switch",
        f".tran 0.1n {stop * 1e9:.1f}n",
        ".control",
        "run",
    ]
    for i in range(len(levels)):
        at = (i + 1) * hold + 20e-9 - 1e-9
        lines += [f"meas tran current_{i} find i(Vcurrent) at={at * 1e9:.3f}n",
                  f'echo "current_{i} = $&current_{i}"']
    lines += [".endc", ".end"]
    figures = simulate(corner, "switch", deck(corner, "* Tresar model: switch on-resistance", "\n".join(lines)))
    resistance = []
    for i in range(len(levels)):
        current = abs(need(figures, "switch", f"current_{i}"))
        if current <= 0:
            raise BlockError(f"switch: no current through the switch at {levels[i]} V")
        resistance.append(RON_PROBE / current)
    return np.array(levels), np.array(resistance)


# Comparator: decision time, noise, offset

def decision_time(corner):
    body = bench_body("comparator")
    if ".param od=1.46m" not in body:
        raise BlockError("benches/comparator.sp no longer sets .param od=1.46m")
    times = {}
    for overdrive in DECIDE_OVERDRIVES:
        text = body.replace(".param od=1.46m", f".param od={overdrive:g}")
        name = f"decide_{overdrive * 1e3:g}mv".replace(".", "p")
        figures = simulate(corner, name, deck(corner, "* Tresar model: comparator decision time", text))
        times[overdrive] = {key: need(figures, name, f"t_decide_{key}_ns") * 1e-9 for key in DECIDE_CM}
    small, large = DECIDE_OVERDRIVES
    order = sorted(DECIDE_CM, key=DECIDE_CM.get)
    cm = [DECIDE_CM[key] for key in order]
    t0 = [times[small][key] for key in order]
    tau = [max((times[small][key] - times[large][key]) / math.log(large / small), 0.0) for key in order]
    return cm, t0, tau


def comparator_noise(corner):
    """Input noise at the nominal bias. The bench's second case, at 8 uA, is left out here."""
    body = bench_body("comparator_noise")
    if "set bias_cases = 2\n" not in body:
        raise BlockError("benches/comparator_noise.sp no longer sets bias_cases = 2")
    body = body.replace("set bias_cases = 2\n", "set bias_cases = 1\n")
    figures = simulate(corner, "noise", deck(corner, "* Tresar model: comparator noise", body))
    return need(figures, "noise", "vn_rms_mv") * 1e-3


def comparator_offset(corner):
    body = bench_body("comparator_offset")
    for old in ("{vcm+vdiff/2}", "{vcm-vdiff/2}"):
        if old not in body:
            raise BlockError(f"benches/comparator_offset.sp no longer drives its inputs as {old}")
    body = body.replace("{vcm+vdiff/2}", f"{{{OFFSET_CM}+vdiff/2}}").replace("{vcm-vdiff/2}",
                                                                            f"{{{OFFSET_CM}-vdiff/2}}")
    figures = simulate(corner, "offset", deck(corner, "* Tresar model: comparator offset", body))
    # vos is the input that the decision flips at, so the model's offset, added to the input, is its negative
    return -need(figures, "offset", "vos_mv") * 1e-3


# DAC settling and the reference at the comparator input

def settling(corner, printed=None):
    """Unsettled fraction of each group's step and the reference error of each decision, from one run of
    benches/settling_chain.sp with the package model in place. The deck's own summary goes into printed."""
    figures = simulate(corner, "settling", deck(corner, "* Tresar model: DAC and preamp settling",
                                               bench_body("settling_chain")))
    if printed is not None:
        for key in ("settle_ratio_max", "ref_error_max_lsb"):
            printed[key] = need(figures, "settling", key)
    return residues_of(figures), reference_errors(figures)


def step_residues(corner):
    return settling(corner)[0]


def residues_of(figures):
    residues = []
    for k in range(1, len(STEPS) + 1):
        residue = need(figures, "settling", f"residue_d{k + 1}_lsb")
        step = abs(need(figures, "settling", f"step_d{k + 1}_lsb"))
        if step <= 0:
            raise BlockError(f"settling: step of ctl{k} is zero")
        residues.append(residue / step)
    return tuple(residues)


def reference_errors(figures):
    """vref seen by the DAC less its nominal at each latch edge, in V, decisions 1 to 12. Decision 1 takes 0,
    because both sides hold the same units at vref then."""
    errors = [0.0]
    for k in range(2, len(STEPS) + 2):
        errors.append(need(figures, "settling", f"vref_dev_d{k}_mv") * 1e-3)
    return tuple(errors)


# Input feedthrough across the open switches

FEEDTHROUGH_STEP = 0.5
FEEDTHROUGH_RELTOL = 1e-5


def switch_feedthrough(corner, core=ROOT / "spice/sar_core.spice"):
    """Differential top-plate movement over the differential input's, both switches sampled and then open.

    The input steps by +-FEEDTHROUGH_STEP a side about vcm and back, and the two ratios are averaged, which
    takes out the plates' slow drift."""
    sample_on, sample_off = 2e-9, 34.5e-9
    away, back, settle = 60e-9, 120e-9, 20e-9
    edge = 0.5e-9
    step = FEEDTHROUGH_STEP

    sample = [(0.0, 0.0), (sample_on, 0.0), (sample_on + edge, corner.vdd), (sample_off, corner.vdd),
              (sample_off + edge, 0.0)]

    def source(sign):
        level = corner.vcm + sign * step
        return pwl([(0.0, corner.vcm), (away, corner.vcm), (away + edge, level), (back, level),
                    (back + edge, corner.vcm)])

    lines = [
        f".option num_threads=1 reltol={FEEDTHROUGH_RELTOL:g}",
        f".include {core}",
        ".include benches/package.spice",
        "Vdd avdd 0 {vdd}",
        "Vref vref 0 {vref}",
        "Xpackage avdd vref avdd_core vref_core avss_core 0 package",
        "Ibias avdd ibias 10u",
        f"Vsource_p source_p 0 pwl({source(1)})",
        f"Vsource_n source_n 0 pwl({source(-1)})",
        f"Rsource_p source_p inp {SOURCE_RESISTANCE:g}",
        f"Rsource_n source_n inn {SOURCE_RESISTANCE:g}",
        f"Vsample sample_source 0 pwl({pwl(sample)})",
        "Rsample sample_source sample 100",
    ]
    lines += [f"V{name} {name} 0 0" for name in [f"ctl{side}{k}" for side in "pn" for k in range(1, len(STEPS) + 1)]]
    # the latch stays in reset, as in the charge curve
    lines += [
        *HELD_CORE,
        ".save v(xcore.top_p) v(xcore.top_n) v(inp) v(inn)",
        f".tran 0.1n {(back + settle + 5e-9) * 1e9:.1f}n",
        ".control",
        "run",
        "let top_d = v(xcore.top_p) - v(xcore.top_n)",
        "let input_d = v(inp) - v(inn)",
    ]
    for name, when in (("before_away", away - 1e-9), ("after_away", away + settle),
                       ("before_back", back - 1e-9), ("after_back", back + settle)):
        for signal in ("top_d", "input_d"):
            lines += [f"meas tran {signal}_{name} find {signal} at={when * 1e9:.3f}n",
                      f'echo "{signal}_{name} = $&{signal}_{name}"']
    lines += [".endc", ".end"]
    figures = simulate(corner, "feedthrough", deck(corner, "* Tresar model: input feedthrough, switches open",
                                                    "\n".join(lines)))
    return feedthrough_of(figures)


def feedthrough_of(figures):
    ratios = []
    for start, end in (("before_away", "after_away"), ("before_back", "after_back")):
        moved = need(figures, "feedthrough", f"top_d_{end}") - need(figures, "feedthrough", f"top_d_{start}")
        driven = need(figures, "feedthrough", f"input_d_{end}") - need(figures, "feedthrough", f"input_d_{start}")
        if abs(driven) < 0.5 * FEEDTHROUGH_STEP:
            raise BlockError(f"feedthrough: the input moved by {driven:.4f} V, not about {2 * FEEDTHROUGH_STEP:g} V")
        ratios.append(moved / driven)
    return float(np.mean(ratios))
