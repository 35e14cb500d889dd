"""Trimmed offset drawn from trim samples: reading the samples and composing a sample."""

import numpy as np
import pytest

from model import trimmed
from model.offset import ModelError

WEIGHTS = (25.5, 51.0, 102.0, 204.0, 408.0, 816.0)


def write_sample(folder, number, untrimmed=300.0, drift=20.0, weights=WEIGHTS, skip=None):
    path = folder / "spec" / "trim" / f"typical_sample_{number}"
    path.mkdir(parents=True)
    found = {"offset_uv": 5.0, "offset_signed_uv": 5.0, "untrimmed_trim_uv": untrimmed, "drift_uv": drift,
             "scale": 1.28, "dac_step_uv": 55.0, "dac_step_trim_uv": 54.0, "model_residual_uv": 4.0, "code": 30}
    lines = ["trim: held bit weights " + " ".join(f"{w:.2f}" for w in weights) + " uV, nonlinearity at the carries"]
    lines += [f"{name}={value}" for name, value in found.items() if name != skip]
    (path / "command.log").write_text("\n".join(lines) + "\n")


def test_samples_are_read_with_their_weights(tmp_path):
    for number in range(1, 5):
        write_sample(tmp_path, number, untrimmed=100.0 * number)
    samples = trimmed.corner_samples(tmp_path, "typical")
    assert [label for label, _ in samples] == [f"typical_sample_{n}" for n in range(1, 5)]
    assert samples[1][1]["weights"] == pytest.approx([w * 1e-6 for w in WEIGHTS])


def test_a_sample_without_a_figure_fails(tmp_path):
    for number in range(1, 4):
        write_sample(tmp_path, number, skip="drift_uv" if number == 2 else None)
    with pytest.raises(ModelError, match="drift_uv"):
        trimmed.corner_samples(tmp_path, "typical")


def test_too_few_samples_fail(tmp_path):
    write_sample(tmp_path, 1)
    with pytest.raises(ModelError, match="at least 3"):
        trimmed.corner_samples(tmp_path, "typical")


def test_composition_trims_to_within_half_a_step_and_adds_the_drift():
    weights = [w * 1e-6 for w in WEIGHTS]
    step = 1.28 * sum(weights) / 63
    for untrimmed in (-9e-4, -3e-4, 0.0, 2.5e-4, 9e-4):
        code, residual, corner = trimmed.at_corner(weights, untrimmed, 1.28, 20e-6, 0.0)
        assert 0 < code < 63
        assert abs(residual) <= 0.5 * step + 1e-12
        assert corner == pytest.approx(residual + 20e-6)


def test_draws_repeat_with_the_seed(tmp_path):
    for number in range(1, 7):
        write_sample(tmp_path, number, untrimmed=150.0 * number - 500, drift=5.0 * number,
                     weights=[w * (1 + 0.01 * number) for w in WEIGHTS])
    samples = trimmed.corner_samples(tmp_path, "typical")
    first = trimmed.draw(samples, 200)
    second = trimmed.draw(samples, 200)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
