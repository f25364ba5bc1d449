import math

import pytest

from carmix import model, reader
from carmix.model import BenchError
from carmix.reader import LO_HZ, ReadError
from cases.model_inputs import ideal_gain, ideal_parameters, supply_curve, transimpedance_curve


def figures_of(tmp_path, parameters, ranges=(0,)):
    path = tmp_path / "model.params"
    model.write_parameters(path, parameters)
    return model.model_figures(tmp_path, path, ranges=ranges)


# the model itself

def test_exact_channel_gives_the_ideal_gain_in_both_ranges(tmp_path):
    parameters = ideal_parameters()
    found = figures_of(tmp_path, parameters, ranges=(0, 1))
    assert found["gain_wide_db"] == pytest.approx(reader.db(ideal_gain(parameters)), abs=0.02)
    assert found["gain_narrow_db"] == pytest.approx(reader.db(ideal_gain(parameters, narrow=True)), abs=0.02)


def test_exact_weights_leave_the_staircase_residue(tmp_path):
    # (7 + 10 cos 45) against (7 + 10 cos 135)/3 and (7 + 10 cos 225)/5
    found = figures_of(tmp_path, ideal_parameters())
    assert found["hr3_db"] == pytest.approx(55.47, abs=0.3)
    assert found["hr5_db"] == pytest.approx(59.91, abs=0.3)


def test_halved_transconductance_reads_6_db_lower(tmp_path):
    full = figures_of(tmp_path, ideal_parameters())
    half = figures_of(tmp_path, ideal_parameters(gm_unit_s=0.5e-3))
    assert full["gain_wide_db"] - half["gain_wide_db"] == pytest.approx(6.02, abs=0.02)


def test_odd_lines_late_by_23_ps_cost_the_rejection(tmp_path):
    # about 2/d for a common odd-against-even shift of d radians: 3.6 degrees gives near 30 dB
    late = {f"rise_s_{line}": 23e-12 for line in (1, 3, 5, 7)}
    found = figures_of(tmp_path, ideal_parameters(**late))
    assert 27 < found["hr3_db"] < 33
    assert found["hr5_db"] < 35


def test_centre_cell_with_six_units_costs_the_third_harmonic(tmp_path):
    # a weight error of e on the centre cell gives about 6/e
    found = figures_of(tmp_path, ideal_parameters(weight_i0=6.0, weight_q90=6.0))
    assert found["hr3_db"] == pytest.approx(20 * math.log10(6 / (1 / 7)), abs=2)


def test_lines_in_reverse_order_fail_the_rotation_check(tmp_path):
    period = 1 / LO_HZ
    reverse = {f"rise_s_{line}": -2 * line * period / 8 for line in range(8)}
    with pytest.raises(ReadError, match="I and Q swapped"):
        figures_of(tmp_path, ideal_parameters(**reverse))


def test_supply_step_reaches_the_output_at_its_coupling(tmp_path):
    parameters = ideal_parameters(supply_i_wide=0.01, supply_q_wide=-0.02)
    path = tmp_path / "model.params"
    model.write_parameters(path, parameters)
    table = model.run_model(tmp_path, path, [], stop=2.5e-6, start=0, ripple=0.05, every=16, name="ripple")
    # half a 1 MHz period after an edge, the one-pole output has settled to the coupling times 25 mV
    settled = table["time"] > 0.45e-6
    settled &= table["time"] < 0.5e-6
    assert table["vi"][settled].mean() == pytest.approx(0.01 * 0.025, rel=0.02)
    assert table["vq"][settled].mean() == pytest.approx(-0.02 * 0.025, rel=0.02)


def test_missing_parameter_stops_the_model(tmp_path):
    parameters = ideal_parameters()
    del parameters["in_div"]
    with pytest.raises(BenchError, match="the model stopped"):
        figures_of(tmp_path, parameters)


def test_unknown_parameter_stops_the_model(tmp_path):
    with pytest.raises(BenchError, match="the model stopped"):
        figures_of(tmp_path, ideal_parameters(weight_i1=7.0))


# parameters from the block runs

@pytest.mark.parametrize("a2", [0.0, 2e-16])
def test_transimpedance_fit_recovers_its_terms(tmp_path, a2):
    path = tmp_path / "tia_zt_0.txt"
    a1 = 1 / (2 * math.pi * 4.8e6)
    transimpedance_curve(path, 2400, a1, a2)
    zt, found_a1, found_a2 = model.second_order(path)
    assert zt == pytest.approx(2400, rel=1e-3)
    assert found_a1 == pytest.approx(a1, rel=0.01)
    assert found_a2 == pytest.approx(a2, rel=0.01, abs=1e-18)


def test_transimpedance_fit_tells_a_doubled_pole(tmp_path):
    path = tmp_path / "tia_zt_0.txt"
    transimpedance_curve(path, 2400, 1 / (2 * math.pi * 9.6e6), 0)
    assert model.second_order(path)[1] == pytest.approx(1 / (2 * math.pi * 9.6e6), rel=0.01)


def test_transimpedance_fit_refuses_a_flat_curve(tmp_path):
    path = tmp_path / "tia_zt_0.txt"
    transimpedance_curve(path, 2400, 1e-13, 0)
    with pytest.raises(ReadError, match="never falls"):
        model.second_order(path)


def test_supply_coupling_keeps_its_sign(tmp_path):
    path = tmp_path / "supply_ac.txt"
    supply_curve(path, 3e-4, -5e-4)
    assert model.supply_coupling(path) == pytest.approx((3e-4, 0, -5e-4, 0))


def test_supply_coupling_reads_a_capacitance(tmp_path):
    path = tmp_path / "supply_ac.txt"
    supply_curve(path, 0, 0, slope_i=-4e-12, slope_q=2e-12)
    assert model.supply_coupling(path) == pytest.approx((0, -4e-12, 0, 2e-12))


def test_supply_capacitance_passes_a_ripple_edge(tmp_path):
    # a 50 mV edge through a slope of 1 ps lifts the one-pole output by about 1 ps x 50 mV / a1
    parameters = ideal_parameters(supply_slope_i_wide_s=1e-12)
    path = tmp_path / "model.params"
    model.write_parameters(path, parameters)
    table = model.run_model(tmp_path, path, [], stop=0.6e-6, start=0, ripple=0.05, every=4, name="edge")
    peak = abs(table["vi"]).max()
    assert peak == pytest.approx(0.05 * 1e-12 / parameters["a1_wide_s"], rel=0.1)


@pytest.mark.parametrize("reading", [model.second_order, model.supply_coupling])
def test_missing_or_garbled_block_file_fails(tmp_path, reading):
    path = tmp_path / "missing.txt"
    with pytest.raises(ReadError):
        reading(path)
    path.write_text("frequency zt_re zt_im vi_re vi_im vq_re vq_im\n1 2 x 4 5 6 7\n")
    with pytest.raises(ReadError):
        reading(path)


# decks

def test_deck_is_composed_as_signoff_composes_it(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "rig.inc").write_text(f".include {model.ROOT}/circuits/tia.spice\n.param narrow=0\nrrig a 0 1k\n")
    deck = benches / "deck.sp"
    deck.write_text("title line\n.include rig.inc\nvsup vdd 0 1\n.control\nop\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt tia a b\n.ends tia\n")
    run = model.compose(deck, header, netlist, tmp_path / "run", {"narrow": 1})
    lines = run.read_text().splitlines()
    assert lines[:4] == ["* title line", "* tt", ".temp 27", ""]
    assert lines[4] == ".include cells.spice"
    assert not any("tia.spice" in line for line in lines)
    assert "rrig a 0 1k" in lines
    # the override follows the deck's own .param, before the control block
    assert lines.index(".param narrow=1", lines.index(".param narrow=0")) < lines.index(".control")
    assert (tmp_path / "run" / "cells.spice").read_text() == netlist.read_text()


def test_deck_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.inc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    with pytest.raises(BenchError, match="no such include"):
        model.compose(deck, header, header, tmp_path / "run")


def test_failed_simulation_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text("broken\nr1 a 0 {undefined_parameter}\n.control\nop\n.endc\n.end\n")
    with pytest.raises(BenchError):
        model.simulate(folder)


def test_bench_needs_its_environment(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
