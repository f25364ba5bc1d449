import math

import numpy
import pytest

from carmix import model, records
from carmix.reader import LO_HZ, ReadError
from cases.model_inputs import ideal_parameters


def test_correlated_draws_keep_the_sample_covariance():
    generator = numpy.random.default_rng(3)
    base = generator.standard_normal((30, 1))
    samples = numpy.hstack([base, -0.5 * base, generator.standard_normal((30, 1))])
    deviation = samples - samples.mean(axis=0)
    draws = numpy.array([records.correlated(generator, deviation) for _ in range(20000)])
    assert numpy.allclose(numpy.cov(draws.T), numpy.cov(deviation.T), atol=0.05)
    # a line's rise and duty that move together in the samples move together in the draws
    assert numpy.corrcoef(draws[:, 0], draws[:, 1])[0, 1] == pytest.approx(-1, abs=1e-6)


def test_spectra_read_the_staircase_residues(tmp_path):
    path = tmp_path / "model.params"
    model.write_parameters(path, ideal_parameters())
    rows, curve = records.spectra(tmp_path, path)
    found = {row[0]: row[4] for row in rows}
    # the tones sit at 1 to 2.5 MHz, where the 5 MHz pole takes 0.2 to 0.8 dB more from the blockers
    assert found["3lo"] == pytest.approx(55.47 + 0.7, abs=0.6)
    assert found["5lo"] == pytest.approx(59.91 + 0.6, abs=0.8)
    # the seventh harmonic is not rejected by a 5:7:5 staircase: (7 + 10 cos 315)/7 against 7 + 10 cos 45
    assert found["7lo"] == pytest.approx(20 * math.log10(7), abs=1.5)
    assert curve


def test_gain_curve_falls_3_db_at_the_pole(tmp_path):
    path = tmp_path / "model.params"
    model.write_parameters(path, ideal_parameters())
    rows = records.gain_curve(tmp_path, path)
    wide = {offset: gain for name, offset, gain in rows if name == "wide"}
    assert wide[0.25e6] - wide[5e6] == pytest.approx(3.0, abs=0.15)


def test_off_grid_tone_fails():
    frequency = numpy.arange(0, 10e6, records.GRID_HZ)
    amplitudes = {"vi": numpy.ones(len(frequency)), "vq": numpy.ones(len(frequency))}
    with pytest.raises(ReadError, match="grid"):
        records.level_at(frequency, amplitudes, 1.1e6)


def test_mismatch_record_needs_both_rejections(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "hr3_mismatch,tt sample 1,40,dB,schematic\n"
                                     "hr5_mismatch,tt sample 1,45,dB,schematic\n"
                                     "hr3_mismatch,tt sample 2,38,dB,schematic\n")
    with pytest.raises(ReadError, match="both"):
        records.mismatch(tmp_path)
    with pytest.raises(ReadError, match="no such file"):
        records.mismatch(tmp_path / "missing")


def test_missing_sample_runs_fail(tmp_path):
    with pytest.raises(ReadError, match="fewer than two"):
        records.block_spread(tmp_path)


def test_parameters_need_a_model_blocks_run(tmp_path):
    with pytest.raises(ReadError, match="no model parameters"):
        records.parameters_of(tmp_path)
    path = tmp_path / "broken.params"
    path.write_text("lo_hz 4.33e8\nvdd\n")
    with pytest.raises(ReadError, match="not a name and a value"):
        records.read_parameters(path)


def test_ripple_on_the_model_reads_its_coupling(tmp_path):
    # a flat coupling of 0.01 reads 40 dB at 1 MHz, less the 5 MHz pole's 0.17 dB
    path = tmp_path / "model.params"
    model.write_parameters(path, ideal_parameters(supply_i_wide=0.01, supply_q_wide=0.02, supply_i_narrow=0.01,
                                                  supply_q_narrow=0.01))
    found = records.ripple(tmp_path, path)
    assert found["psrr_1mhz_wide_i_db"] == pytest.approx(40.17, abs=0.3)
    assert found["psrr_1mhz_wide_q_db"] == pytest.approx(34.15, abs=0.3)
    assert found["psrr_1mhz_db"] == pytest.approx(34.15, abs=0.3)
