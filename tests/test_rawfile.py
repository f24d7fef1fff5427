"""yansa.rawfile on ngspice's own rawfiles (tests/cases/make_raw.sp) and damaged copies."""
import os
import shutil

import numpy as np
import pytest

from yansa.rawfile import RawFileError, read_raw

CASES = os.path.join(os.path.dirname(__file__), "cases")
IN1 = np.tile([0.0, 0.25, 0.5, 0.75, 1.0], 3)     # inner sweep V1
IN2 = np.repeat([0.0, 0.1, 0.2], 5)               # outer sweep V2


@pytest.mark.parametrize("name", ["dc2_binary.raw", "dc2_ascii.raw"])
def test_nested_sweep_is_flat_with_the_deck_values(name):
    raw = read_raw(os.path.join(CASES, name))
    assert {"v(in1)", "v(in2)", "v(out)", "v(xdiv.m)"} <= set(raw)
    assert np.allclose(raw["v(in1)"], IN1, atol=1e-9)
    assert np.allclose(raw["v(in2)"], IN2, atol=1e-9)
    assert np.allclose(raw["v(out)"], 0.75 * IN1 + 0.25 * IN2, atol=1e-9)
    assert np.allclose(raw["v(xdiv.m)"], 0.875 * IN1 + 0.125 * IN2, atol=1e-9)
    assert raw["v(out)"].dtype == float


def damaged(tmp_path, cut=None, overwrite=None):
    data = bytearray(open(os.path.join(CASES, "dc2_binary.raw"), "rb").read())
    if cut is not None:
        data = data[:cut]
    if overwrite is not None:
        at, new = overwrite
        if isinstance(at, bytes):                   # at the first occurrence of a marker
            at = data.index(at)
        data[at:at + len(new)] = new
    path = tmp_path / "garbled.raw"
    path.write_bytes(bytes(data))
    return path


@pytest.mark.parametrize("how", [
    dict(cut=-40),                                  # last points cut off
    dict(cut=200),                                  # header only, half of it
    dict(overwrite=(b"No. Variables", b"#" * 40)),  # header structure overwritten
    dict(overwrite=(b"Variables:\n", b"Binary:\n")),  # data starts where names should
    dict(overwrite=(-64, b"\xff" * 16)),            # values overwritten (NaN)
    dict(cut=0),                                    # empty file
])
def test_garbled_file_is_an_error_naming_it(tmp_path, how):
    path = damaged(tmp_path, **how)
    with pytest.raises(RawFileError, match="garbled.raw"):
        read_raw(path)


def test_missing_file_is_an_error_naming_it(tmp_path):
    with pytest.raises(RawFileError, match="nowhere.raw"):
        read_raw(tmp_path / "nowhere.raw")


def test_error_is_a_value_error(tmp_path):
    shutil.copy(os.path.join(CASES, "dc2_binary.raw"), tmp_path / "x.raw")
    assert issubclass(RawFileError, ValueError)
    assert len(read_raw(tmp_path / "x.raw")["v(out)"]) == 15
