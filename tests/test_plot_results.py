import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_results


def separation_log(periods, shifted=7):
    lines = ["vth_shift_mv = 100", f"shifted_word = {shifted}"]
    start = 10e-9
    for period in periods:
        lines += [f"ta = {start:.6e}", f"tb = {start + period:.6e}"]
        start += 40e-9
    return "\n".join(lines + ["healthy_sigma_pct = 1", "separation_sigma = 5"]) + "\n"


def test_word_periods_known_answer():
    periods = [12e-9] * 16
    periods[7] = 13.5e-9
    found, shifted = plot_results.word_periods(separation_log(periods), "log")
    assert shifted == 7
    assert found == pytest.approx(periods)
    values = plot_results.relative(found, shifted)
    assert values[7] == pytest.approx(12.5)
    assert values[0] == pytest.approx(0)


def test_relative_leaves_out_the_shifted_word():
    periods = [10.0] * 15 + [20.0]
    assert plot_results.relative(periods, 15)[15] == pytest.approx(100)
    assert plot_results.relative(periods, 0)[15] == pytest.approx(100 * (20 / (10 * 14 + 20) * 15 - 1))


@pytest.mark.parametrize("cut", [2, 3, 33])
def test_missing_edges_fail(cut):
    lines = separation_log([12e-9] * 16).splitlines()
    del lines[cut]
    with pytest.raises(plot_results.PlotError):
        plot_results.word_periods("\n".join(lines), "log")


def test_swapped_edges_fail():
    text = separation_log([12e-9] * 16).replace("ta = 1.000000e-08", "tb = 1.000000e-08", 1)
    with pytest.raises(plot_results.PlotError):
        plot_results.word_periods(text, "log")


def test_figures_once_each():
    text = "column_period_ns = 12.86\nshifted_column_period_ns = 13.8\n"
    assert plot_results.figures(text, ["column_period_ns"], "log") == {"column_period_ns": 12.86}
    with pytest.raises(plot_results.PlotError):
        plot_results.figures(text + "column_period_ns = 1\n", ["column_period_ns"], "log")
    with pytest.raises(plot_results.PlotError):
        plot_results.figures("column_period_ns = x\n", ["column_period_ns"], "log")
    with pytest.raises(plot_results.PlotError):
        plot_results.figures(text, ["error_pct"], "log")


def test_waveform_deck():
    deck = "x1 a b c\n.tran 1n 10n\n.control\nset num_threads=1\nrun\nmeas tran t when v(a)=1\n.endc\n.end\n"
    lines = plot_results.waveform_deck(deck, ["v(a)", "v(b)"], "w.txt").splitlines()
    assert lines.index(".save v(a) v(b)") < lines.index(".control")
    assert lines[lines.index("run") + 1] == "wrdata w.txt v(a) v(b)"
    with pytest.raises(plot_results.PlotError):
        plot_results.waveform_deck("x1 a b c\n.end\n", ["v(a)"], "w.txt")


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("".join(f"{t}e-9 {t / 10} {t}e-9 {1.8 - t / 10}\n" for t in range(12)))
    time, values = plot_results.read_wrdata(path, 2)
    assert time[3] == pytest.approx(3e-9)
    assert values[0][3] == pytest.approx(0.3)
    assert values[1][3] == pytest.approx(1.5)
    path.write_text("".join(f"{t}e-9 {t / 10}\n" for t in range(12)))
    with pytest.raises(plot_results.PlotError):
        plot_results.read_wrdata(path, 2)
