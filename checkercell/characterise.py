"""Characterise the cascoded unit sources of each kit: python -m checkercell.characterise."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import hdl21 as h
import jinja2
import numpy as np

from checkercell import kits
from checkercell.config import TRIMDAC8, DacConfig
from checkercell.netlist import cells, export
from checkercell.netlist.devices import nmos, pmos
from checkercell.sizing import WEIGHTS, source_geometry

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "characterise"
RESULTS = ROOT / "doc" / "characterisation"
RUNS = ROOT / "build" / "characterise"
COMMAND = ".venv/bin/python -m checkercell.characterise"

# STUDY
REFERENCE_CURRENT = TRIMDAC8["unit_current"] * 2 ** TRIMDAC8["binary_bits"]     # A, I_REF and one unary source
FULL_SCALE_LSB = 2 ** TRIMDAC8["bits"] - 1
PAIRS = 200                     # mismatch samples of each weight
PAIRS_PER_DECK = 50
SEED = 4001
MISMATCH_CORNER = "tt"
MISMATCH_CORNERS = ("tt", "slow_hot", "fast_cold")     # the unary source, for its budget
COMPLIANCE_FRACTION = 0.999
MAX_JOBS = 4
DIGITS = 6                      # significant digits kept in the results file

# CORNER CROSSINGS
# Outside the locked corners, each crossing takes the process and temperature of one extreme
# with the lowest supply of the kit, which is where the source runs out of headroom first.
CROSSINGS = {
    "slow_cold": ("slow_hot", "fast_cold"),                 # process of the first, temperature of the second
    "fast_hot_low_supply": ("fast_cold", "slow_hot"),
}
HEADROOM_CORNERS = ("slow_hot", *CROSSINGS)

# DIGITAL LEAKAGE
# Minimum-width inverters at the kit's minimum length and at a longer one, on the fast process at
# the highest supply, hot and cold.
LEAKAGE_LONGER_LENGTH = 0.25    # um


def leakage_lengths(kit) -> tuple[float, ...]:
    return (kit.MIN_LENGTH, LEAKAGE_LONGER_LENGTH)


def leakage_corners(table: dict) -> dict[str, dict]:
    highest = max(corner["vdd"] for corner in table.values())
    fast = table["fast_cold"]["process"]
    return {"fast_hot": {"process": fast, "vdd": highest, "temp": table["slow_hot"]["temp"]},
            "fast_cold": {"process": fast, "vdd": highest, "temp": table["fast_cold"]["temp"]}}


def leakage_figures(kit, values: dict[str, float]) -> dict:
    """Mean supply current of an inverter over its two input states, and of its devices alone, in nA."""
    names = [f"{part}_{length_tag(length)}" for length in leakage_lengths(kit)
             for part in ("leak_low", "leak_high", "off_nmos", "off_pmos")]
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError(f"{kit.NAME}: no leakage value for {', '.join(missing)}")
    figures = {}
    for length in leakage_lengths(kit):
        tag = length_tag(length)
        low, high = values[f"leak_low_{tag}"], values[f"leak_high_{tag}"]
        if min(low, high) <= 0:
            raise CharacteriseError(f"{kit.NAME}: inverter of L {length} um draws no supply current")
        figures[f"{length:g}"] = {
            "inverter_na": 1e9 * (low + high) / 2,
            "input_low_na": 1e9 * low,
            "input_high_na": 1e9 * high,
            "nmos_off_na": 1e9 * values[f"off_nmos_{tag}"],
            "pmos_off_na": 1e9 * values[f"off_pmos_{tag}"],
        }
    return figures


# BUDGETS
UNARY_SIGMA_MAX_PCT = 0.88
OVERDRIVE_MIN_V = 0.15
SWITCH_DROP_V = 0.05
UNARY_WIDTH_FACTOR = 2          # times the kit minimum width
UNARY_DEVICES_MAX = 3
DRIFT_MAX_LSB = 0.5

CORNER_NAMES = (
    "reference_vsg", "bias_vsg", "stack_vsd",
    "top_vgs", "top_vth", "top_vdsat", "bottom_vgs", "bottom_vth", "bottom_vdsat",
    "cascode_vds", "cascode_vdsat",
    *(f"{kind}_{weight}" for weight in WEIGHTS for kind in ("current", "vth")),
    "gm_over_id", "compliance", "current_zero", "current_top", "current_top_op",
    "square_vsg_1x", "square_vsg_4x",
)


class CharacteriseError(RuntimeError):
    pass


# NGSPICE LOG
_VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.#()\[\]@]*)\s*=\s*(\S+)\s*$")
_ERROR_LINE = re.compile(r"\berror\b|aborted|timestep too small|singular matrix", re.IGNORECASE)


def parse_log(text: str, names, source: str = "ngspice log") -> dict[str, float]:
    """The named values printed as `name = value` lines, in the order asked for."""
    if not text.strip():
        raise CharacteriseError(f"{source}: the log is empty")

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if _ERROR_LINE.search(line):
            raise CharacteriseError(f"{source}, line {number}: ngspice reported {line.strip()!r}")
        match = _VALUE_LINE.match(line)
        if not match:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise CharacteriseError(f"{source}, line {number}: {name} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{source}, line {number}: {name} is {raw}")
        if name in values and values[name] != value:
            raise CharacteriseError(f"{source}, line {number}: {name} printed twice with different values")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError(f"{source}: no value printed for {', '.join(missing)}")
    return {name: values[name] for name in names}


def read_log(path: Path, names) -> dict[str, float]:
    if not path.is_file():
        raise CharacteriseError(f"ngspice log {path} does not exist")
    return parse_log(path.read_text(), names, source=str(path))


# LOCKED CORNERS AND OUTPUT RANGE
def limits(kit) -> dict:
    path = ROOT / "signoff" / f"trimdac8_{kit.NAME}.limits.toml"
    if not path.is_file():
        raise CharacteriseError(f"limits file {path} does not exist")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def corners(kit) -> dict[str, dict]:
    table = {}
    for corner in limits(kit).get("corner", []):
        table[corner["name"]] = {key: corner[key] for key in ("process", "vdd", "temp")}
    for name in (MISMATCH_CORNER, *{first for pair in CROSSINGS.values() for first in pair}):
        if name not in table:
            raise CharacteriseError(f"{kit.NAME}: corner {name!r} is not in the locked limits")
    return table


def crossing_corners(table: dict) -> dict[str, dict]:
    lowest = min(corner["vdd"] for corner in table.values())
    return {name: {"process": table[process]["process"], "vdd": lowest, "temp": table[temperature]["temp"]}
            for name, (process, temperature) in CROSSINGS.items()}


def output_range(kit) -> float:
    """Top of the output range, the compliance row's vout_max."""
    for spec in limits(kit).get("spec", []):
        if spec.get("name") == "fs_drift":
            return float(spec["at"]["vout_max"])
    raise CharacteriseError(f"{kit.NAME}: no fs_drift row with vout_max in the locked limits")


# NETLISTS
def cascode_bias(kit) -> h.Module:
    """Diode-connected PMOS that sets VBC, on the copy current I_REF / BIAS_COPY_STACKS."""
    device = kit.CASCODE_BIAS
    module = h.Module(name="cascode_bias")
    module.VDD = h.Port(direction=h.PortDir.INOUT, usage=h.Usage.POWER)
    module.VSS = h.Port(direction=h.PortDir.INOUT, usage=h.Usage.GROUND)
    module.VBC = h.Output()

    segment = pmos(kit, device.width, device.length)
    upper = module.VDD
    for index in range(device.count):
        last = index == device.count - 1
        lower = module.VBC if last else module.add(h.Signal(name=f"s{index}"))
        module.add(segment(d=lower, g=module.VBC, s=upper, b=module.VDD), name=f"mbias{index}")
        upper = lower
    return module


def _device_module(name: str, device) -> h.Module:
    module = h.Module(name=name)
    module.d, module.g, module.s, module.b = h.Inout(), h.Inout(), h.Inout(), h.Inout()
    module.m = device(d=module.d, g=module.g, s=module.s, b=module.b)
    return module


def inverter(kit, length: float) -> list[h.Module]:
    """A minimum-width inverter and its two devices on their own, for the leakage study."""
    name = leakage_cell(length)
    module = h.Module(name=name)
    module.VDD = h.Port(direction=h.PortDir.INOUT, usage=h.Usage.POWER)
    module.VSS = h.Port(direction=h.PortDir.INOUT, usage=h.Usage.GROUND)
    module.A = h.Input()
    module.Y = h.Output()
    module.mp = pmos(kit, kit.MIN_WIDTH, length)(d=module.Y, g=module.A, s=module.VDD, b=module.VDD)
    module.mn = nmos(kit, kit.MIN_WIDTH, length)(d=module.Y, g=module.A, s=module.VSS, b=module.VSS)
    return [module, _device_module(f"{name}_nmos", nmos(kit, kit.MIN_WIDTH, length)),
            _device_module(f"{name}_pmos", pmos(kit, kit.MIN_WIDTH, length))]


def length_tag(length: float) -> int:
    return round(length * 1000)


def leakage_cell(length: float) -> str:
    return f"inverter_l{length_tag(length)}"


def netlists(kit) -> dict[str, str]:
    sources = cells.build(DacConfig(kit=kit.NAME, **TRIMDAC8))
    texts = {name: export.spice_text(sources[name]) for name in map(cells.source_name, WEIGHTS)}
    texts["cascode_bias"] = export.spice_text(cascode_bias(kit))
    for length in leakage_lengths(kit):
        for module in inverter(kit, length):
            texts[module.name] = export.spice_text(module)
    return texts


def device_count(text: str) -> int:
    return sum(1 for line in text.splitlines() if line[:1] in ("x", "X", "m", "M"))


# DECKS
@dataclass(frozen=True)
class Job:
    kit: str
    name: str
    template: str
    context: dict
    names: tuple


def _environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(BENCHES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


def _common(kit, corner: dict, section: str) -> dict:
    return {
        "kit": kit.NAME,
        "temp": corner["temp"],
        "vdd": corner["vdd"],
        "iref": REFERENCE_CURRENT,
        "copy_stacks": kit.BIAS_COPY_STACKS,
        "options": kit.SPICE_OPTIONS,
        "library": kits.model_library(kit),
        "section": section,
    }


def corner_job(kit, name: str, corner: dict) -> Job:
    count = kit.UNARY_SOURCE.count
    context = _common(kit, corner, kit.MODEL_SECTIONS[corner["process"]])
    context.update(
        corner=name,
        cells=[cells.source_name(weight) for weight in WEIGHTS],
        weights=WEIGHTS,
        top="xmsrc0",
        bottom=f"xmsrc{count - 1}",
        stack_bottom_node=f"s{count - 1}",
        vdsat=kit.VDSAT_QUERY,
        probe=lambda instance, device: f"{kit.PMOS_INSTANCE[0]}.{instance}.{device}.{kit.PMOS_INSTANCE}",
        compliance_fraction=COMPLIANCE_FRACTION,
        vout_max=output_range(kit),
    )
    return Job(kit.NAME, f"corner_{name}", "corner.cir", context, CORNER_NAMES)


def leakage_job(kit, name: str, corner: dict) -> Job:
    lengths = [{"um": length, "tag": length_tag(length), "cell": leakage_cell(length)}
               for length in leakage_lengths(kit)]
    context = _common(kit, corner, kit.MODEL_SECTIONS[corner["process"]])
    context.update(process=corner["process"], lengths=lengths)
    names = tuple(f"{part}_{length['tag']}" for length in lengths
                  for part in ("leak_low", "leak_high", "off_nmos", "off_pmos"))
    return Job(kit.NAME, f"leakage_{name}", "leakage.cir", context, names)


def mismatch_jobs(kit, corner_table: dict) -> list[Job]:
    """Every weight at the mismatch corner, and the unary source at the other corners too.

    Each corner reuses the seeds of the mismatch corner, so the samples draw the same
    normalised mismatch and their sigmas differ by the corner alone.
    """
    copies = [f"{index:03d}" for index in range(1, 2 * PAIRS_PER_DECK + 1)]
    names = tuple(f"i(vd{copy})" for copy in copies)
    jobs = []
    for corner_name, corner in corner_table.items():
        weights = WEIGHTS if corner_name == MISMATCH_CORNER else (8,)
        for weight in weights:
            for deck in range(PAIRS // PAIRS_PER_DECK):
                context = _common(kit, corner, kit.MISMATCH_SECTIONS[corner["process"]])
                context.update(cell=cells.source_name(weight), copies=copies, seed=mismatch_seed(weight, deck))
                jobs.append(Job(kit.NAME, mismatch_run(corner_name, weight, deck), "mismatch.cir", context, names))
    return jobs


def mismatch_run(corner_name: str, weight: int, deck: int) -> str:
    if corner_name == MISMATCH_CORNER:
        return f"mismatch_{weight}_{deck}"
    return f"mismatch_{corner_name}_{weight}_{deck}"


def mismatch_seed(weight: int, deck: int) -> int:
    return SEED + 100 * weight + deck


def prepare(job: Job, kit, texts: dict[str, str]) -> Path:
    folder = RUNS / job.kit / job.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.log"):
        stale.unlink()

    startup = kits.pdk_root() / kit.PDK_DIR / kit.SPICE_STARTUP
    if not startup.is_file():
        raise CharacteriseError(f"ngspice start-up file of {kit.NAME} not found at {startup}")
    lines = [startup.read_text().rstrip("\n"), *kit.SPICE_INIT]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    for name, text in texts.items():
        (folder / f"{name}.spice").write_text(text)
    (folder / job.template).write_text(_environment().get_template(job.template).render(job.context))
    return folder


def run(job: Job, folder: Path, kit) -> dict[str, float]:
    environment = dict(os.environ, PDK_ROOT=str(kits.pdk_root()), PDK=kit.PDK_DIR)
    log = folder / Path(job.template).with_suffix(".log")
    try:
        completed = subprocess.run(
            ["ngspice", "-b", job.template], cwd=folder, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    log.write_text(completed.stdout)
    if completed.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {completed.returncode} on {folder / job.template}, see {log}")
    return read_log(log, job.names)


def run_all(jobs: list[Job], kit_modules: dict, texts: dict, workers: int) -> dict[tuple, dict]:
    folders = {(job.kit, job.name): prepare(job, kit_modules[job.kit], texts[job.kit]) for job in jobs}
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, job, folders[(job.kit, job.name)], kit_modules[job.kit]): job for job in jobs}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        for future in done:
            if future.exception() is not None:
                for other in futures:
                    other.cancel()
                raise future.exception()
        for future, job in futures.items():
            results[(job.kit, job.name)] = future.result()
    return results


# FIGURES
def pair_deviations(currents) -> np.ndarray:
    """(I_a - I_b) / mean of the two, for copies paired in order."""
    values = np.asarray(currents, dtype=float)
    if values.size < 2 or values.size % 2:
        raise CharacteriseError(f"{values.size} currents cannot be paired")
    if np.any(values <= 0):
        raise CharacteriseError("a copy delivers no current")
    first, second = values[0::2], values[1::2]
    return (first - second) / ((first + second) / 2)


def mismatch_figures(weight: int, decks: list) -> dict:
    deviations = np.concatenate([pair_deviations(currents) for currents in decks])
    pair_sigma = float(np.std(deviations, ddof=1))
    source_sigma = pair_sigma / math.sqrt(2)
    residuals = np.concatenate([np.asarray(currents) / np.mean(currents) - 1 for currents in decks])
    copy_sigma = float(math.sqrt(np.sum(residuals ** 2) / (residuals.size - len(decks))))
    # 95 percent interval of a sigma from n samples, normal approximation
    spread = 1.96 / math.sqrt(2 * (deviations.size - 1))
    return {
        "pairs": int(deviations.size),
        "mean_current_na": float(np.mean(np.concatenate(decks))) * 1e9,
        "pair_sigma_pct": 100 * pair_sigma,
        "source_sigma_pct": 100 * source_sigma,
        "source_sigma_interval_pct": [100 * source_sigma * (1 - spread), 100 * source_sigma * (1 + spread)],
        "copy_sigma_pct": 100 * copy_sigma,
        "lsb_sigma_pct": 100 * source_sigma * math.sqrt(weight),
    }


def corner_figures(kit, values: dict[str, float]) -> dict:
    unary = kit.UNARY_SOURCE
    overdrive_top = abs(values["top_vgs"]) - abs(values["top_vth"])
    overdrive_bottom = abs(values["bottom_vgs"]) - abs(values["bottom_vth"])
    square_overdrive = values["square_vsg_4x"] - values["square_vsg_1x"]
    if square_overdrive <= 0:
        raise CharacteriseError("gate voltage at four times the current is not above the one at the current")
    length = unary.length * unary.count
    kprime = 2 * REFERENCE_CURRENT * length / (unary.width * square_overdrive ** 2)
    currents = {weight: values[f"current_{weight}"] for weight in WEIGHTS}
    for weight, current in currents.items():
        if current <= 0:
            raise CharacteriseError(f"the source of weight {weight} delivers no current")
    ratio_error = {str(weight): 100 * (currents[weight] / currents[8] / (weight / 8) - 1)
                   for weight in WEIGHTS if weight != 8}
    return {
        "overdrive_top_v": overdrive_top,
        "overdrive_bottom_v": overdrive_bottom,
        "vth_top_v": abs(values["top_vth"]),
        "vth_bottom_v": abs(values["bottom_vth"]),
        "vdsat_top_v": abs(values["top_vdsat"]),
        "vdsat_bottom_v": abs(values["bottom_vdsat"]),
        "reference_vsg_v": values["reference_vsg"],
        "stack_vsd_v": values["stack_vsd"],
        "stack_margin_v": values["stack_vsd"] - abs(values["top_vdsat"]),
        "bias_vsg_v": values["bias_vsg"],
        "cascode_vsd_v": abs(values["cascode_vds"]),
        "cascode_vdsat_v": abs(values["cascode_vdsat"]),
        "gm_over_id": values["gm_over_id"],
        "compliance_v": values["compliance"],
        "current_zero_na": values["current_zero"] * 1e9,
        "current_top_na": values["current_top"] * 1e9,
        "current_top_op_na": values["current_top_op"] * 1e9,
        "drift_lsb": drift_lsb(values["current_zero"], values["current_top"]),
        "square_law_overdrive_v": square_overdrive,
        "kprime_over_n_ua": kprime * 1e6,
        "current_na": {str(weight): currents[weight] * 1e9 for weight in WEIGHTS},
        "vth_v": {str(weight): abs(values[f"vth_{weight}"]) for weight in WEIGHTS},
        "ratio": {str(weight): currents[weight] / currents[8] for weight in WEIGHTS if weight != 8},
        "ratio_error_pct": ratio_error,
        "worst_ratio_error_pct": worst_ratio_error(ratio_error),
    }


def drift_lsb(current_zero: float, current_top: float) -> float:
    """Loss of the unary source's current from 0 V to the top of the output range, scaled to full scale.

    Every cell of the array loses the same share, so this is the full-scale drift of the fs_drift row.
    """
    if current_zero <= 0 or current_top <= 0:
        raise CharacteriseError("the unary source delivers no current in the compliance sweep")
    return (current_zero - current_top) / current_zero * FULL_SCALE_LSB


def least_overdrive(corner: dict) -> float:
    return min(corner["overdrive_top_v"], corner["overdrive_bottom_v"])


def worst_ratio_error(errors: dict) -> float:
    """The binary ratio error of largest magnitude, with its sign."""
    return max(errors.values(), key=abs)


def _row(name: str, value: float, unit: str, minimum=None, maximum=None) -> dict:
    met = (minimum is None or value >= minimum) and (maximum is None or value <= maximum)
    row = {"figure": name, "value": value, "unit": unit}
    if minimum is not None:
        row["min"] = minimum
    if maximum is not None:
        row["max"] = maximum
    row["met"] = met
    return row


def budget(kit, geometry: dict, mismatch: dict, corner_table: dict, vout_max: float, unary_devices: int) -> list:
    for name in HEADROOM_CORNERS:
        if name not in corner_table:
            raise CharacteriseError(f"{kit.NAME}: no figures for corner {name}")
    if "8" not in mismatch:
        raise CharacteriseError(f"{kit.NAME}: no mismatch figures for the unary source")
    widths = [entry["source"]["width_um"] for entry in geometry.values()]
    for name in MISMATCH_CORNERS:
        if "unary_sigma_pct" not in corner_table.get(name, {}):
            raise CharacteriseError(f"{kit.NAME}: no unary mismatch figure at corner {name}")
    worst = max(MISMATCH_CORNERS, key=lambda name: corner_table[name]["unary_sigma_pct"])
    rows = [_row("unary_sigma", corner_table[worst]["unary_sigma_pct"], "%", maximum=UNARY_SIGMA_MAX_PCT)
            | {"corner": worst}]
    for name in HEADROOM_CORNERS:
        rows.append(_row(f"{name}_overdrive", least_overdrive(corner_table[name]), "V", minimum=OVERDRIVE_MIN_V))
        rows.append(_row(f"{name}_compliance", corner_table[name]["compliance_v"], "V",
                         minimum=round(vout_max + SWITCH_DROP_V, 6)))
        rows.append(_row(f"{name}_drift", corner_table[name]["drift_lsb"], "LSB", maximum=DRIFT_MAX_LSB))
    return rows + [
        _row("unary_width", geometry["8"]["source"]["width_um"], "um",
             minimum=round(UNARY_WIDTH_FACTOR * kit.MIN_WIDTH, 6)),
        _row("narrowest_source_width", min(widths), "um", minimum=kit.MIN_SOURCE_WIDTH),
        _row("unary_devices", unary_devices, "", maximum=UNARY_DEVICES_MAX),
    ]


def _device(device) -> dict:
    return {"width_um": device.width, "length_um": device.length, "segments": device.count}


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.{DIGITS}g}")
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [_rounded(item) for item in value]
    return value


def assemble(kit, corner_table: dict, results: dict, texts: dict) -> dict:
    geometry = {}
    for weight in WEIGHTS:
        shape = source_geometry(kit, weight, TRIMDAC8["unit_current"])
        geometry[str(weight)] = {"source": _device(shape.source), "cascode": _device(shape.cascode),
                                 "first_length_um": shape.first_length}

    mismatch = {}
    decks = PAIRS // PAIRS_PER_DECK
    for weight in WEIGHTS:
        currents = [list(results[(kit.NAME, mismatch_run(MISMATCH_CORNER, weight, deck))].values())
                    for deck in range(decks)]
        mismatch[str(weight)] = mismatch_figures(weight, currents)
    unary_by_corner = {}
    for name in corner_table:
        currents = [list(results[(kit.NAME, mismatch_run(name, 8, deck))].values()) for deck in range(decks)]
        unary_by_corner[name] = mismatch_figures(8, currents)

    figures = {}
    for name, corner in corner_table.items():
        figures[name] = {**corner, **corner_figures(kit, results[(kit.NAME, f"corner_{name}")])}
    for name in figures:
        figures[name]["unary_sigma_pct"] = unary_by_corner[name]["source_sigma_pct"]
    crossings = {}
    for name, corner in crossing_corners(corner_table).items():
        crossings[name] = {**corner, **corner_figures(kit, results[(kit.NAME, f"corner_{name}")])}

    vout_max = output_range(kit)
    unary_devices = device_count(texts[cells.source_name(8)])
    return _rounded({
        "generated": f"Generated by `{COMMAND}` (make characterise). Do not edit.",
        "kit": kit.NAME,
        "model_library": kit.MODEL_LIBRARY,
        "reference_current_na": REFERENCE_CURRENT * 1e9,
        "geometry": geometry,
        "cascode_bias": _device(kit.CASCODE_BIAS),
        "unary_devices": unary_devices,
        "mismatch": {
            "corner": MISMATCH_CORNER,
            "section": kit.MISMATCH_SECTIONS[corner_table[MISMATCH_CORNER]["process"]],
            "seeds": {str(weight): [mismatch_seed(weight, deck) for deck in range(decks)] for weight in WEIGHTS},
            "weights": mismatch,
            "unary_by_corner": unary_by_corner,
        },
        "corners": figures,
        "crossings": crossings,
        "output_range_v": vout_max,
        "budget": budget(kit, geometry, mismatch, {**figures, **crossings}, vout_max, unary_devices),
    })


def leakage_report(kit, corner_table: dict, results: dict) -> dict:
    corners_run = leakage_corners(corner_table)
    return _rounded({
        "generated": f"Generated by `{COMMAND}` (make characterise). Do not edit.",
        "kit": kit.NAME,
        "width_um": kit.MIN_WIDTH,
        "corners": {name: {**corner, "lengths": leakage_figures(kit, results[(kit.NAME, f"leakage_{name}")])}
                    for name, corner in corners_run.items()},
    })


# REPORT
def summary(data: dict) -> str:
    lines = [f"== {data['kit']}"]
    for weight, figures in data["mismatch"]["weights"].items():
        lines.append(f"weight {weight}: sigma {figures['source_sigma_pct']:.3f} % of a source, "
                     f"{figures['pair_sigma_pct']:.3f} % of a pair, {figures['lsb_sigma_pct']:.3f} % of one LSB")
    for name, figures in data["mismatch"]["unary_by_corner"].items():
        lines.append(f"{name}: unary sigma {figures['source_sigma_pct']:.3f} % of a source")
    for name, corner in {**data["corners"], **data["crossings"]}.items():
        ratios = ", ".join(f"{weight}/8 {error:+.2f} %" for weight, error in corner["ratio_error_pct"].items())
        lines.append(f"{name}: overdrive {corner['overdrive_top_v']:.3f} V top, {corner['overdrive_bottom_v']:.3f} V "
                     f"bottom, compliance {corner['compliance_v']:.3f} V, drift {corner['drift_lsb']:.3f} LSB, "
                     f"ratio errors {ratios}")
    for row in data["budget"]:
        bound = " ".join(f"{key} {row[key]}" for key in ("min", "max") if key in row)
        verdict = "met" if row["met"] else "MISSED"
        lines.append(f"budget {row['figure']}: {row['value']} {row['unit']} ({bound}) {verdict}")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m checkercell.characterise")
    parser.add_argument("--kit", action="append", help="kit name, repeat for more (default: both)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs, at most {MAX_JOBS}")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be between 1 and {MAX_JOBS}")

    start = time.monotonic()
    try:
        kit_modules = {name: kits.load(name) for name in (args.kit or kits.KITS)}
        corner_tables = {name: corners(kit) for name, kit in kit_modules.items()}
        texts = {name: netlists(kit) for name, kit in kit_modules.items()}

        jobs = []
        for name, kit in kit_modules.items():
            table = corner_tables[name]
            every_corner = {**table, **crossing_corners(table)}
            jobs += [corner_job(kit, corner, every_corner[corner]) for corner in every_corner]
            jobs += mismatch_jobs(kit, table)
            jobs += [leakage_job(kit, name, corner) for name, corner in leakage_corners(table).items()]
        results = run_all(jobs, kit_modules, texts, args.jobs)

        RESULTS.mkdir(parents=True, exist_ok=True)
        for name, kit in kit_modules.items():
            data = assemble(kit, corner_tables[name], results, texts[name])
            path = RESULTS / f"unit_source_{name}.json"
            path.write_text(json.dumps(data, indent=2) + "\n")
            print(summary(data))
            print(f"results {path.relative_to(ROOT)}")

            leakage = leakage_report(kit, corner_tables[name], results)
            path = RESULTS / f"inverter_leakage_{name}.json"
            path.write_text(json.dumps(leakage, indent=2) + "\n")
            print(f"results {path.relative_to(ROOT)}")
    except (CharacteriseError, kits.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{len(jobs)} ngspice runs in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
