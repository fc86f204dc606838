import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import ramp  # noqa: E402


def trace(rise_at, fall_at=None, points=1001):
    time = numpy.linspace(0, 1e-3, points)
    vdd = numpy.minimum(time / 0.4e-3, 1.0) * 1.2
    vref = numpy.where(time > 0.3e-3, 0.47, 0.47 * time / 0.3e-3)
    ready = numpy.where(time >= rise_at, vdd, 0.0)
    if fall_at is not None:
        ready = numpy.where((time >= fall_at[0]) & (time < fall_at[1]), 0.0, ready)
    return time, vdd, vref, ready


def test_one_rise_known_supply():
    figures = ramp.ready_figures(*trace(0.35e-3))
    assert figures["ready_rises"] == 1
    assert figures["ready_vdd_v"] == pytest.approx(1.05, abs=0.005)
    assert figures["vref_at_ready_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vref_settled_us"] == pytest.approx(300, abs=2)


def test_early_rise_counts_twice_and_reads_the_error():
    time, vdd, vref, ready = trace(0.2e-3, fall_at=(0.25e-3, 0.35e-3))
    figures = ramp.ready_figures(time, vdd, vref, ready)
    assert figures["ready_rises"] == 2
    assert figures["ready_vdd_v"] == pytest.approx(1.05, abs=0.005)


def test_rise_before_reference_settles():
    figures = ramp.ready_figures(*trace(0.15e-3))
    assert figures["vref_at_ready_error_mv"] == pytest.approx(0.47 * 0.5 * 1e3, rel=0.02)


def test_ready_low_at_end_fails():
    time, vdd, vref, _ = trace(0.35e-3)
    with pytest.raises(ramp.RampError):
        ramp.ready_figures(time, vdd, vref, numpy.zeros_like(time))


def test_empty_or_unequal_fails():
    with pytest.raises(ramp.RampError):
        ramp.ready_figures(numpy.array([0.0]), numpy.array([1.0]), numpy.array([0.4]), numpy.array([1.0]))
    with pytest.raises(ramp.RampError):
        ramp.ready_figures(numpy.zeros(3), numpy.zeros(2), numpy.zeros(3), numpy.zeros(3))


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(ramp.RampError):
        ramp.read(tmp_path / "missing.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1 0\n1 x 2\n")
    with pytest.raises(ramp.RampError):
        ramp.read(bad)
    short = tmp_path / "short.dat"
    short.write_text("0 1 0 0.4\n1 1 1 0.4\n")
    with pytest.raises(ramp.RampError):
        ramp.read(short)
