# ==============================================================================
# model.py  Error and noise model of the 9-bit pipeline
# ==============================================================================
"""Behavioural model of the 2.5 + 2.5 + 2.5 + 3-bit pipeline, its SNDR, DNL and INL.

Stage k samples its input v, decides a code D from six comparators at (2j - 5) Vref / 8 and
passes on the residue 4 v - D Vref; stage four is a 3-bit flash at (j - 3) Vref / 4. The output
code is 64 D1 + 16 D2 + 4 D3 + D4, with D1 to D3 counted 0 to 6 and D4 0 to 7.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field, replace

import numpy as np

from crossboost import residue

FS = 5e6                 # conversion rate, Hz
RECORD = 4096            # points of the coherent record
BACKOFF_DB = 1.0         # sine amplitude below full scale
CYCLES_MAIN = 821        # 1.0022 MHz, prime, so every code is visited
CYCLES_NYQUIST = 1973    # 2.4084 MHz
STAGE_GAIN = 4
BITS = 9
CODES = 2 ** BITS
BETA = 0.22              # feedback factor Cu / (4 Cu + Cp) of the flip-around MDAC
SEED = 7
PER_CODE = 1024          # ramp samples an LSB for DNL and INL


class ModelError(ValueError):
    """Parameters that no working stage could have."""


# ------------------------------------------------------------------------------
# Stage parameters
# ------------------------------------------------------------------------------
@dataclass
class Amplifier:
    """Static transfer and settling of the residue amplifier in the hold phase.

    input_v is the differential summing-node voltage that holds the output at output_v
    (the incremental-gain curve); tau and slew are the linear time constant and slew rate,
    and settle_s the time from the DAC enable to the read.
    """
    output_v: np.ndarray = None
    input_v: np.ndarray = None
    beta: float = BETA
    tau_s: float = 0.0
    slew_v_per_s: float = math.inf
    settle_s: float = math.inf

    def static(self, ideal):
        """Output that satisfies out + vx(out) / beta = ideal, the flip-around MDAC's charge balance."""
        ideal = np.asarray(ideal, dtype=float)
        if self.output_v is None:
            return ideal.copy()
        grid = np.linspace(-1.2, 1.2, 2401)
        error = np.interp(grid, self.output_v, self.input_v) / self.beta
        slope_low = (self.input_v[1] - self.input_v[0]) / (self.output_v[1] - self.output_v[0])
        slope_high = (self.input_v[-1] - self.input_v[-2]) / (self.output_v[-1] - self.output_v[-2])
        below, above = grid < self.output_v[0], grid > self.output_v[-1]
        error[below] = (self.input_v[0] + slope_low * (grid[below] - self.output_v[0])) / self.beta
        error[above] = (self.input_v[-1] + slope_high * (grid[above] - self.output_v[-1])) / self.beta
        balance = grid + error
        if np.any(np.diff(balance) <= 0):
            raise ModelError("the amplifier's curve leaves the charge balance without a single solution")
        return np.interp(ideal, balance, grid)

    def settled(self, final):
        """Output at the read after slewing and linear settling from the reset level 0."""
        final = np.asarray(final, dtype=float)
        if self.tau_s <= 0 or math.isinf(self.settle_s):
            return final
        if math.isinf(self.slew_v_per_s):
            return final * (1 - np.exp(-self.settle_s / self.tau_s))
        step = np.abs(final)
        knee = self.slew_v_per_s * self.tau_s
        slewing = np.where(step > knee, (step - knee) / self.slew_v_per_s, 0.0)
        left = np.where(step > knee, knee, step)
        remaining = left * np.exp(-np.maximum(self.settle_s - slewing, 0.0) / self.tau_s)
        return final - np.sign(final) * remaining


@dataclass
class Stage:
    """One pipeline stage: comparators, sampling, residue amplifier and injection."""
    vref: float
    flash: bool = False
    offsets_v: np.ndarray = None
    noise_v: float = 0.0
    amplifier: Amplifier = field(default_factory=Amplifier)
    gain_error: float = 0.0
    level_error_v: np.ndarray = field(default_factory=lambda: np.zeros(7))
    mdac_delay: tuple = None
    comparator_delay: tuple = None

    def thresholds(self):
        if self.flash:
            return np.array([(j - 3) / 4 for j in range(7)]) * self.vref
        return np.array(residue.thresholds(self.vref))

    def decide(self, v):
        """Thermometer bits, one column a comparator."""
        offsets = np.zeros(len(self.thresholds())) if self.offsets_v is None else self.offsets_v
        return np.asarray(v, dtype=float)[:, None] > (self.thresholds() + offsets)[None, :]

    def code(self, bits):
        """D from -3 to +3: ones in the thermometer code less 3."""
        return bits.sum(axis=1) - 3

    def residue(self, v, code, vref=None):
        """Residue at the read: the amplifier's charge balance on 4 v - D Vref, settled to the read,
        plus a relative error of the output and an offset of each code's DAC level.

        The fitted terms come from held conversions read at the very instant that settled() is
        computed for, so they already hold whatever settling leaves and are not settled again.
        """
        vref = self.vref if vref is None else np.asarray(vref, dtype=float)
        code = np.asarray(code)
        ideal = STAGE_GAIN * np.asarray(v, dtype=float) - code * vref
        settled = self.amplifier.settled(self.amplifier.static(ideal))
        return settled + self.gain_error * ideal + self.level_error_v[code + 3]


def delayed(signal, times, delay):
    """Samples of signal(t) at each time plus the delay that the input at that time gives."""
    if delay is None:
        return signal(times)
    levels, seconds = delay
    return signal(times + np.interp(signal(times), levels, seconds))


# ------------------------------------------------------------------------------
# Pipeline
# ------------------------------------------------------------------------------
@dataclass
class Pipeline:
    stages: list
    seed: int = SEED

    def convert(self, signal, times, noise=True):
        """Codes and each stage's thermometer bits for a signal function sampled at times.

        Stage one samples through its input switch, whose delay moves with level, and its
        comparators sample with their own skew; the later stages sample held residues.
        """
        rng = np.random.default_rng(self.seed)
        first = self.stages[0]
        v = delayed(signal, times, first.mdac_delay)
        compared = delayed(signal, times, first.comparator_delay)
        bits_all, codes = [], []
        for number, stage in enumerate(self.stages):
            if noise and stage.noise_v > 0:
                v = v + rng.normal(0.0, stage.noise_v, size=v.shape)

            # A later stage's MDAC and comparators sample one held residue, so both decide and
            # amplify on the noisy value. Stage one's comparators sample the pin through their own
            # switches, apart from the MDAC's kT/C and the amplifier's noise.
            if number > 0:
                compared = v
            bits = stage.decide(compared)
            bits_all.append(bits)
            if stage.flash:
                codes.append(bits.sum(axis=1))
                break

            code = stage.code(bits)
            codes.append(code + 3)
            v = stage.residue(v, code)
        return digital(codes), bits_all

    def convert_samples(self, values, noise=True):
        values = np.asarray(values, dtype=float)
        index = np.arange(len(values), dtype=float)
        return self.convert(lambda t: np.interp(t, index, values), index, noise)


def digital(codes):
    """Output code 64 D1 + 16 D2 + 4 D3 + D4."""
    weights = [64, 16, 4, 1]
    if len(codes) != len(weights):
        raise ModelError(f"{len(codes)} stage codes, the pipeline has {len(weights)}")
    return sum(weight * np.asarray(code) for weight, code in zip(weights, codes))


def ideal(vref=0.5):
    """The pipeline with ideal stages."""
    return Pipeline([Stage(vref), Stage(vref), Stage(vref), Stage(vref, flash=True)])


def scaled(first, seed=SEED):
    """Stages two and three as copies of stage one with half its capacitance, and the flash.

    Half the capacitance gives sqrt(2) more kT/C and amplifier noise. The later stages sample a
    held residue, so they have no input delay. The flash's seven comparators get a spread
    equal to that of stage one's six.
    """
    later = replace(first, noise_v=first.noise_v * math.sqrt(2), mdac_delay=None, comparator_delay=None)
    spread = 0.0 if first.offsets_v is None else float(np.sqrt(np.mean(np.square(first.offsets_v))))
    flash_offsets = np.random.default_rng(seed).normal(0.0, spread, size=7)
    flash = Stage(first.vref, flash=True, offsets_v=flash_offsets, noise_v=later.noise_v)
    return Pipeline([first, later, replace(later), flash], seed=seed)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def sine(vref, cycles, record=RECORD, backoff_db=BACKOFF_DB):
    """A coherent sine of the given cycles in the record, backoff_db below full scale."""
    amplitude = vref * 10 ** (-backoff_db / 20)
    frequency = cycles * FS / record
    return (lambda t: amplitude * np.sin(2 * math.pi * frequency * t)), np.arange(record) / FS, frequency


def spectrum(codes):
    """Power of each bin from DC to Nyquist in dB below a full-scale sine."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    bins = np.fft.rfft(codes - codes.mean()) / count
    power = 2 * np.abs(bins) ** 2
    full_scale = (CODES / 2) ** 2 / 2
    return np.arange(len(bins)) * FS / count, 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def sndr_db(codes, cycles):
    """Signal to noise and distortion of a coherent record, the signal in bin cycles."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    rest = power.sum() - signal
    if signal <= 0 or rest <= 0:
        raise ModelError("the record has no signal or no noise to compare")
    return 10 * math.log10(signal / rest)


def code_density(codes):
    """DNL and INL in LSB from a ramp's histogram, the end codes left out."""
    counts = np.bincount(np.asarray(codes, dtype=int), minlength=CODES)[:CODES]
    inner = counts[1:-1].astype(float)
    if inner.sum() == 0:
        raise ModelError("the ramp reached no inner code")
    dnl = inner / inner.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    return dnl, inl


def ramp(vref, per_code=PER_CODE, beyond=5):
    """A slow ramp of per_code samples an LSB, beyond codes past each end of full scale.

    The samples sit at the middle of each 1/per_code of an LSB, so no sample of the ideal
    pipeline falls on a threshold and each of its inner codes gets exactly per_code samples.
    """
    step = 2 * vref / (CODES * per_code)
    half = (CODES // 2 + beyond) * per_code
    return (np.arange(-half, half) + 0.5) * step


def figures(pipeline, per_code=PER_CODE):
    """sndr_db, the Nyquist SNDR, dnl_lsb and inl_lsb with noise, and the noiseless
    dnl_static_lsb and inl_static_lsb, with the curves behind them."""
    vref = pipeline.stages[0].vref
    result, curves = {}, {}
    for name, cycles in (("sndr_db", CYCLES_MAIN), ("sndr_nyquist_db", CYCLES_NYQUIST)):
        signal, times, frequency = sine(vref, cycles)
        codes, _ = pipeline.convert(signal, times)
        result[name] = sndr_db(codes, cycles)
        curves[name] = (frequency, spectrum(codes))

    values = ramp(vref, per_code)
    for suffix, noise in (("", True), ("_static", False)):
        codes, _ = pipeline.convert_samples(values, noise=noise)
        dnl, inl = code_density(codes)
        result[f"dnl{suffix}_lsb"] = float(np.max(np.abs(dnl)))
        result[f"inl{suffix}_lsb"] = float(np.max(np.abs(inl)))
        curves[f"linearity{suffix}"] = (dnl, inl)
    return result, curves


# ------------------------------------------------------------------------------
# Vectors for the error-correction bench
# ------------------------------------------------------------------------------
def vectors(count=1200, seed=SEED, vref=0.5):
    """Stage codes and output codes of a full-scale sine and a ramp, with comparator offsets.

    The offsets, up to 40 mV, move decisions across the redundancy so that every stage code
    and carry occurs; the flash is ideal.
    """
    rng = np.random.default_rng(seed)
    stages = [Stage(vref, offsets_v=rng.uniform(-0.04, 0.04, size=6)) for _ in range(3)]
    pipeline = Pipeline(stages + [Stage(vref, flash=True)], seed=seed)
    half = count // 2
    signal, times, _ = sine(vref, 37, record=half, backoff_db=0.0)
    values = np.concatenate([signal(times), np.linspace(-vref, vref, count - half)])
    codes, bits = pipeline.convert_samples(values, noise=False)
    lines = []
    for n in range(len(values)):
        words = ["".join("1" if bit else "0" for bit in stage_bits[n][::-1]) for stage_bits in bits]
        lines.append(" ".join(words + [str(int(codes[n]))]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pipeline model")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("vectors", help="stage codes and output codes for the error-correction bench")
    write.add_argument("path")
    write.add_argument("--count", type=int, default=1200)
    ideal_run = commands.add_parser("ideal", help="figures of the ideal pipeline")
    ideal_run.add_argument("--vref", type=float, default=0.5)
    args = parser.parse_args(argv)

    if args.command == "vectors":
        lines = vectors(args.count)
        with open(args.path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        print(f"{len(lines)} vectors in {args.path}")
    else:
        result, _ = figures(ideal(args.vref))
        for name, value in result.items():
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
