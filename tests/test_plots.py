"""The data helpers of the datasheet's plot script, on small run folders that each test writes.
Nothing is drawn, so matplotlib is not needed."""

import numpy as np
import pytest

from scripts import load

plots = load("doc/plots.py", "doc_plots")


def sample(run, corner, number, text):
    folder = run / "spec" / "trim" / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder


def test_samples_in_order_and_the_largest_ripple(tmp_path):
    sample(tmp_path, "fast_hot", 10, "trim: code 40\noffset_uv=20\noffset_untrimmed_uv=-900\nripple_mvpp=9.2\n")
    sample(tmp_path, "fast_hot", 2, "offset_uv=-35.5\noffset_untrimmed_uv=400\nripple_mvpp=3.1\n")
    sample(tmp_path, "typical", 1, "offset_uv=1\noffset_untrimmed_uv=2\nripple_mvpp=50\n")
    folders = plots.sample_folders(tmp_path, "trim", "fast_hot")
    assert [folder.name for folder in folders] == ["fast_hot_sample_2", "fast_hot_sample_10"]
    folder, value = plots.largest_ripple(folders)
    assert folder.name == "fast_hot_sample_10" and value == 9.2
    assert plots.offsets(folders) == [(400.0, 35.5), (900.0, 20.0)]


def test_missing_folders_and_figures_are_errors(tmp_path):
    with pytest.raises(plots.PlotError, match="bench ac at typical"):
        plots.bench_folder(tmp_path, "ac", "typical")
    with pytest.raises(plots.PlotError, match="fast_hot_sample_N"):
        plots.sample_folders(tmp_path, "trim", "fast_hot")
    folder = sample(tmp_path, "fast_hot", 1, "offset_uv=20\n")
    with pytest.raises(plots.PlotError, match="no figure ripple_mvpp"):
        plots.largest_ripple([folder])
    failed = sample(tmp_path, "fast_hot", 2, "error: the simulation did not converge\n")
    with pytest.raises(plots.PlotError, match="did not converge"):
        plots.offsets([failed])


def test_garbled_figure_is_an_error(tmp_path):
    folder = sample(tmp_path, "typical", 1, "offset_uv=20\nripple_mvpp=3.1 mV\n")
    with pytest.raises(plots.PlotError, match="unparsed figure line"):
        plots.figure(folder / "command.log", "offset_uv")


def test_differential_and_ripple_about_its_mean(tmp_path):
    time = np.arange(2001) * 1e-9
    outp = 0.9 + 0.2 + 1e-3 * np.sin(2 * np.pi * 10e6 * time)
    outn = np.full_like(time, 0.9)
    path = tmp_path / "final.txt"
    rows = [" time v(outp) v(outn)"] + [f" {t:.10e} {p:.10e} {n:.10e}" for t, p, n in zip(time, outp, outn)]
    path.write_text("\n".join(rows) + "\n")
    time, output = plots.differential(path)
    assert output[0] == pytest.approx(0.2)
    shown, value = plots.ripple(time, output, 0.5e-6, 1.0e-6)
    assert shown[0] == pytest.approx(0.5) and shown[-1] == pytest.approx(1.0)
    assert abs(np.mean(value)) < 0.02
    assert np.max(value) == pytest.approx(1.0, abs=0.02)
    with pytest.raises(plots.PlotError, match="outside the run"):
        plots.ripple(time, output, 1.5e-6, 2.5e-6)
    with pytest.raises(plots.PlotError, match=r"no column v\(sp\)"):
        plots.differential(path, shunt=True)


def test_ac_gain_temperature_and_netlists(tmp_path):
    path = tmp_path / "ac_rest.txt"
    path.write_text(" frequency out_re out_im in_re in_im\n 1e3 20 0 1 0\n 1e6 0 -10 0.5 0\n")
    frequency, gain = plots.ac_gain(path)
    assert list(frequency) == [1e3, 1e6]
    assert gain[1] == pytest.approx(-20j)
    header = tmp_path / "header.spice"
    header.write_text("* run at ss, 1.71 V, -20 C\n.temp -20\n.param vdd=1.71\n")
    assert plots.corner_temperature(header) == -20
    header.write_text(".param vdd=1.71\n")
    with pytest.raises(plots.PlotError, match="no .temp card"):
        plots.corner_temperature(header)
    (tmp_path / "netlists").mkdir()
    for name in ("ota.spice", "bias.schematic.spice", "trim_dac.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("")
    assert plots.netlists(tmp_path) == "ota extracted; bias, trim_dac schematic"


def test_subcircuit_as_the_run_simulated_it(tmp_path):
    deck = tmp_path / "macro_held.sp"
    deck.write_text(".subckt trim_dac a b\ncw_outp outp vss 25f\n.ends\n"
                    ".subckt thumbtrim_open a b\ncw_sump sump vss 15f\ncw_outp outp vss 20f\n.ends\n")
    text = plots.subcircuit(deck, "thumbtrim_open")
    assert "25f" not in text and "cw_sump sump vss 15f" in text
    with pytest.raises(plots.PlotError, match="no subcircuit clkgen"):
        plots.subcircuit(deck, "clkgen")
