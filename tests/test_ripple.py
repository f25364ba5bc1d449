import math

import pytest

from carmix import ripple
from carmix.reader import ReadError
from cases import ripple as cases

SQUARE_FUNDAMENTAL = 2 / math.pi * 0.05


def test_known_ripple_is_recovered(tmp_path):
    cases.folder(tmp_path, gain_i=0.01, gain_q=0.02)
    found = ripple.transistors(tmp_path)
    for name in ripple.RANGES:
        assert found[f"psrr_1mhz_{name}_i_db"] == pytest.approx(40.0, abs=0.02)
        assert found[f"psrr_1mhz_{name}_q_db"] == pytest.approx(20 * math.log10(50), abs=0.02)
        assert found[f"ripple_pp_{name}_i_mv"] == pytest.approx(0.5, rel=0.01)
        assert found[f"ripple_pp_{name}_q_mv"] == pytest.approx(1.0, rel=0.01)


def test_sine_output_reads_against_the_square_fundamental(tmp_path):
    cases.run(tmp_path / "model.txt", sine=0.3e-3)
    found = ripple.model(tmp_path / "model.txt")
    assert found["psrr_1mhz_wide_i_db"] == pytest.approx(20 * math.log10(SQUARE_FUNDAMENTAL / 0.3e-3), abs=0.02)
    assert found["ripple_pp_wide_i_mv"] == pytest.approx(0.6, rel=0.01)


def test_doubled_output_reads_6_db_lower_and_twice_the_ripple(tmp_path):
    cases.folder(tmp_path, gain_i=0.01, gain_q=0.01, narrow={"gain_i": 0.02, "gain_q": 0.02})
    found = ripple.transistors(tmp_path)
    assert found["psrr_1mhz_wide_i_db"] - found["psrr_1mhz_narrow_i_db"] == pytest.approx(6.02, abs=0.02)
    assert found["ripple_pp_narrow_q_mv"] / found["ripple_pp_wide_q_mv"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("gains", [(0.01, 0.03), (0.03, 0.01)])
def test_summary_takes_the_worse_path_in_either_order(tmp_path, gains):
    cases.folder(tmp_path, gain_i=gains[0], gain_q=gains[1])
    found = ripple.transistors(tmp_path)
    assert found["psrr_1mhz_db"] == pytest.approx(20 * math.log10(1 / 0.03), abs=0.02)
    assert found["ripple_pp_mv"] == pytest.approx(1.5, rel=0.01)


def test_summary_takes_the_worse_range(tmp_path):
    cases.folder(tmp_path, narrow={"gain_q": 0.04})
    assert ripple.transistors(tmp_path)["psrr_1mhz_db"] == pytest.approx(20 * math.log10(25), abs=0.02)


def test_lo_residue_stays_out_of_the_ripple(tmp_path):
    # 10 mV of residue peak to peak against 0.5 mV of ripple; the 0.1 ns grid leaves about 2 % of error
    cases.folder(tmp_path, lo_residue=5e-3)
    assert ripple.transistors(tmp_path)["ripple_pp_wide_i_mv"] == pytest.approx(0.5, rel=0.03)


def test_model_file_reads_like_the_record(tmp_path):
    cases.folder(tmp_path)
    record = ripple.transistors(tmp_path)
    found = ripple.model(tmp_path / "ripple_narrow.txt", "narrow")
    for name, value in found.items():
        if "narrow" in name:
            assert value == pytest.approx(record[name])


def test_doubled_supply_ripple_fails(tmp_path):
    cases.folder(tmp_path, narrow={"ripple": 0.1})
    with pytest.raises(ReadError, match="square"):
        ripple.transistors(tmp_path)


@pytest.mark.parametrize("order", [("time", "vi", "vdd", "vq"), ("time", "vdd", "vq", "vdd_unused"),
                                   ("vdd", "time", "vi", "vq"), ("time", "vq", "vi", "vdd")])
def test_swapped_or_missing_columns_fail(tmp_path, order):
    cases.run(tmp_path / "model.txt", order=order)
    with pytest.raises(ReadError):
        ripple.model(tmp_path / "model.txt")


def test_missing_file_fails(tmp_path):
    cases.run(tmp_path / "ripple_wide.txt")
    with pytest.raises(ReadError, match="ripple_narrow.txt: no such file"):
        ripple.transistors(tmp_path)


def test_run_without_settled_periods_fails(tmp_path):
    cases.run(tmp_path / "model.txt", stop=2.2e-6)
    with pytest.raises(ReadError, match="start-up"):
        ripple.model(tmp_path / "model.txt")


def test_garbled_row_fails(tmp_path):
    cases.run(tmp_path / "model.txt")
    lines = (tmp_path / "model.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "model.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ReadError, match="not a row of numbers"):
        ripple.model(tmp_path / "model.txt")


def test_command_prints_figures(tmp_path, capsys):
    cases.folder(tmp_path)
    assert ripple.main(["transistors", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["psrr_1mhz_db"]) == pytest.approx(20 * math.log10(50), abs=0.02)
    assert len(printed) == 10


def test_command_exits_non_zero_on_a_missing_file(tmp_path, capsys):
    assert ripple.main(["model", str(tmp_path / "absent.txt"), "--range", "narrow"]) == 1
    assert "no such file" in capsys.readouterr().err
