# ============================================================================
# test_rawfile.py : tests of the ngspice raw file reader
# ============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rawfile  # noqa: E402

CASES = ROOT / "tests" / "cases"

TAU = 1e-9
RAMP_START = 0.45e-9
RAMP = 0.1e-9


# ----------------------------------------------------------------------------
# Raw file writer
# ----------------------------------------------------------------------------

def raw_header(vectors, kind, flags="real", points=None):
    names = list(vectors)
    points = len(vectors[names[0]]) if points is None else points
    lines = [
        "Title: synthetic",
        "Date: none",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind_name = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind_name}")
    lines.append(kind + ":")
    return ("\n".join(lines) + "\n").encode("ascii")


def write_raw(path, vectors, ascii=False, **options):
    """Write vectors (time first) as an ngspice raw file."""
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in vectors])
    if ascii:
        body = []
        for index, row in enumerate(table):
            body.append(f" {index}\t{row[0]:.15e}")
            body += [f"\t{value:.15e}" for value in row[1:]]
        data = raw_header(vectors, "Values", **options) + ("\n".join(body) + "\n").encode("ascii")
    else:
        data = raw_header(vectors, "Binary", **options) + table.astype("<f8").tobytes()
    Path(path).write_bytes(data)
    return path


def sample_vectors():
    time = np.linspace(0.0, 1e-9, 11)
    return {"time": time, "v(a)": np.sin(time * 1e9), "b": time * 2e9}


# ----------------------------------------------------------------------------
# Real ngspice files
# ----------------------------------------------------------------------------

def step_response(time):
    """Response of the RC to the input ramp, valid after the ramp."""
    after_ramp = time - RAMP_START - RAMP
    return 1.0 - TAU / RAMP * (1.0 - math.exp(-RAMP / TAU)) * np.exp(-after_ramp / TAU)


# ----------------------------------------------------------------------------
# Real ngspice output, written at test time from tests/cases/rc_step.cir
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def rc_step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(CASES / "rc_step.cir", folder)
    subprocess.run(["ngspice", "-b", "rc_step.cir"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=120)
    return {"binary": folder / "rc_step.rawbin", "ascii": folder / "rc_step_ascii.rawbin"}


def test_binary_matches_rc_response(rc_step):
    vectors = rawfile.read(rc_step["binary"])
    assert list(vectors) == ["time", "v(in)", "v(out)"]
    time, out = vectors["time"], vectors["v(out)"]
    after = time > RAMP_START + RAMP + 0.05e-9
    assert np.max(np.abs(out[after] - step_response(time[after]))) < 2e-3
    assert out[time < RAMP_START].max() == pytest.approx(0.0, abs=1e-9)
    assert time[-1] == pytest.approx(3e-9)


def test_ascii_matches_binary(rc_step):
    binary = rawfile.read(rc_step["binary"])
    text = rawfile.read(rc_step["ascii"])
    assert list(text) == list(binary)
    for name in binary:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-12, atol=1e-18)


def test_select_by_plain_name(rc_step):
    vectors = rawfile.read(rc_step["binary"], ["out", "IN", "time"])
    assert list(vectors) == ["out", "IN", "time"]
    assert vectors["out"][-1] > 0.8


def test_missing_vector_raises(rc_step):
    with pytest.raises(rawfile.RawFileError, match="q0"):
        rawfile.read(rc_step["binary"], ["out", "q0"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("source", ["binary", "ascii"])
def test_truncated_file_raises(tmp_path, rc_step, source):
    data = rc_step[source].read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[: len(data) - 100])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_truncated_header_raises(tmp_path, rc_step):
    data = rc_step["binary"].read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:150])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


# ----------------------------------------------------------------------------
# Synthetic files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ascii", [False, True])
def test_round_trip(tmp_path, ascii):
    vectors = sample_vectors()
    loaded = rawfile.read(write_raw(tmp_path / "wave.raw", vectors, ascii=ascii))
    assert list(loaded) == ["time", "v(a)", "b"]
    for name in vectors:
        np.testing.assert_allclose(loaded[name], vectors[name], rtol=1e-14)


@pytest.mark.parametrize("ascii", [False, True])
def test_extra_data_raises(tmp_path, ascii):
    path = write_raw(tmp_path / "wave.raw", sample_vectors(), ascii=ascii)
    path.write_bytes(path.read_bytes() + (b"\t1.0\n" if ascii else b"\x00" * 8))
    with pytest.raises(rawfile.RawFileError, match="garbled"):
        rawfile.read(path)


def test_following_plot_is_ignored(tmp_path):
    first = write_raw(tmp_path / "first.raw", sample_vectors()).read_bytes()
    second = write_raw(tmp_path / "second.raw", {"time": [0.0, 1.0], "c": [5.0, 6.0]}).read_bytes()
    path = tmp_path / "both.raw"
    path.write_bytes(first + second)
    assert list(rawfile.read(path)) == ["time", "v(a)", "b"]


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 11", b"No. Points: eleven"),
    (b"No. Variables: 3", b"No. Variables: 0"),
    (b"\t1\tv(a)\tvoltage", b"\t7\tv(a)\tvoltage"),
    (b"\t1\tv(a)\tvoltage", b"v(a)"),
    (b"Flags: real", b"Flags: complex"),
    (b"Title: synthetic", b"Heading"),
    (b"Variables:\n", b""),
])
def test_garbled_header_raises(tmp_path, old, new):
    path = write_raw(tmp_path / "wave.raw", sample_vectors())
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_garbled_ascii_number_raises(tmp_path):
    path = write_raw(tmp_path / "wave.raw", sample_vectors(), ascii=True)
    text = path.read_bytes().replace(b"\t2.000000000000000e+00", b"\t2.0000x0000000000e+00", 1)
    path.write_bytes(text)
    with pytest.raises(rawfile.RawFileError, match="garbled"):
        rawfile.read(path)


def test_garbled_ascii_numbering_raises(tmp_path):
    path = write_raw(tmp_path / "wave.raw", sample_vectors(), ascii=True)
    path.write_bytes(path.read_bytes().replace(b"\n 5\t", b"\n 9\t", 1))
    with pytest.raises(rawfile.RawFileError, match="numbering"):
        rawfile.read(path)


def test_not_finite_raises(tmp_path):
    vectors = sample_vectors()
    vectors["b"][4] = np.nan
    with pytest.raises(rawfile.RawFileError, match="finite"):
        rawfile.read(write_raw(tmp_path / "wave.raw", vectors))


def test_time_backwards_raises(tmp_path):
    vectors = sample_vectors()
    vectors["time"][[3, 4]] = vectors["time"][[4, 3]]
    with pytest.raises(rawfile.RawFileError, match="backwards"):
        rawfile.read(write_raw(tmp_path / "wave.raw", vectors))


def test_duplicate_vector_raises(tmp_path):
    path = write_raw(tmp_path / "wave.raw", sample_vectors())
    path.write_bytes(path.read_bytes().replace(b"\t2\tb\t", b"\t2\tv(a)\t", 1))
    with pytest.raises(rawfile.RawFileError, match="twice"):
        rawfile.read(path)
