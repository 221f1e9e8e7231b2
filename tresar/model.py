"""Runner of the real-number model: the sequencer RTL and model/sar_analog.sv under Icarus."""

import math
import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "rtl" / "sar_sequencer.sv", ROOT / "model" / "sar_analog.sv", ROOT / "model" / "tresar_model.sv")
TOP = "tresar_model"
IMAGE = "tresar_model.vvp"

STEPS = (224, 126, 71, 40, 22, 13, 7, 4, 2, 1, 1)
GROUPS = len(STEPS)
DECISIONS = GROUPS + 1
CLOCK_PERIOD = 31.25e-9
CONVERSION_PERIOD = 16 * CLOCK_PERIOD

# Latch edge of decision k after the sampling instant: the falling clock edge (k - 1/2) periods later
LATCH_DELAYS = (np.arange(DECISIONS) + 0.5) * CLOCK_PERIOD
WORD_BITS = 13
OFFSET_BITS = 11
SEED_STREAMS = ("seed_mismatch", "seed_sampling", "seed_comparator", "seed_metastable")
WHOLE_NUMBERS = ("units_p", "units_n", "dummy_units")


class ModelError(RuntimeError):
    """The simulator failed or left a record that cannot be trusted."""


@dataclass(frozen=True)
class ModelParameters:
    """Block figures at one corner. The defaults give an ideal converter but for kT/C noise at 27 C.

    Groups are listed as ctl1 to ctl11. Tables are x and y columns of equal length with x rising."""

    vref: float = 1.5                   # V
    vcm: float = 0.75                   # V
    temperature: float = 300.15         # K
    units_p: tuple = STEPS
    units_n: tuple = STEPS
    dummy_units: int = 1
    unit_cap: float = 9.2e-15           # F
    unit_sigma: float = 0.0             # relative, one unit
    seed: int = 1
    parasitic_cap: float = 0.0          # F, top plate of one side
    comparator_offset: float = 0.0      # V at the comparator input
    comparator_noise: float = 0.0       # V rms at the comparator input
    charge_vd: tuple = (0.0,)           # V, held differential input
    charge_error: tuple = (0.0,)        # V, differential
    hold_v: tuple = (0.0,)              # V, one side's input
    hold_step: tuple = (0.0,)           # V
    track_v: tuple = (0.0,)             # V, one side's input
    track_tau: tuple = (0.0,)           # s
    decide_cm: tuple = (0.0,)           # V, comparator input common mode
    decide_t0: tuple = (0.0,)           # s, at decide_overdrive
    decide_tau: tuple = (0.0,)          # s
    decide_overdrive: float = 1.46e-3   # V
    decide_window: float = 15.5e-9      # s
    residue: tuple = (0.0,) * GROUPS    # unsettled fraction of each group's step at the next latch edge
    feedthrough: float = 0.0            # differential top-plate movement over the input's, switches open
    reference_error: tuple = (0.0,) * DECISIONS   # V, vref seen by the DAC less nominal, at each latch edge

    def check(self):
        for name in ("units_p", "units_n", "residue"):
            if len(getattr(self, name)) != GROUPS:
                raise ValueError(f"{name} needs {GROUPS} values, one for each of ctl1 to ctl11")
        if len(self.reference_error) != DECISIONS:
            raise ValueError(f"reference_error needs {DECISIONS} values, one for each decision")
        for name in ("units_p", "units_n"):
            if any(int(u) != u or u < 1 for u in getattr(self, name)):
                raise ValueError(f"{name} must hold whole unit counts of at least 1")
        if int(self.dummy_units) != self.dummy_units or self.dummy_units < 0:
            raise ValueError("dummy_units must be a whole count")
        if int(self.seed) != self.seed or self.seed < 0:
            raise ValueError("seed must be a whole number, not negative")
        if self.unit_cap <= 0 or self.parasitic_cap < 0 or self.temperature < 0:
            raise ValueError("unit_cap must be positive, parasitic_cap and temperature not negative")
        for x_name, y_names in (("charge_vd", ("charge_error",)), ("hold_v", ("hold_step",)),
                                ("track_v", ("track_tau",)), ("decide_cm", ("decide_t0", "decide_tau"))):
            x = np.asarray(getattr(self, x_name), dtype=float)
            if x.ndim != 1 or not 1 <= len(x) <= 256:
                raise ValueError(f"{x_name} needs 1 to 256 points")
            if np.any(np.diff(x) <= 0):
                raise ValueError(f"{x_name} must rise")
            for y_name in y_names:
                if len(getattr(self, y_name)) != len(x):
                    raise ValueError(f"{y_name} has {len(getattr(self, y_name))} points and {x_name} {len(x)}")
        values = [getattr(self, name) for name in self.__dataclass_fields__]
        if not all(np.all(np.isfinite(np.asarray(v, dtype=float))) for v in values):
            raise ValueError("every parameter must be finite")

    def file_text(self):
        """The parameter file that model/sar_analog.sv reads, one name, count and values a line."""
        self.check()
        lines = []
        for name in self.__dataclass_fields__:
            if name == "seed":
                continue
            value = getattr(self, name)
            values = value if isinstance(value, (tuple, list, np.ndarray)) else (value,)
            text = (str(int(v)) if name in WHOLE_NUMBERS else repr(float(v)) for v in values)
            lines.append(f"{name} {len(values)} " + " ".join(text))
        for name, value in zip(SEED_STREAMS, stream_seeds(self.seed)):
            lines.append(f"{name} 1 {value}")
        return "\n".join(lines) + "\n"


def stream_seeds(seed):
    """One seed for each random stream of the model, scrambled so that nearby seeds give unrelated streams.

    $dist_normal steps a plain 32-bit linear congruential generator, and seeds one apart would start it on
    closely related sequences."""
    words = np.random.SeedSequence(int(seed)).generate_state(len(SEED_STREAMS))
    return [int(word) & 0x7FFF_FFFF for word in words]


# Stimuli
# Each gives the differential input at every sampling instant and its slope there, in V and V/s, and its
# movement from there to each latch edge (one row a conversion, one column a decision). Conversion n is
# sampled at n CONVERSION_PERIOD.

@dataclass(frozen=True)
class Ramp:
    start: float
    stop: float
    count: int

    def samples(self):
        if self.count < 2:
            raise ValueError("a ramp needs at least 2 conversions")
        vd = np.linspace(self.start, self.stop, self.count)
        return vd, np.full(self.count, self.slope)

    @property
    def slope(self):
        return (self.stop - self.start) / ((self.count - 1) * CONVERSION_PERIOD)

    def moves(self):
        return np.tile(self.slope * LATCH_DELAYS, (self.count, 1))

    linear = True


@dataclass(frozen=True)
class Tone:
    """amplitude sin(2 pi f t + phase) with f = cycles / (count CONVERSION_PERIOD), t from the first sampling
    instant."""

    amplitude: float
    cycles: float
    count: int
    phase: float = 0.0

    @property
    def frequency(self):
        return self.cycles / (self.count * CONVERSION_PERIOD)

    def at(self, times):
        return self.amplitude * np.sin(2 * math.pi * self.frequency * np.asarray(times) + self.phase)

    def sampling_times(self):
        return np.arange(self.count) * CONVERSION_PERIOD

    def samples(self):
        times = self.sampling_times()
        slope = 2 * math.pi * self.frequency * self.amplitude * np.cos(2 * math.pi * self.frequency * times
                                                                       + self.phase)
        return self.at(times), slope

    def moves(self):
        times = self.sampling_times()[:, None]
        return self.at(times + LATCH_DELAYS[None, :]) - self.at(times)

    linear = False


@dataclass(frozen=True)
class Levels:
    values: tuple

    def samples(self):
        vd = np.asarray(self.values, dtype=float)
        return vd, np.zeros_like(vd)

    def moves(self):
        return np.zeros((len(self.values), DECISIONS))

    linear = True


@dataclass
class ModelRecord:
    vd: np.ndarray
    raw: np.ndarray
    dout: np.ndarray
    group_cap_p: np.ndarray
    group_cap_n: np.ndarray
    dummy_cap_p: float
    dummy_cap_n: float
    total_p: float
    total_n: float
    metastable: int
    folder: Path = field(default=None)


def compile_model(folder):
    """Compile once per folder; later runs there reuse the image while no source is newer."""
    folder = Path(folder)
    image = folder / IMAGE
    if image.exists() and image.stat().st_mtime >= max(source.stat().st_mtime for source in SOURCES):
        return image
    partial = folder / f"{IMAGE}.{os.getpid()}"
    try:
        result = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(partial)] + [str(s) for s in SOURCES],
                                capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"iverilog cannot run: {error}") from error
    if result.returncode != 0:
        raise ModelError(f"iverilog failed ({result.returncode}):\n{result.stderr.strip()}")
    os.replace(partial, image)
    return image


def check_words(words, offset_word):
    if len(words) != 12:
        raise ValueError(f"{len(words)} trim words, expected W1 to W12")
    for k, word in enumerate(words, start=1):
        if int(word) != word or not 0 <= word < 2**WORD_BITS:
            raise ValueError(f"W{k} = {word} does not fit an unsigned Q9.4 word")
    if int(offset_word) != offset_word or not -(2 ** (OFFSET_BITS - 1)) <= offset_word < 2 ** (OFFSET_BITS - 1):
        raise ValueError(f"offset word {offset_word} does not fit a signed Q6.4 word")


def run_model(params, stimulus, words, offset_word, folder):
    """Convert the stimulus with the sequencer RTL and the analog model. Returns a ModelRecord.

    folder holds one run at a time, and keeps the compiled model for the runs that follow there."""
    check_words(words, offset_word)
    vd, slope = stimulus.samples()
    moves = np.asarray(stimulus.moves(), dtype=float)
    if len(vd) < 1:
        raise ValueError("the stimulus holds no conversion")
    if moves.shape != (len(vd), DECISIONS):
        raise ValueError(f"the stimulus gives movements of shape {moves.shape} for {len(vd)} conversions")

    # a stimulus that moves along its slope leaves its movements to the model
    linear = getattr(stimulus, "linear", False)
    if linear and not np.allclose(moves, slope[:, None] * LATCH_DELAYS[None, :], rtol=1e-12, atol=1e-15):
        raise ValueError("a stimulus marked linear moves off its slope")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / "parameters.txt"
    words_file = folder / "words.txt"
    stimulus_file = folder / "stimulus.txt"
    record_file = folder / "record.txt"
    parameter_file.write_text(params.file_text())
    words_file.write_text(" ".join(str(int(w)) for w in words) + f" {int(offset_word)}\n")
    with open(stimulus_file, "w") as handle:
        handle.write(f"conversions {len(vd)} movements {0 if linear else DECISIONS}\n")
        np.savetxt(handle, np.column_stack([vd, slope] if linear else [vd, slope, moves]), fmt="%.17e")
    record_file.unlink(missing_ok=True)

    image = compile_model(folder)
    command = ["vvp", "-n", str(image), f"+parameters={parameter_file}", f"+words={words_file}",
               f"+stimulus={stimulus_file}", f"+record={record_file}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise ModelError(f"vvp cannot run: {error}") from error
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"vvp exited with {result.returncode}:\n{(result.stdout + result.stderr).strip()[-2000:]}")

    record = read_record(record_file)
    if len(record.vd) != len(vd):
        raise ModelError(f"{record_file} holds {len(record.vd)} conversions, the stimulus {len(vd)}")
    if not np.allclose(record.vd, vd, rtol=0, atol=1e-9):
        raise ModelError(f"{record_file} does not list the inputs of the stimulus in order")
    record.folder = folder
    return record


def read_record(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} was not written")
    lines = path.read_text().splitlines()
    header = {}
    position = 0

    def fail(reason):
        raise ModelError(f"{path}, line {position + 1}: {reason}")

    def numbers(fields):
        try:
            return [float(f) for f in fields]
        except ValueError:
            fail("a value is not a number")

    for name, size in (("group_cap_p", GROUPS), ("group_cap_n", GROUPS), ("dummy_cap_p", 1), ("dummy_cap_n", 1),
                       ("total_p", 1), ("total_n", 1), ("conversions", 1)):
        if position >= len(lines):
            fail(f"the file ends before {name}")
        fields = lines[position].split()
        if not fields or fields[0] != name or len(fields) != size + 1:
            fail(f"expected {name} with {size} values")
        header[name] = numbers(fields[1:])
        position += 1

    count = int(header["conversions"][0])
    body = lines[position:position + count]
    if len(body) < count:
        position = len(lines)
        fail(f"{len(body)} of {count} conversions")
    vd = np.empty(count)
    raw = np.empty(count, dtype=int)
    dout = np.empty(count, dtype=int)
    for index, line in enumerate(body):
        fields = line.split()
        if len(fields) != 3 or len(fields[1]) != 12 or len(fields[2]) != 10:
            fail(f"conversion {index} is garbled: {line!r}")
        if set(fields[1] + fields[2]) - {"0", "1"}:
            fail(f"conversion {index} has unknown bits: raw {fields[1]}, dout {fields[2]}")
        vd[index] = numbers(fields[:1])[0]
        raw[index] = int(fields[1], 2)
        dout[index] = int(fields[2], 2)
        position += 1

    tail = lines[position:]
    if len(tail) != 2 or tail[1] != "end" or not tail[0].startswith("metastable "):
        fail("expected the metastable count and end after the conversions")
    try:
        metastable = int(tail[0].split()[1])
    except (IndexError, ValueError):
        fail("the metastable count is garbled")

    return ModelRecord(vd=vd, raw=raw, dout=dout,
                       group_cap_p=np.array(header["group_cap_p"]), group_cap_n=np.array(header["group_cap_n"]),
                       dummy_cap_p=header["dummy_cap_p"][0], dummy_cap_n=header["dummy_cap_n"][0],
                       total_p=header["total_p"][0], total_n=header["total_n"][0], metastable=metastable)
