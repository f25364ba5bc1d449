import math
import shutil
from pathlib import Path

import numpy
import pytest

from carmix import reader
from cases import synthetic

CASES = Path(__file__).parent / "cases"


def figures(tmp_path, **options):
    synthetic.channel_folder(tmp_path, **options)
    return reader.channel(tmp_path)


def test_known_gain_is_recovered(tmp_path):
    found = figures(tmp_path, gain_i=20.0, gain_q=20.0)
    assert found["cg_wide_db"] == pytest.approx(20 * math.log10(20), abs=0.05)
    assert found["hr3_db"] == pytest.approx(20 * math.log10(20 / 0.2), abs=0.1)
    assert found["hr5_db"] == pytest.approx(20 * math.log10(20 / 0.1), abs=0.1)
    assert found["power_mw"] == pytest.approx(15.0, rel=1e-3)


def test_narrow_gain_adds_the_transimpedance_ratio(tmp_path):
    found = figures(tmp_path, ratio=(4.0, 3.0))
    assert found["cg_narrow_db"] == pytest.approx(found["cg_wide_db"] + 20 * math.log10(3.0), abs=0.05)


@pytest.mark.parametrize("gains", [(20.0, 14.0), (14.0, 20.0)])
def test_worse_path_is_taken_in_either_order(tmp_path, gains):
    found = figures(tmp_path, gain_i=gains[0], gain_q=gains[1])
    assert found["cg_wide_db"] == pytest.approx(20 * math.log10(14.0), abs=0.05)


@pytest.mark.parametrize("residues", [(0.2, 0.5), (0.5, 0.2)])
def test_worse_rejection_is_taken_in_either_order(tmp_path, residues):
    found = figures(tmp_path, hr3=residues)
    assert found["hr3_db"] == pytest.approx(20 * math.log10(20 / 0.5), abs=0.1)


def test_worst_takes_the_lower_in_both_orders():
    assert reader.worst([31.0, 29.0]) == 29.0
    assert reader.worst([29.0, 31.0]) == 29.0
    assert reader.worst([2.0, 3.0], lowest=False) == 3.0
    assert reader.worst([3.0, 2.0], lowest=False) == 3.0


def test_halved_amplitude_reads_6_db_lower(tmp_path):
    (tmp_path / "full").mkdir()
    (tmp_path / "half").mkdir()
    full = figures(tmp_path / "full", gain_i=20.0, gain_q=20.0)
    half = figures(tmp_path / "half", gain_i=10.0, gain_q=10.0)
    assert full["cg_wide_db"] - half["cg_wide_db"] == pytest.approx(6.02, abs=0.05)


def test_swapped_i_and_q_fail(tmp_path):
    with pytest.raises(reader.ReadError, match="swapped"):
        figures(tmp_path, sense=+1)


@pytest.mark.parametrize("sense3", [1, -1])
def test_third_harmonic_residue_reads_in_either_sense(tmp_path, sense3):
    found = figures(tmp_path, sense3=sense3)
    assert found["hr3_db"] == pytest.approx(40.0, abs=0.1)


def test_missing_file_fails(tmp_path):
    synthetic.channel_folder(tmp_path)
    (tmp_path / "channel_neg_h5_90.txt").unlink()
    with pytest.raises(reader.ReadError, match="channel_neg_h5_90.txt: no such file"):
        reader.channel(tmp_path)


def test_garbled_file_fails(tmp_path):
    synthetic.channel_folder(tmp_path)
    shutil.copy(CASES / "garbled_run.txt", tmp_path / "channel_pos_h1_0.txt")
    with pytest.raises(reader.ReadError, match="not a row of numbers"):
        reader.channel(tmp_path)


def test_short_run_fails(tmp_path):
    synthetic.channel_folder(tmp_path)
    synthetic.channel_run(tmp_path / "channel_neg_h1_90.txt", 1, 90, stop=20e-9)
    with pytest.raises(reader.ReadError):
        reader.channel(tmp_path)


def test_command_exits_non_zero_on_a_missing_folder(tmp_path, capsys):
    assert reader.main(["channel", str(tmp_path / "absent")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    synthetic.channel_folder(tmp_path)
    assert reader.main(["channel", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert any(line.startswith("cg_wide_db = 26.0") for line in lines)


@pytest.mark.parametrize("corner", [4e6, 2e6])
def test_bandwidth_reads_a_one_pole_corner(tmp_path, corner):
    synthetic.bandwidth_folder(tmp_path, corner_hz=(corner, corner))
    found = reader.bandwidth(tmp_path)
    assert found["bw_wide_mhz"] == pytest.approx(corner / 1e6, rel=0.05)


@pytest.mark.parametrize("corners", [(4e6, 8e6), (8e6, 4e6)])
def test_bandwidth_takes_the_narrower_path(tmp_path, corners):
    synthetic.bandwidth_folder(tmp_path, corner_hz=corners)
    assert reader.bandwidth(tmp_path)["bw_wide_mhz"] == pytest.approx(4.0, rel=0.05)


def test_corner_frequency_interpolates_and_refuses_a_flat_curve():
    assert reader.corner_frequency([(0, 0), (2.5, -10 * math.log10(1.25)), (5, -10 * math.log10(2))]) == pytest.approx(5.0)
    assert reader.corner_frequency([(0, 0), (2.5, -10 * math.log10(2)), (5, -10)]) == pytest.approx(2.5)
    with pytest.raises(reader.ReadError):
        reader.corner_frequency([(0, 0), (2.5, 0.5), (5, 0.2)])


SOURCE_27C = 4 * reader.BOLTZMANN * 300.15 * reader.SOURCE_OHM
# 7 + 5 sqrt(2), the staircase's weight at the LO, against the 17 units of a path
FIRST = 7 + 5 * math.sqrt(2)
# the source's folding by the 5:7:5 staircase, in closed form: the sum of 1/(8k + a)^2 over all integers k is
# (pi/8)^2 / sin^2(pi a/8)
FOLDING = (math.pi ** 2 / (64 * math.sin(math.pi / 8) ** 2)
           + ((7 - 5 * math.sqrt(2)) / FIRST) ** 2 * math.pi ** 2 / (64 * math.sin(3 * math.pi / 8) ** 2))
ARRAY = math.pi ** 2 / 8 * (17 / FIRST) ** 2
# a TIA input noise current far below any that the tests refer to the input
QUIET = 1e-20


def write_noise(folder, parked=(1.0, 1.0), tia=(QUIET, QUIET), pins=1.0, rf_hz=reader.LO_HZ, parked_gain=0.015,
                transimpedance=4800.0, rolloff=0.9):
    """The parts' files: each path's parked array noise factor and TIA input noise current in A/sqrt(Hz).

    parked_gain is the array's sensed current per pin volt, transimpedance the TIA's at 10 kHz, and rolloff what
    is left of it at 1 MHz, where the TIA's output noise is read.
    """
    for path, factor, current in zip(("i", "q"), parked, tia):
        inoise = math.sqrt(factor * SOURCE_27C)
        synthetic._write(folder / f"noise_rf_{path}.txt", {
            "frequency": [rf_hz], "inoise": [inoise], "onoise": [inoise * parked_gain * pins], "pins": [pins]})
        synthetic._write(folder / f"noise_tia_{path}.txt", {
            "frequency": [1e6], "inoise": [current], "onoise": [current * transimpedance * rolloff],
            "transimpedance": [transimpedance]})


def tia_current(gain, transimpedance=4800.0):
    """The TIA input noise current whose output noise equals the source's through both sidebands of gain."""
    return math.sqrt(2 * gain ** 2 * SOURCE_27C) / transimpedance


def noise_figures(folder, gain_i=20.0, gain_q=20.0, **options):
    synthetic.runs(folder, "noise", gain_i=gain_i, gain_q=gain_q)
    write_noise(folder, **options)
    return reader.noise(folder, 27.0)


def test_source_folding_matches_its_closed_form():
    assert reader.source_folding() == pytest.approx(FOLDING, rel=1e-5)
    # a plain square wave folds the source from every odd harmonic: pi^2/8
    assert reader.source_folding((1,), (0.0,)) == pytest.approx(math.pi ** 2 / 8, rel=1e-5)
    assert reader.array_scale() == pytest.approx(1.8008, abs=1e-4)


def test_noise_figure_of_a_noiseless_chain_is_the_source_folding(tmp_path):
    found = noise_figures(tmp_path)
    assert found["nf_dsb_db"] == pytest.approx(10 * math.log10(FOLDING), abs=1e-4)
    assert found["nf_rf_db"] == pytest.approx(10 * math.log10(FOLDING), abs=1e-4)
    assert found["nf_tia_db"] == pytest.approx(0.0, abs=1e-6)


def test_array_noise_is_scaled_by_the_staircase(tmp_path):
    # parked array noise equal to the source's: F_park = 2
    found = noise_figures(tmp_path, parked=(2.0, 2.0))
    assert found["nf_park_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert found["nf_dsb_db"] == pytest.approx(10 * math.log10(FOLDING + ARRAY), abs=1e-4)
    assert found["array_share_pct"] == pytest.approx(100 * ARRAY / (FOLDING + ARRAY - 1), abs=1e-3)


def test_tia_noise_is_referred_through_both_sidebands(tmp_path):
    # TIA output noise equal to the source's through both sidebands of a gain of 20: the TIA term is 1
    found = noise_figures(tmp_path, tia=(tia_current(20.0),) * 2)
    assert found["nf_tia_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)
    assert found["nf_dsb_db"] == pytest.approx(10 * math.log10(FOLDING + 1), abs=1e-3)
    assert found["tia_share_pct"] == pytest.approx(100 / FOLDING, abs=0.01)


def test_pin_division_refers_the_tia_to_the_source(tmp_path):
    # the pins carry half of the source, so the gain per source volt is halved and the TIA term is 4
    found = noise_figures(tmp_path, tia=(tia_current(20.0),) * 2, pins=0.5)
    assert found["nf_tia_db"] == pytest.approx(10 * math.log10(5), abs=1e-3)


@pytest.mark.parametrize("gains", [(20.0, 10.0), (10.0, 20.0)])
def test_noise_figure_is_the_worse_path_in_either_order(tmp_path, gains):
    # the same TIA noise behind half the gain is four times the TIA term
    found = noise_figures(tmp_path, gain_i=gains[0], gain_q=gains[1], tia=(tia_current(10.0),) * 2)
    assert found["nf_dsb_db"] == pytest.approx(10 * math.log10(FOLDING + 1), abs=1e-3)
    lower, higher = ("i", "q") if gains[0] < gains[1] else ("q", "i")
    assert found[f"nf_dsb_{lower}_db"] == pytest.approx(found["nf_dsb_db"])
    assert found[f"nf_dsb_{higher}_db"] == pytest.approx(10 * math.log10(FOLDING + 0.25), abs=1e-3)
    assert found["cg_settled_db"] == pytest.approx(20.0, abs=0.01)


def test_ideal_conversion_gain_is_read_from_the_parts(tmp_path):
    # (2/pi) (|W_1|/17) times half the sensed gain, times the transimpedance
    found = noise_figures(tmp_path, parked_gain=0.015, transimpedance=4800.0)
    ideal = 2 / math.pi * FIRST / 17 * 0.015 / 2 * 4800.0
    assert found["cg_ideal_db"] == pytest.approx(20 * math.log10(ideal), abs=1e-3)
    assert found["tia_in_pa"] == pytest.approx(1e12 * QUIET, rel=1e-6)


@pytest.mark.parametrize("rolloff", [0.9, 0.5])
def test_tia_is_referred_through_its_low_frequency_transimpedance(tmp_path, rolloff):
    # the output noise at 1 MHz rolls off with the transimpedance; the input noise current sets the term
    found = noise_figures(tmp_path, tia=(tia_current(20.0),) * 2, rolloff=rolloff)
    assert found["nf_tia_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)


@pytest.mark.parametrize("name", ["noise_rf_i.txt", "noise_rf_q.txt", "noise_tia_i.txt", "noise_tia_q.txt"])
def test_noise_part_missing_or_garbled_fails(tmp_path, name):
    synthetic.runs(tmp_path, "noise")
    write_noise(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(reader.ReadError, match=f"{name}: no such file"):
        reader.noise(tmp_path, 27.0)
    (tmp_path / name).write_text("frequency inoise onoise pins transimpedance\n4.33e8 2.0e-9 3,1e-11 1.0 4.8e3\n")
    with pytest.raises(reader.ReadError, match="not a row of numbers"):
        reader.noise(tmp_path, 27.0)


def test_noise_part_at_another_frequency_fails(tmp_path):
    synthetic.runs(tmp_path, "noise")
    write_noise(tmp_path, rf_hz=1e6)
    with pytest.raises(reader.ReadError, match="not at"):
        reader.noise(tmp_path, 27.0)


@pytest.mark.parametrize("options", [{"parked": (0.5, 1.0)}, {"pins": 1.5}, {"tia": (QUIET, 0.0)}])
def test_noise_part_out_of_reach_fails(tmp_path, options):
    # an array quieter than its source, pins above the source, or a silent TIA come from a wrong run
    synthetic.runs(tmp_path, "noise")
    write_noise(tmp_path, **options)
    with pytest.raises(reader.ReadError):
        reader.noise(tmp_path, 27.0)


def _drop_column(path, name):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    index = rows[0].index(name)
    path.write_text("\n".join(" ".join(word for column, word in enumerate(row) if column != index) for row in rows) + "\n")


@pytest.mark.parametrize("run, column", [("noise_h1_0.txt", "mark"), ("noise_none.txt", "duty_trim"),
                                         ("noise_rf_q.txt", "pins")])
def test_noise_refuses_a_run_from_the_wrong_circuit(tmp_path, run, column):
    # the tone runs replay the LO lines, the no-tone run is the whole channel that recorded them, and the array's
    # runs carry the pin division of the parts' circuit
    synthetic.runs(tmp_path, "noise")
    write_noise(tmp_path)
    _drop_column(tmp_path / run, column)
    with pytest.raises(reader.ReadError):
        reader.noise(tmp_path, 27.0)


def test_noise_needs_a_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert reader.main(["noise", str(tmp_path)]) == 1


def test_noise_command_prints_figures(tmp_path, capsys):
    synthetic.runs(tmp_path, "noise")
    write_noise(tmp_path, parked=(2.0, 2.0))
    assert reader.main(["noise", str(tmp_path), "--temp", "27"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["nf_dsb_db"]) == pytest.approx(10 * math.log10(FOLDING + ARRAY), abs=1e-3)


@pytest.mark.parametrize("worse", ["pos", "neg"])
def test_rejection_is_the_worse_clock_sign_in_either_order(tmp_path, worse):
    other = {"hr3": (0.2, 0.2)}
    bad = {"hr3": (0.2, 0.4)}
    synthetic.runs(tmp_path, "channel_pos", **(bad if worse == "pos" else other))
    synthetic.runs(tmp_path, "channel_neg", **(bad if worse == "neg" else other))
    for name in (0, 1):
        synthetic._write(tmp_path / f"channel_zt_{name}.txt", {"frequency": [1e5, 1e5], "zi": [2400.0] * 2, "zq": [2400.0] * 2})
    found = reader.channel(tmp_path)
    assert found["hr3_db"] == pytest.approx(20 * math.log10(20 / 0.4), abs=0.1)
    assert found[f"hr3_{worse}_db"] == pytest.approx(found["hr3_db"])


def test_swapped_i_and_q_at_one_sign_fail(tmp_path):
    with pytest.raises(reader.ReadError, match="swapped"):
        figures(tmp_path, negative={"sense": +1})


@pytest.mark.parametrize("sign, side", [(1, "pos"), (-1, "neg")])
@pytest.mark.parametrize("shift", [2e-12, -2e-12, 4e-12])
def test_odd_against_even_shift_is_recovered_with_its_sign(tmp_path, shift, sign, side):
    synthetic.phase_folder(tmp_path, shift=shift)
    found = reader.phase_gen(tmp_path, sign)
    assert found[f"oe_shift_{side}_ps"] == pytest.approx(shift * 1e12, abs=0.05)
    assert found["oe_shift_ps"] == pytest.approx(abs(shift) * 1e12, abs=0.05)
    assert found["oe_shift_deg"] == pytest.approx(abs(shift) * reader.LO_HZ * 360, abs=0.01)
    assert found["quad_skew_ps"] == pytest.approx(0, abs=0.05)


def test_each_sign_reads_its_own_file(tmp_path):
    synthetic.phase_folder(tmp_path, shift=1e-12, current=3.3e-3, negative={"shift": -3e-12, "current": 3.0e-3})
    positive, negative = reader.phase_gen(tmp_path, 1), reader.phase_gen(tmp_path, -1)
    assert positive["oe_shift_pos_ps"] == pytest.approx(1.0, abs=0.05)
    assert positive["oe_shift_ps"] == pytest.approx(1.0, abs=0.05)
    assert positive["ipg_ma"] == pytest.approx(3.3, rel=1e-3)
    assert "oe_shift_neg_ps" not in positive
    assert negative["oe_shift_neg_ps"] == pytest.approx(-3.0, abs=0.05)
    assert negative["oe_shift_ps"] == pytest.approx(3.0, abs=0.05)
    assert negative["ipg_ma"] == pytest.approx(3.0, rel=1e-3)
    assert "oe_shift_pos_ps" not in negative


@pytest.mark.parametrize("sign", [0, 2, 0.5, "", "pos", None])
def test_unknown_clock_sign_fails(tmp_path, sign):
    synthetic.phase_folder(tmp_path)
    with pytest.raises(reader.ReadError, match="neither 1 nor -1"):
        reader.phase_gen(tmp_path, sign)


def test_quad_skew_is_what_the_shift_leaves(tmp_path):
    synthetic.phase_folder(tmp_path, quads=(1e-12, 0.5e-12, -1e-12, 0.5e-12))
    found = reader.phase_gen(tmp_path, 1)
    assert found["oe_shift_ps"] == pytest.approx(0.5, abs=0.05)
    assert found["quad_skew_ps"] == pytest.approx(1.0, abs=0.05)


def test_duty_and_current_are_read(tmp_path):
    synthetic.phase_folder(tmp_path, duty=0.49, current=3.3e-3)
    found = reader.phase_gen(tmp_path, 1)
    assert found["duty_min_pct"] == pytest.approx(49.0, abs=0.05)
    assert found["duty_max_pct"] == pytest.approx(49.0, abs=0.05)
    assert found["ipg_ma"] == pytest.approx(3.3, rel=1e-3)
    assert found["swing_min_v"] == pytest.approx(1.8, abs=0.01)


def test_half_supply_halves_the_swing(tmp_path):
    synthetic.phase_folder(tmp_path, supply=0.9)
    assert reader.phase_gen(tmp_path, 1)["swing_min_v"] == pytest.approx(0.9, abs=0.01)


@pytest.mark.parametrize("low, high", [(1, 6), (6, 1)])
def test_duty_extremes_are_the_lines_in_either_order(tmp_path, low, high):
    duty = [0.5] * 8
    duty[low], duty[high] = 0.49, 0.52
    synthetic.phase_folder(tmp_path, duty=duty)
    found = reader.phase_gen(tmp_path, -1)
    assert found["duty_min_pct"] == pytest.approx(49.0, abs=0.05)
    assert found["duty_max_pct"] == pytest.approx(52.0, abs=0.05)


@pytest.mark.parametrize("weak, other", [(3, 6), (6, 3)])
def test_swing_is_the_weakest_line_in_either_order(tmp_path, weak, other):
    highs = [1.8] * 8
    highs[weak], highs[other] = 1.7, 1.75
    synthetic.phase_folder(tmp_path, highs=highs)
    assert reader.phase_gen(tmp_path, 1)["swing_min_v"] == pytest.approx(1.7, abs=0.01)


@pytest.mark.parametrize("late, early", [(2, 5), (5, 2)])
def test_phase_error_is_the_worst_line_in_either_order(tmp_path, late, early):
    lines = [0.0] * 8
    lines[late], lines[early] = 2e-12, -4e-12
    synthetic.phase_folder(tmp_path, lines=lines)
    found = reader.phase_gen(tmp_path, 1)
    assert found["phase_err_deg"] == pytest.approx(4e-12 * reader.LO_HZ * 360, abs=0.01)


def test_swapped_lines_show_as_phase_error(tmp_path):
    synthetic.phase_folder(tmp_path, order=(0, 3, 2, 1, 4, 5, 6, 7))
    assert reader.phase_gen(tmp_path, 1)["phase_err_deg"] > 80


def test_stuck_line_fails(tmp_path):
    synthetic.phase_folder(tmp_path)
    synthetic.phase_run(tmp_path / "phase_gen_neg.txt", stop=62e-9)
    with pytest.raises(reader.ReadError, match="rises"):
        reader.phase_gen(tmp_path, -1)


@pytest.mark.parametrize("sign, side", [(1, "pos"), (-1, "neg")])
def test_phase_files_missing_or_garbled_fail(tmp_path, sign, side):
    synthetic.phase_folder(tmp_path)
    (tmp_path / f"phase_gen_{side}.txt").unlink()
    with pytest.raises(reader.ReadError, match=f"phase_gen_{side}.txt: no such file"):
        reader.phase_gen(tmp_path, sign)
    shutil.copy(CASES / "garbled_run.txt", tmp_path / f"phase_gen_{side}.txt")
    with pytest.raises(reader.ReadError):
        reader.phase_gen(tmp_path, sign)


def test_phase_gen_command_reads_the_sign_from_the_environment(tmp_path, capsys, monkeypatch):
    synthetic.phase_folder(tmp_path, shift=1e-12, negative={"shift": -3e-12})
    monkeypatch.setenv("SIGNOFF_CLOCK_SIGN", "-1")
    assert reader.main(["phase_gen", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["oe_shift_neg_ps"]) == pytest.approx(-3.0, abs=0.05)
    assert "oe_shift_pos_ps" not in printed
    assert reader.main(["phase_gen", str(tmp_path), "--sign", "1"]) == 0
    assert "oe_shift_pos_ps = " in capsys.readouterr().out


def test_phase_gen_command_needs_a_sign(tmp_path, capsys, monkeypatch):
    synthetic.phase_folder(tmp_path)
    monkeypatch.delenv("SIGNOFF_CLOCK_SIGN", raising=False)
    assert reader.main(["phase_gen", str(tmp_path)]) == 1
    assert "SIGNOFF_CLOCK_SIGN" in capsys.readouterr().err
    assert reader.main(["phase_gen", str(tmp_path), "--sign", "0"]) == 1
    assert "neither 1 nor -1" in capsys.readouterr().err


def _drop_column(path, name):
    lines = path.read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, each in enumerate(header) if each != name]
    rows = [" ".join(line.split()[index] for index in keep) for line in lines]
    path.write_text("\n".join(rows) + "\n")


# a tone run written from the whole channel lacks the replayed circuit's mark; a whole-channel run
# written from the replayed circuit lacks the duty loop's trim node
@pytest.mark.parametrize("name, column", [("channel_pos_h3_0.txt", "mark"), ("channel_neg_full.txt", "duty_trim")])
def test_file_from_the_wrong_circuit_fails(tmp_path, name, column):
    synthetic.channel_folder(tmp_path)
    _drop_column(tmp_path / name, column)
    with pytest.raises(reader.ReadError, match="lacks"):
        reader.channel(tmp_path)


def test_bandwidth_run_from_the_whole_channel_fails(tmp_path):
    synthetic.bandwidth_folder(tmp_path)
    _drop_column(tmp_path / "bandwidth_off2.txt", "mark")
    with pytest.raises(reader.ReadError, match="lacks"):
        reader.bandwidth(tmp_path)


def test_replay_offset_compares_the_two_no_tone_runs(tmp_path):
    synthetic.channel_folder(tmp_path)
    assert reader.channel(tmp_path)["replay_offset_mv"] == pytest.approx(0.0, abs=1e-6)
    _drop_column(tmp_path / "channel_pos_full.txt", "vi")
    with pytest.raises(reader.ReadError, match="lacks"):
        reader.channel(tmp_path)


def test_whole_channel_run_shorter_than_the_replayed_window_fails(tmp_path):
    synthetic.channel_folder(tmp_path)
    synthetic.channel_run(tmp_path / "channel_pos_full.txt", stop=190e-9)
    with pytest.raises(reader.ReadError, match="does not hold"):
        reader.channel(tmp_path)


def function_figures(tmp_path, **options):
    synthetic.function_folder(tmp_path, **options)
    return reader.function(tmp_path)


def test_function_recovers_a_known_gain_and_replay_error(tmp_path):
    found = function_figures(tmp_path, gain_i=20.0, gain_q=20.0, replay_error=(0.2e-3, 0.1e-3))
    assert found["cg_wide_db"] == pytest.approx(20 * math.log10(20), abs=0.05)
    # 0.2 mV and 0.1 mV against 20 V/V times the 10 mV tone
    assert found["replay_error_i_db"] == pytest.approx(-60.0, abs=0.05)
    assert found["replay_error_q_db"] == pytest.approx(-66.02, abs=0.05)
    assert found["replay_error_db"] == pytest.approx(-60.0, abs=0.05)


@pytest.mark.parametrize("figure, options, known", [
    ("cg_wide_db", {"gain_q": 10.0}, 20 * math.log10(20)),
    ("replay_error_db", {"replay_error": (0.1e-3, 0.05e-3)}, -60.0),
])
def test_function_halved_amplitude_reads_6_db_below_the_known_answer(tmp_path, figure, options, known):
    assert function_figures(tmp_path, **options)[figure] == pytest.approx(known - 6.02, abs=0.05)


@pytest.mark.parametrize("gains", [(20.0, 14.0), (14.0, 20.0)])
def test_function_takes_the_worse_path_in_either_order(tmp_path, gains):
    found = function_figures(tmp_path, gain_i=gains[0], gain_q=gains[1])
    assert found["cg_wide_db"] == pytest.approx(20 * math.log10(14.0), abs=0.05)


@pytest.mark.parametrize("errors", [(-0.4e-3, 0.1e-3), (0.1e-3, -0.4e-3)])
def test_function_takes_the_larger_replay_error_in_either_order(tmp_path, errors):
    found = function_figures(tmp_path, replay_error=errors)
    assert found["replay_error_db"] == pytest.approx(20 * math.log10(0.4e-3 / 0.2), abs=0.05)


def test_function_swapped_i_and_q_fail(tmp_path):
    with pytest.raises(reader.ReadError, match="swapped"):
        function_figures(tmp_path, sense=+1)


def test_function_reads_the_no_tone_run_over_the_tone_runs_window(tmp_path):
    synthetic.function_folder(tmp_path)
    path = tmp_path / "function_none.txt"
    header = path.read_text().split("\n")[0]
    table = numpy.loadtxt(path, skiprows=1)
    table[table[:, 0] > 200e-9, 1] += 0.05
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in table) + "\n")
    assert reader.function(tmp_path)["cg_wide_db"] == pytest.approx(20 * math.log10(20), abs=0.05)


def test_function_no_tone_run_short_of_the_window_fails(tmp_path):
    synthetic.function_folder(tmp_path)
    synthetic.channel_run(tmp_path / "function_none.txt", stop=190e-9)
    with pytest.raises(reader.ReadError, match="does not hold"):
        reader.function(tmp_path)


def test_function_replayed_run_of_another_length_fails(tmp_path):
    synthetic.function_folder(tmp_path)
    synthetic.channel_run(tmp_path / "function_replayed_h3_0.txt", 3, 17, gain_i=0.2, gain_q=0.2, stop=195e-9)
    with pytest.raises(reader.ReadError, match="ends at"):
        reader.function(tmp_path)


@pytest.mark.parametrize("name", ["function_none.txt", "function_h1_90.txt", "function_h3_0.txt",
                                  "function_replayed_h3_0.txt"])
def test_function_missing_file_fails(tmp_path, name):
    synthetic.function_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(reader.ReadError, match=f"{name}: no such file"):
        reader.function(tmp_path)


def test_function_garbled_file_fails(tmp_path):
    synthetic.function_folder(tmp_path)
    shutil.copy(CASES / "garbled_run.txt", tmp_path / "function_replayed_h3_0.txt")
    with pytest.raises(reader.ReadError, match="not a row of numbers"):
        reader.function(tmp_path)


# the whole channel's files carry the duty loop's trim node and the replayed run the replayed circuit's mark
@pytest.mark.parametrize("name, column", [("function_none.txt", "duty_trim"), ("function_h3_0.txt", "duty_trim"),
                                          ("function_replayed_h3_0.txt", "mark")])
def test_function_file_from_the_wrong_circuit_fails(tmp_path, name, column):
    synthetic.function_folder(tmp_path)
    _drop_column(tmp_path / name, column)
    with pytest.raises(reader.ReadError, match="lacks"):
        reader.function(tmp_path)


def test_function_command_prints_figures(tmp_path, capsys):
    synthetic.function_folder(tmp_path)
    assert reader.main(["function", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert any(line.startswith("cg_wide_db = 26.0") for line in lines)
    assert any(line.startswith("replay_error_db = -60") for line in lines)
