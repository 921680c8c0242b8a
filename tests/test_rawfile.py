"""Raw file reader tests"""

import numpy as np
import pytest
from conftest import run_deck

from bablna.rawfile import MissingVectorError, RawFileError, read_raw

# series 25 ohm, then 100 ohm across port 2: Zin = 25 + 100 || 50
S11_FORMS = (25 + 100 * 50 / 150 - 50) / (25 + 100 * 50 / 150 + 50)


@pytest.fixture(scope="module")
def forms(tmp_path_factory):
    return run_deck("raw_forms.sp", tmp_path_factory.mktemp("raw_forms"))


def damaged(folder, name, edit, suffix="bad"):
    path = folder / f"{suffix}_{name}"
    path.write_bytes(edit((folder / name).read_bytes()))
    return path


def expect_error(path, words):
    with pytest.raises(RawFileError) as caught:
        read_raw(path)
    print(f"  {path.name}: raised '{caught.value}'")
    assert any(word in str(caught.value) for word in words)


@pytest.mark.parametrize("name", ["binary.raw", "ascii.raw"])
def test_reads_both_plots(forms, name):
    raw = read_raw(forms / name)
    print(f"  {name}: plots {[(p.name, p.points, p.is_complex) for p in raw.plots]}")
    assert [p.name for p in raw.plots] == ["SP Analysis", "Noise Spectral Density Curves"]

    sp = raw.plot("SP Analysis")
    assert sp.is_complex and sp.points == 11
    assert np.allclose(sp["frequency"].real, np.linspace(1e9, 11e9, 11), rtol=1e-12)
    assert np.allclose(sp["s_1_1"], S11_FORMS, rtol=1e-9, atol=1e-12)

    noise = raw.plot("noise spectral density curves")
    assert not noise.is_complex and noise.points == 11
    assert noise.kind("inoise_spectrum") == "voltage-density"
    assert np.all(noise["onoise_spectrum"] > 0)


def test_binary_matches_ascii(forms):
    binary = read_raw(forms / "binary.raw")
    ascii = read_raw(forms / "ascii.raw")
    for vector in ("s_1_1", "s_2_1", "v(out)", "inoise_spectrum"):
        error = np.max(np.abs(binary[vector] - ascii[vector]) / np.abs(binary[vector]))
        print(f"  {vector}: largest relative difference {error:.2e}")
        assert error < 1e-12


def test_names_ignore_case(forms):
    raw = read_raw(forms / "binary.raw")
    assert np.array_equal(raw["S_2_1"], raw["s_2_1"])
    assert np.array_equal(raw["V(OUT)"], raw["v(out)"])
    print(f"  S_2_1 and s_2_1 give the same {len(raw['s_2_1'])} points")


def test_missing_vector(forms):
    raw = read_raw(forms / "binary.raw")
    with pytest.raises(MissingVectorError) as caught:
        raw["s_3_1"]
    print(f"  raised '{caught.value}'")
    assert "s_3_1" in str(caught.value)
    with pytest.raises(MissingVectorError):
        raw.plot("SP Analysis")["inoise_spectrum"]
    with pytest.raises(MissingVectorError):
        raw.plot("AC Analysis")


def test_ambiguous_vector(forms):
    raw = read_raw(forms / "binary.raw")
    with pytest.raises(RawFileError) as caught:
        raw["frequency"]
    print(f"  raised '{caught.value}'")
    assert len(raw.plot("SP Analysis")["frequency"]) == 11


def test_missing_file(tmp_path):
    expect_error(tmp_path / "none.raw", ["cannot read"])


@pytest.mark.parametrize("content", [b"", b"\n  \n"])
def test_empty_file(tmp_path, content):
    path = tmp_path / "empty.raw"
    path.write_bytes(content)
    expect_error(path, ["empty"])


@pytest.mark.parametrize("cut", [8, 100, 1000])
def test_truncated_binary(forms, cut):
    path = damaged(forms, "single.raw", lambda blob: blob[:-cut], f"cut{cut}")
    expect_error(path, ["truncated"])


def test_binary_header_only(forms):
    path = damaged(forms, "single.raw", lambda blob: blob[:blob.index(b"Binary:\n") + 8])
    expect_error(path, ["truncated"])


def test_truncated_last_plot(forms):
    path = damaged(forms, "binary.raw", lambda blob: blob[:-16])
    expect_error(path, ["truncated"])


@pytest.mark.parametrize("lines", [1, 5, 40])
def test_truncated_ascii(forms, lines):
    path = damaged(forms, "ascii.raw",
                   lambda blob: b"\n".join(blob.rstrip().split(b"\n")[:-lines]) + b"\n", f"cut{lines}")
    expect_error(path, ["truncated"])


def test_truncated_ascii_first_plot(forms):
    # Drop the last point of the first plot, so the next plot's header arrives early
    def edit(blob):
        head, tail = blob.split(b"\nTitle:", 1)
        head = head[:head.rindex(b"\n 10\t")]
        return head + b"\nTitle:" + tail
    expect_error(damaged(forms, "ascii.raw", edit), ["truncated"])


GARBLED = {
    "points": (b"No. Points: 11", b"No. Points: 1x"),
    "variables": (b"No. Variables: 19", b"No. Variables: 18"),
    "flags": (b"Flags: complex", b"Flags: cmplx"),
    "key": (b"No. Points:", b"No Pints"),
    "marker": (b"Variables:\n", b"Varia\x00bles\n"),
    "noise": (b"Plotname: SP", b"\xff\xfe\x00\x13\x07SP"),
    "short": (b"No. Points: 11", b"No. Points: 10"),
    "lost": (b"Plotname: SP Analysis\n", b""),
}


@pytest.mark.parametrize("name", ["single.raw", "ascii.raw"])
@pytest.mark.parametrize("damage", list(GARBLED))
def test_garbled_header(forms, name, damage):
    old, new = GARBLED[damage]

    def edit(blob):
        assert old in blob
        return blob.replace(old, new, 1)
    expect_error(damaged(forms, name, edit, damage), ["header", "variable", "flags", "after plot", "bad"])


def test_bytes_after_binary(forms):
    path = damaged(forms, "single.raw", lambda blob: blob + b"\x01\x02\x03\x04")
    expect_error(path, ["after plot"])
