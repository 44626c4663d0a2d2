import numpy as np
import pytest

from bazca.rawfile import RawFileError, read_raw


@pytest.mark.parametrize("index", [0, 1])
def test_rc_step_has_its_time_constant(rc_step, index):
    plot = read_raw(rc_step[index])[0]
    time = plot.scale
    out = plot["v(out)"]
    at_tau = np.interp(1e-6 + 1e-9, time, out)
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert plot["v(in)"][-1] == pytest.approx(1.0)


def test_binary_and_ascii_agree(rc_step):
    binary, ascii_ = (read_raw(path)[0] for path in rc_step)
    assert np.allclose(binary.scale, ascii_.scale, rtol=1e-6)
    assert np.allclose(binary["v(out)"], ascii_["v(out)"], atol=1e-6)


@pytest.mark.parametrize("index", [0, 1])
def test_truncated_file_fails(rc_step, tmp_path, index):
    data = rc_step[index].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 40])
    with pytest.raises(RawFileError):
        read_raw(cut)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")


def test_garbled_header_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nthis is not a header\nBinary:\n")
    with pytest.raises(RawFileError):
        read_raw(garbled)


def test_unknown_vector_is_named(rc_step):
    plot = read_raw(rc_step[0])[0]
    with pytest.raises(KeyError, match="v\\(nowhere\\)"):
        plot["v(nowhere)"]
