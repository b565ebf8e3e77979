# ==============================================================================
# test_model.py  Pipeline model and its block-run readers
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from crossboost import blocks, model, model_bench

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Figures of known signals
# ------------------------------------------------------------------------------
def test_ideal_quantiser_sndr():
    signal, times, _ = model.sine(0.5, model.CYCLES_MAIN)
    codes = np.clip(np.floor(256 * signal(times) / 0.5 + 256), 0, 511)
    expected = 6.02 * 9 + 1.76 - model.BACKOFF_DB
    assert model.sndr_db(codes, model.CYCLES_MAIN) == pytest.approx(expected, abs=0.2)


def test_eight_bit_quantiser_loses_six_db():
    signal, times, _ = model.sine(0.5, model.CYCLES_MAIN)
    codes = np.clip(np.floor(128 * signal(times) / 0.5 + 128), 0, 255)
    expected = 6.02 * 8 + 1.76 - model.BACKOFF_DB
    assert model.sndr_db(codes, model.CYCLES_MAIN) == pytest.approx(expected, abs=0.2)


def test_ideal_pipeline_is_a_nine_bit_quantiser():
    result, _ = model.figures(model.ideal(0.5))
    assert result["sndr_db"] == pytest.approx(6.02 * 9 + 1.76 - 1, abs=0.2)
    assert result["dnl_static_lsb"] == 0.0
    assert result["inl_static_lsb"] == 0.0


def test_ramp_puts_per_code_samples_in_every_ideal_code():
    codes, _ = model.ideal(0.5).convert_samples(model.ramp(0.5), noise=False)
    counts = np.bincount(codes, minlength=model.CODES)
    assert np.all(counts[1:-1] == model.PER_CODE)


def test_noise_alone_gives_a_small_dnl():
    # 200 uV rms is 0.10 LSB. Over an evenly spaced ramp each code edge moves about
    # sigma / sqrt(pi) / LSB * per_code samples in variance, so DNL spreads by
    # sqrt(2 * 0.10 / sqrt(pi) / 1024) = 0.011 LSB rms and INL by 0.007 LSB rms; the largest
    # of 510 codes stays under 0.06 LSB, where 64 samples a code gave 0.15.
    pipeline = model.ideal(0.5)
    pipeline.stages[0].noise_v = 200e-6
    result, curves = model.figures(pipeline)
    assert result["dnl_lsb"] < 0.06
    assert result["inl_lsb"] < 0.06
    assert np.std(curves["linearity"][0]) < 0.02
    assert result["dnl_static_lsb"] == 0.0
    assert result["inl_static_lsb"] == 0.0


def test_ideal_pipeline_codes():
    centres = (np.arange(512) + 0.5 - 256) * 0.5 / 256
    codes, _ = model.ideal(0.5).convert_samples(centres, noise=False)
    assert codes.tolist() == list(range(512))


def test_ideal_residue_has_no_error():
    stage = model.Stage(0.5)
    v = np.linspace(-0.5, 0.5, 101)
    code = stage.code(stage.decide(v))
    assert np.array_equal(stage.residue(v, code), 4 * v - code * 0.5)
    assert np.max(np.abs(stage.residue(v, code))) <= 0.5 + 1e-12


class SwappedDac(model.Stage):
    def residue(self, v, code, vref=None):
        return 4 * np.asarray(v) + code * self.vref


class SwappedGain(model.Stage):
    def residue(self, v, code, vref=None):
        return -4 * np.asarray(v) - code * self.vref


@pytest.mark.parametrize("kind", [SwappedDac, SwappedGain])
def test_swapped_sign_is_caught_by_sndr(kind):
    stages = [kind(0.5), model.Stage(0.5), model.Stage(0.5), model.Stage(0.5, flash=True)]
    result, _ = model.figures(model.Pipeline(stages))
    assert result["sndr_db"] < 30


def flash_sndr(noise_v):
    pipeline = model.ideal(0.5)
    pipeline.stages[3].noise_v = noise_v
    signal, times, _ = model.sine(0.5, model.CYCLES_MAIN)
    codes, _ = pipeline.convert(signal, times)
    return model.sndr_db(codes, model.CYCLES_MAIN)


def test_noisy_flash_lowers_sndr():
    # 100 mV rms at the flash is 1.6 mV at the input, three times the quantisation noise
    assert flash_sndr(0.1) < flash_sndr(0.0) - 6


def test_later_stages_decide_on_their_noisy_input():
    pipeline = model.ideal(0.5)
    pipeline.stages[1].noise_v = 0.2
    values = np.full(2000, 0.01)
    _, bits = pipeline.convert_samples(values)
    assert len({int(row.sum()) for row in bits[1]}) > 3
    assert len({int(row.sum()) for row in bits[0]}) == 1


def test_amplifier_with_finite_gain():
    output = np.linspace(-0.6, 0.6, 121)
    amplifier = model.Amplifier(output, output / 1e3)
    ideal = np.array([-0.5, 0.0, 0.5])
    expected = ideal / (1 + 1 / (1e3 * model.BETA))
    assert amplifier.static(ideal) == pytest.approx(expected, abs=1e-9)


def test_settling_error():
    amplifier = model.Amplifier(tau_s=5e-9, slew_v_per_s=math.inf, settle_s=50e-9)
    assert amplifier.settled(np.array([0.5]))[0] == pytest.approx(0.5 * (1 - math.exp(-10)), rel=1e-12)
    slewing = model.Amplifier(tau_s=5e-9, slew_v_per_s=20e6, settle_s=50e-9)
    # 0.1 V of linear settling after (0.5 - 0.1) / 20 V/us = 20 ns of slewing
    assert slewing.settled(np.array([-0.5]))[0] == pytest.approx(-0.5 + 0.1 * math.exp(-6), rel=1e-9)


def test_code_density_of_a_missing_code():
    ramp = np.repeat(np.arange(model.CODES), 10)
    ramp = ramp[ramp != 100]
    dnl, inl = model.code_density(ramp)
    assert dnl[99] == pytest.approx(-1.0, abs=0.01)
    assert np.max(np.abs(dnl[np.arange(len(dnl)) != 99])) < 0.01


def test_vectors_reach_every_code_of_every_stage(tmp_path):
    lines = model.vectors(600)
    words = [line.split() for line in lines]
    assert all(len(word) == 5 for word in words)
    for stage in range(3):
        assert {word[stage].count("1") for word in words} == set(range(7))
    for word in words:
        counts = [field.count("1") for field in word[:4]]
        assert int(word[4]) == 64 * counts[0] + 16 * counts[1] + 4 * counts[2] + counts[3]


# ------------------------------------------------------------------------------
# Block-run readers
# ------------------------------------------------------------------------------
def write_curve(path, gain=1e4, span=0.8, offset=3e-5):
    set_points = np.concatenate([np.linspace(-span, span, 161), np.linspace(span, -span, 161)[1:]])
    with open(path, "w") as handle:
        handle.write("time vo vi vo2 vi2\n")
        for n, vo in enumerate(set_points):
            handle.write(f"{n * 1e-5:.6e} {vo:.9e} {vo / gain + offset:.9e} {vo:.9e} {vo / gain:.9e}\n")
    return path


def test_amplifier_curve_removes_offset(tmp_path):
    output, inputs = blocks.amplifier_curve(write_curve(tmp_path / "curve.txt"))
    assert np.interp(0.5, output, inputs) == pytest.approx(0.5e-4, rel=1e-6)
    assert np.interp(0.0, output, inputs) == pytest.approx(0.0, abs=1e-12)


def test_amplifier_curve_short_sweep_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.amplifier_curve(write_curve(tmp_path / "curve.txt", span=0.4))


@pytest.mark.parametrize("name", ["amp_dc_curve_garbled.txt", "no_such_table.txt"])
def test_amplifier_curve_bad_table_fails(name):
    with pytest.raises(blocks.BlockError):
        blocks.amplifier_curve(CASES / name)


def write_held(path, sign=1, gain=4, clip=math.inf):
    rows = [(-0.02, 0), (0.02, 0), (-0.5, -3), (-0.25, -2), (0.0, 0), (0.25, 2), (0.5, 3), (-0.15, -1), (0.15, 1)]
    with open(path, "w") as handle:
        handle.write("conversion vin vout vref code\n")
        for n, (vin, code) in enumerate(rows):
            vout = min(max(gain * vin - sign * code * 0.499 + 1e-3, -clip), clip)
            handle.write(f"{n} {vin} {vout} 0.499 {code}\n")
    return path


def test_held_points_read(tmp_path):
    points = blocks.held_points(write_held(tmp_path / "held.txt"))
    assert points["code"].tolist() == [0, 0, -3, -2, 0, 2, 3, -1, 1]


@pytest.mark.parametrize("sign,gain,bound", [(-1, 4, "DAC level offset"), (1, -4, "falls")])
def test_swapped_sign_inside_the_supplies_fails_the_fit(tmp_path, sign, gain, bound):
    points = blocks.held_points(write_held(tmp_path / "held.txt", sign, gain, clip=0.8))
    with pytest.raises(blocks.BlockError, match=bound):
        blocks.injection_fit(points, model.Amplifier())


def test_held_points_beyond_the_supplies_fail(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.held_points(write_held(tmp_path / "held.txt", -1, 4))


def stage_from(points):
    gain_error, level_error = blocks.injection_fit(points, model.Amplifier())
    return model.Stage(0.499, gain_error=gain_error, level_error_v=level_error)


def test_held_points_of_a_short_dac_unit_ruin_sndr(tmp_path):
    points = blocks.held_points(write_held(tmp_path / "held.txt"))
    points["vout"] = points["vout"] + 0.015 * (np.abs(points["code"]) == 2)
    result, _ = model.figures(model.scaled(stage_from(points)))
    assert result["sndr_db"] < 50


def test_fit_rejects_a_large_level_offset(tmp_path):
    points = blocks.held_points(write_held(tmp_path / "held.txt"))
    points["vout"] = points["vout"] + 0.025 * (points["code"] == 1)
    with pytest.raises(blocks.BlockError, match="DAC level offset"):
        blocks.injection_fit(points, model.Amplifier())


def test_fit_rejects_a_large_gain_error(tmp_path):
    points = blocks.held_points(write_held(tmp_path / "held.txt"))
    ideal = 4 * points["vin"] - points["code"] * points["vref"]
    points["vout"] = ideal * 1.012
    with pytest.raises(blocks.BlockError, match="output error"):
        blocks.injection_fit(points, model.Amplifier())


def test_settling_only_stage_is_fitted_without_terms(tmp_path):
    points = blocks.held_points(write_held(tmp_path / "held.txt"))
    codes = points["code"].astype(int)
    amplifier = model.Amplifier(tau_s=8e-9, settle_s=70e-9)
    settling = model.Stage(0.499, amplifier=amplifier)
    points["vout"] = settling.residue(points["vin"], codes, points["vref"])
    gain_error, level_error = blocks.injection_fit(points, amplifier)
    assert gain_error == pytest.approx(0.0, abs=1e-12)
    assert level_error == pytest.approx([0.0] * 7, abs=1e-12)
    fitted = model.Stage(0.499, amplifier=amplifier, gain_error=gain_error, level_error_v=level_error)
    assert fitted.residue(points["vin"], codes, points["vref"]) == pytest.approx(points["vout"], abs=1e-12)


def test_held_points_with_a_broken_code_fail(tmp_path):
    path = write_held(tmp_path / "held.txt")
    path.write_text(path.read_text().replace(" 3\n", " 3.5\n"))
    with pytest.raises(blocks.BlockError):
        blocks.held_points(path)


def test_held_points_good_stage_keeps_sndr(tmp_path):
    points = blocks.held_points(write_held(tmp_path / "held.txt"))
    result, _ = model.figures(model.scaled(stage_from(points)))
    assert result["sndr_db"] == pytest.approx(6.02 * 9 + 1.76 - 1, abs=0.2)


def test_injection_fit_recovers_offset(tmp_path):
    points = blocks.held_points(write_held(tmp_path / "held.txt"))
    gain_error, level_error = blocks.injection_fit(points, model.Amplifier())
    assert gain_error == pytest.approx(0.0, abs=1e-9)
    assert level_error == pytest.approx([1e-3] * 7, abs=1e-9)


def test_injection_fit_separates_output_term_and_levels(tmp_path):
    points = blocks.held_points(write_held(tmp_path / "held.txt"))
    ideal = 4 * points["vin"] - points["code"] * points["vref"]
    levels = np.array([3e-4, -1e-4, 2e-4, 1e-4, 0.0, -2e-4, 5e-4])
    points["vout"] = ideal + 2e-3 * ideal + levels[points["code"].astype(int) + 3]
    gain_error, level_error = blocks.injection_fit(points, model.Amplifier())
    assert gain_error == pytest.approx(2e-3, abs=1e-9)
    assert level_error == pytest.approx(levels, abs=1e-9)


def test_injection_fit_without_every_code_fails(tmp_path):
    points = blocks.held_points(write_held(tmp_path / "held.txt"))
    keep = points["code"] != 1
    points = {name: values[keep] for name, values in points.items()}
    with pytest.raises(blocks.BlockError):
        blocks.injection_fit(points, model.Amplifier())


COMPARATOR_LOG = "\n".join(
    [f"comparator {k}: threshold between {k}.0 and {k}.9 mV, error {value} mV"
     for k, value in enumerate([1.5, -2.0, 0.5, -0.5, 3.0, -1.0])] + ["threshold_err_mv = 3.0"])


def test_comparator_offsets():
    assert blocks.comparator_offsets(COMPARATOR_LOG) * 1e3 == pytest.approx([1.5, -2.0, 0.5, -0.5, 3.0, -1.0])


@pytest.mark.parametrize("log", [
    "\n".join(COMPARATOR_LOG.splitlines()[1:]),
    COMPARATOR_LOG.replace("error 0.5 mV", "error x mV"),
    COMPARATOR_LOG.replace("threshold_err_mv = 3.0", "a decision time was missed"),
])
def test_comparator_offsets_incomplete_fail(log):
    with pytest.raises(blocks.BlockError):
        blocks.comparator_offsets(log)


def test_input_noise():
    assert blocks.input_noise("input_noise_uv = 2.16e+02\n") == pytest.approx(216e-6)
    with pytest.raises(blocks.BlockError):
        blocks.input_noise("amplifier 1e-4 V, kT/C 1e-4 V\n")


TRACK_LOG = "\n".join(
    [f"level {level} V: MDAC samples {lag} ns before P1E falls, comparator {comp} ns after t0"
     for level, lag, comp in [(0.55, 3.2, 1.0), (0.675, 3.1, 1.2), (0.8, 3.0, 1.4), (0.925, 3.1, 1.6),
                              (1.05, 3.3, 1.8)]]
    + ["P1E falls 4.5 ns and P1 6.0 ns after t0, read gains 3.9 and 2.0"])


def test_track_delays():
    levels, mdac, comparator = blocks.track_delays(TRACK_LOG)
    assert levels == pytest.approx([-0.5, -0.25, 0.0, 0.25, 0.5])
    assert mdac * 1e9 == pytest.approx([1.3, 1.4, 1.5, 1.4, 1.2])
    assert comparator * 1e9 == pytest.approx([1.0, 1.2, 1.4, 1.6, 1.8])


def test_track_delays_missing_level_fails():
    with pytest.raises(blocks.BlockError):
        blocks.track_delays("\n".join(TRACK_LOG.splitlines()[1:]))


def write_output(path, taus):
    """Track output with conversions 6 and 14 settling from 0 to -0.5 and +0.5 V."""
    time = np.arange(0, 3210e-9, 0.05e-9)
    vout = np.zeros_like(time)
    for conversion, final, tau in ((6, -0.5, taus[0]), (14, 0.5, taus[1])):
        enable = 10e-9 + conversion * 200e-9 + 125e-9
        end = 10e-9 + (conversion + 1) * 200e-9
        part = (time >= enable) & (time < end)
        vout[part] = final * (1 - np.exp(-(time[part] - enable) / tau))
    with open(path, "w") as handle:
        handle.write("time vout_pins\n")
        for t, v in zip(time, vout):
            handle.write(f"{t:.6e} {v:.9e}\n")
    return path


@pytest.mark.parametrize("taus", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_settling_takes_the_slower_conversion(tmp_path, taus):
    tau, slew, settle = blocks.settling(write_output(tmp_path / "out.txt", taus), 0.5)
    assert tau == pytest.approx(5e-9, rel=0.02)
    assert slew == pytest.approx(0.5 / 5e-9, rel=0.05)
    assert settle == pytest.approx(74e-9, abs=0.2e-9)


# ------------------------------------------------------------------------------
# Staircase deck
# ------------------------------------------------------------------------------
def test_segment_ends_straddle_every_threshold():
    points = model_bench.segment_ends(0.5)
    assert len(points) == 14
    stage = model.Stage(0.5)
    codes = stage.code(stage.decide(points))
    assert codes.tolist() == [-3, -3, -2, -2, -1, -1, 0, 0, 1, 1, 2, 2, 3, 3]


def test_staircase_deck_from_the_stage_bench():
    deck = model_bench.staircase_deck((Path(__file__).parent.parent / "benches" / "stage.spice").read_text(),
                                      model_bench.segment_ends())
    assert "let conversions = 17" in deck
    assert "tran 1n 3410n 0 5n" in deck
    assert "3161n 1.045000" in deck and "3161n 0.555000" in deck


def test_staircase_deck_without_table_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.staircase_deck("title\nlet conversions = 35\ntran 1n 7010n\n", [0.1, 0.2])


# ------------------------------------------------------------------------------
# Worst over corners
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")])
def test_worst_corner_both_orders(order):
    sndr = {"tt": 54.4, "ss_cold": 54.5, "ff_hot": 54.1}
    values = {corner: sndr[corner] for corner in order}
    assert model_bench.worst_corner(values, True) == ("ff_hot", 54.1)
    assert model_bench.worst_corner(values, False) == ("ss_cold", 54.5)


def test_summary_of_a_run(tmp_path):
    static = "dnl_static_lsb = 0.05\ninl_static_lsb = 0.06\n"
    for bench, corner, text in [("model", "tt", "sndr_db = 54.4\nsndr_nyquist_db = 54.3\ndnl_lsb = 0.2\ninl_lsb = 0.3\n"
                                 + static),
                                ("model", "ff_hot", "sndr_db = 54.1\nsndr_nyquist_db = 54.2\ndnl_lsb = 0.1\ninl_lsb = 0.4\n"
                                 + static),
                                ("model_check", "tt", "residue_diff_mv = 0.10\n"),
                                ("model_check", "ff_hot", "residue_diff_mv = 0.04\n")]:
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    lines = model_bench.summary(tmp_path)
    assert lines[0].startswith("sndr_db: worst 54.1 at ff_hot")
    assert lines[3].startswith("inl_lsb: worst 0.4 at ff_hot")
    assert lines[4].startswith("dnl_static_lsb: worst 0.05")
    assert lines[6].startswith("residue_diff_mv: worst 0.1 at tt")


def test_summary_with_a_missing_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model: ngspice exited with 1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.summary(tmp_path)


# ------------------------------------------------------------------------------
# Input track delay
# ------------------------------------------------------------------------------
def nyquist_sndr(first):
    pipeline = model.Pipeline([first, model.Stage(0.5), model.Stage(0.5), model.Stage(0.5, flash=True)])
    signal, times, _ = model.sine(0.5, model.CYCLES_NYQUIST)
    codes, _ = pipeline.convert(signal, times, noise=False)
    return model.sndr_db(codes, model.CYCLES_NYQUIST)


def test_constant_delay_costs_nothing():
    levels = np.array([-0.5, 0.5])
    delay = (levels, np.array([1e-9, 1e-9]))
    first = model.Stage(0.5, mdac_delay=delay, comparator_delay=delay)
    assert nyquist_sndr(first) == pytest.approx(nyquist_sndr(model.Stage(0.5)), abs=0.2)


def test_delay_moving_with_level_distorts():
    delay = (np.array([-0.5, 0.5]), np.array([0.0, 1e-9]))
    assert nyquist_sndr(model.Stage(0.5, mdac_delay=delay)) < nyquist_sndr(model.Stage(0.5)) - 3
