import os
import shutil

import numpy as np
import pytest

import decks
import rawgen
from rfmeas import raw

BAND = ("--band", 800, 1000, "--centre", 900)


@pytest.fixture(scope="module")
def pi_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pi_lc")
    decks.sp(folder, "pi_lc")
    return folder


def copy_with(source, folder, change):
    os.makedirs(folder, exist_ok=True)
    for name in ("sp_port1.raw", "sp_port2.raw"):
        shutil.copy(os.path.join(source, name), folder)
    path = os.path.join(folder, "sp_port2.raw")
    with open(path, "rb") as handle:
        blob = handle.read()
    with open(path, "wb") as handle:
        handle.write(change(blob))


@pytest.mark.parametrize("cut", [0.3, 0.999])
def test_truncated_file_fails(pi_run, tmp_path, rfmeas, cut):
    copy_with(pi_run, tmp_path, lambda blob: blob[:int(len(blob) * cut)])
    result = rfmeas("sp", "--dir", tmp_path, *BAND)
    assert result.code != 0
    assert "truncated" in result.err
    assert not result.figures


def test_garbled_header_fails(pi_run, tmp_path, rfmeas):
    def garble(blob):
        start = blob.index(b"No. Variables")
        return blob[:start] + b"\x9c\x01#~ \x00garbage\n" + blob[start + 20:]
    copy_with(pi_run, tmp_path, garble)
    result = rfmeas("sp", "--dir", tmp_path, *BAND)
    assert result.code != 0
    assert "garbled" in result.err


def test_garbled_data_fails(pi_run, tmp_path, rfmeas):
    # bytes slipped into the data leave the next plot out of step
    def garble(blob):
        start = blob.index(b"Binary:\n") + 8 + 1000
        return blob[:start] + b"\x00\x01\x02" + blob[start:]
    copy_with(pi_run, tmp_path, garble)
    result = rfmeas("sp", "--dir", tmp_path, *BAND)
    assert result.code != 0
    assert "garbled" in result.err


def test_missing_file_fails(tmp_path, rfmeas):
    result = rfmeas("sp", "--dir", tmp_path, *BAND)
    assert result.code != 0
    assert "sp_port1.raw" in result.err


def test_missing_folder_fails(rfmeas):
    result = rfmeas("sp", *BAND)
    assert result.code != 0
    assert "SIGNOFF_DIR" in result.err


def test_ascii_reads_as_binary(pi_run, tmp_path, rfmeas):
    decks.sp(tmp_path, "pi_lc", filetype="ascii")
    binary = rfmeas("sp", "--dir", pi_run, *BAND)
    text = rfmeas("sp", "--dir", tmp_path, *BAND)
    assert binary.code == 0 and text.code == 0, binary.err + text.err
    assert text.figures == pytest.approx(binary.figures, abs=1e-9)
    with open(os.path.join(tmp_path, "sp_port1.raw"), "rb") as handle:
        assert b"Values:" in handle.read(2000)


def test_truncated_ascii_fails(tmp_path, rfmeas):
    decks.sp(tmp_path, "pi_lc", filetype="ascii")
    path = os.path.join(tmp_path, "sp_port1.raw")
    with open(path, "rb") as handle:
        blob = handle.read()
    with open(path, "wb") as handle:
        handle.write(blob[:len(blob) // 2])
    result = rfmeas("sp", "--dir", tmp_path, *BAND)
    assert result.code != 0
    assert "truncated" in result.err


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    path = os.path.join(tmp_path, "made.raw")
    time = np.linspace(0, 1e-9, 7)
    frequency = np.array([1e6, 2e6, 3e6])
    response = np.array([1 + 2j, -3.5 + 0.25j, 1e-12 - 1e12j])
    rawgen.write(path, [
        ("Transient Analysis", [("time", "time", time), ("v(out)", "voltage", np.sin(time * 1e9))]),
        ("AC Analysis", [("frequency", "frequency", frequency.astype(complex)),
                         ("i(vsense1)", "current", response)]),
    ], binary=binary)
    first, second = raw.read(path)
    assert first.vector("v(out)") == pytest.approx(np.sin(time * 1e9), abs=1e-15)
    assert first.vector("out") is first.vector("v(out)")
    assert second.scale == pytest.approx(frequency)
    assert second.vector("vsense1#branch") == pytest.approx(response, rel=1e-15)
