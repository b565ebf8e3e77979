# ==============================================================================
# test_noise.py  Split of the input-referred noise
# ==============================================================================
import math

import pytest

from crossboost import noise

# rms output noise of each generator, V
GENERATORS = {
    "m.xcore.x50.msky130_fd_pr__nfet_01v8_lvt.id": 300e-6,
    "m.xcore.x50.msky130_fd_pr__nfet_01v8_lvt.1overf": 100e-6,
    "m.xbias.xd0.msky130_fd_pr__nfet_01v8.id": 20e-6,
    "m.xmdac.xfp.xn.msky130_fd_pr__nfet_01v8_lvt.id": 40e-6,
    "m.xload.xsp1.xn.msky130_fd_pr__nfet_01v8_lvt.id": 30e-6,
    "r.xvcm.rs_thermal": 2e-6,
    "r.xvcm.rs_1overf": 0.0,
}
GAIN = 4.0
KTC_UV = 100.0


def log(generators=GENERATORS, total=None, input_noise=None, gain=GAIN):
    """A noise bench log: device sums, their generators and the bench's figures."""
    devices = {}
    for name, value in generators.items():
        device = name.rsplit(".", 1)[0] if name.startswith("m.") else name.rsplit("_", 1)[0]
        devices[device] = devices.get(device, 0.0) + value ** 2
    onoise = math.sqrt(sum(value ** 2 for value in generators.values()))
    total = onoise if total is None else total
    if input_noise is None:
        input_noise = math.sqrt((1e6 * total / gain) ** 2 + KTC_UV ** 2)
    lines = [f"onoise_total = {total:.10e}", f"inoise_total = {total / 1e12:.10e}"]
    lines += [f"onoise_total.{name} = {math.sqrt(square):.10e}" for name, square in devices.items()
              if name.startswith("m.")]
    lines += [f"onoise_total_{name} = {math.sqrt(square):.10e}" for name, square in devices.items()
              if name.startswith("r.")]
    lines += [f"onoise_total.{name} = {value:.10e}" for name, value in generators.items() if name.startswith("m.")]
    lines += [f"onoise_total_{name} = {value:.10e}" for name, value in generators.items() if name.startswith("r.")]
    lines += [f"hold_gain = {gain}", f"output_noise_uv = {1e6 * total}", f"ktc_uv = {KTC_UV}",
              f"input_noise_uv = {input_noise}"]
    return "\n".join(lines) + "\n"


def test_groups_are_referred_to_the_input():
    figures = noise.split(log())
    assert figures["amplifier_uv"] == pytest.approx(1e6 * math.sqrt(300e-6**2 + 100e-6**2 + 20e-6**2) / GAIN)
    assert figures["switches_uv"] == pytest.approx(1e6 * 50e-6 / GAIN)
    assert figures["pins_uv"] == pytest.approx(1e6 * 2e-6 / GAIN)
    assert figures["ktc_uv"] == KTC_UV


def test_device_sums_are_not_counted_twice():
    figures = noise.split(log())
    total = math.sqrt(sum(figures[f"{group}_uv"] ** 2 for group in ("amplifier", "switches", "pins")))
    assert 1e-6 * total * GAIN == pytest.approx(math.sqrt(sum(v ** 2 for v in GENERATORS.values())))


def test_total_is_the_root_sum_square():
    figures = noise.split(log())
    parts = [figures[name] for name in ("amplifier_uv", "switches_uv", "pins_uv", "ktc_uv")]
    assert figures["input_noise_uv"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)))


def test_parts_short_of_the_total_fail():
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.split(log(total=400e-6))


def test_split_against_another_bench_figure_fails():
    with pytest.raises(noise.NoiseError, match="the bench"):
        noise.split(log(input_noise=150.0))


def test_missing_gain_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("hold_gain"))
    with pytest.raises(noise.NoiseError, match="hold_gain"):
        noise.split(text)


def test_log_without_parts_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("onoise_total."))
    text = "\n".join(line for line in text.splitlines() if not line.startswith("onoise_total_"))
    with pytest.raises(noise.NoiseError, match="no device"):
        noise.split(text)


def test_main_prints_the_split(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log())
    assert noise.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for name in ("amplifier_uv", "switches_uv", "pins_uv", "ktc_uv", "input_noise_uv"):
        assert f"{name} = " in out


def test_missing_log_fails(tmp_path):
    assert noise.main([str(tmp_path)]) == 1
