"""Runs of the real-number converter model in Icarus."""

import os
import subprocess
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from . import spectrum, spice

SOURCES = [spice.ROOT / "model" / "hurla_model_pkg.sv", spice.ROOT / "model" / "hurla_asdm_model.sv",
           spice.ROOT / "model" / "hurla_ring_model.sv",
           spice.ROOT / "rtl" / "hurla_readout.sv", spice.ROOT / "benches" / "hurla_model_tb.sv"]
SAMPLE_HZ = 100e6
BAND_HZ = 2e6
INPUT_STEP = 1e-9

# -6 dBFS of the +-0.5 V full scale, 9 whole cycles near 200 kHz in 4550 samples
AMPLITUDE = 0.25
TONE_HZ = 200e3
RECORD = 4550
SETTLE_SAMPLES = 100


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parameters:
    vdd: float
    tau: float
    input_weight: float
    feedback_weight: float
    trip_up: float
    trip_down: float
    delay_fall: float
    delay_rise: float
    fbp_high: float
    fbp_low: float
    fbn_high: float
    fbn_low: float
    comparator_noise: float
    reference_noise: float
    reference_corner: float
    f1_p: float
    f2_p: float
    rise_p: float
    fall_p: float
    noise_p: float
    f1_n: float
    f2_n: float
    rise_n: float
    fall_n: float
    noise_n: float

    def with_hysteresis(self, scale):
        """The same loop with both trip points scaled about their middle."""
        middle = (self.trip_up + self.trip_down) / 2
        half = (self.trip_up - self.trip_down) / 2 * scale
        return replace(self, trip_up=middle + half, trip_down=middle - half)

    def report(self):
        return ", ".join(f"{key} {value:.4g}" for key, value in asdict(self).items())


def build(folder):
    """Compile the model bench into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "hurla_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(spice.ROOT / "benches"), "-o", str(program)]
                            + [str(s) for s in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not program.exists():
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return program


def run(program, parameters, folder, level=0.0, amplitude=0.0, tone=0.0, samples=RECORD,
        settle=SETTLE_SAMPLES, seed=1, stage0_delays=(0.0, 0.0), pwm=None):
    """One model run: dout of each valid sample after settle, and the ring and ASDM means.
    stage0_delays makes stage 0 of ring P and of ring N late at the readout, in s. pwm names
    a file of PWM edges (write_edges) that drive the rings in place of the ASDM model."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    dout = folder / "dout.txt"
    arguments = [f"+{key}={value:.9g}" for key, value in asdict(parameters).items()]
    arguments += [f"+level={level:.9g}", f"+amplitude={amplitude:.9g}", f"+tone={tone:.9g}",
                  f"+input_step={INPUT_STEP:g}", f"+seed={seed}", f"+settle={settle}",
                  f"+samples={samples}", f"+dout={dout}",
                  f"+stage0_delay_p={stage0_delays[0]:.6e}", f"+stage0_delay_n={stage0_delays[1]:.6e}"]
    if pwm is not None:
        arguments.append(f"+pwm={Path(pwm).resolve()}")
    log_path = folder / "model.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(program)] + arguments, cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    spice.CPU.add(usage.ru_utime)
    output = log_path.read_text(errors="replace")
    means = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("ring_p_hz", "ring_n_hz", "asdm_hz"):
            means[fields[0]] = float(fields[1])
    if os.waitstatus_to_exitcode(status) != 0 or len(means) != 3 or "FATAL" in output:
        raise ModelError(f"model run failed, see {log_path}")
    values = np.loadtxt(dout, ndmin=1)
    if len(values) != samples:
        raise ModelError(f"model wrote {len(values)} samples, not {samples}")
    return values, means


def write_edges(path, pwmp, pwmn):
    """The bench's PWM file: pwmp's and pwmn's edges, each a (time in s, level) pair, in time order."""
    edges = [(time, 0, level) for time, level in pwmp] + [(time, 1, level) for time, level in pwmn]
    edges.sort()
    with open(path, "w") as out:
        for time, side, level in edges:
            out.write(f"{time * 1e9:.6f} {side} {int(level)}\n")
    return path


def sndr(program, parameters, folder, seed=1):
    """SNDR in 2 MHz of the -6 dBFS tone, and the model's ASDM frequency."""
    cycles, tone = spectrum.coherent_tone(TONE_HZ, SAMPLE_HZ, RECORD)
    values, means = run(program, parameters, folder, amplitude=AMPLITUDE, tone=tone, seed=seed)
    return spectrum.sndr_db(values, SAMPLE_HZ, cycles, BAND_HZ), means["asdm_hz"]


def pooled_sndr(program, parameters, folder, seeds, stage0_delays=(0.0, 0.0)):
    """SNDR of the tone from one record for each noise seed, pooled in power, and the
    model's ASDM frequency in each record."""
    cycles, tone = spectrum.coherent_tone(TONE_HZ, SAMPLE_HZ, RECORD)
    records, frequencies = [], []
    for seed in seeds:
        values, means = run(program, parameters, Path(folder) / f"seed_{seed}", amplitude=AMPLITUDE, tone=tone,
                            seed=seed, stage0_delays=stage0_delays)
        records.append(values)
        frequencies.append(means["asdm_hz"])
    return spectrum.pooled_sndr_db(records, SAMPLE_HZ, cycles, BAND_HZ), frequencies


def workers():
    """Model runs at once: the cores signoff leaves this bench, at most three."""
    return max(1, min(3, int(os.environ.get("HURLA_WORKERS", "3"))))
