"""Record table tests"""

import re

import pytest
from conftest import CASES

from bablna import records


def cells(text):
    found = (re.match(r"^\s*(?:\* )?- (.*)$", line) for line in text.splitlines())
    return [match[1].strip() for match in found if match]


def test_known_records_table():
    text = records.records_rst(CASES / "record_linearity.csv", CASES / "record_twotone.csv")
    print(text)
    found = cells(text)
    assert found[:3] == ["Frequency", "slow_hot", "tt"]
    assert found[3:6] == ["3 GHz", "-16.2 / -25.9", "-17.3 / -26.7"]
    assert found[6:9] == ["10 GHz", "failed: no run", "-14.8 / -25.0"]
    assert found[9:14] == ["Corner", "Tones", "Transistors", "Model", "Difference (dB)"]
    assert found[14:19] == ["fast_cold", "5.40 and 5.41 GHz", "-16.6", "-16.6", "-0.0"]
    assert found[19:24] == ["tt", "5.40 and 5.41 GHz", "-14.7", "-14.9", "-0.2"]


def test_garbled_record_fails(tmp_path):
    garbled = tmp_path / "linearity.csv"
    garbled.write_text((CASES / "record_linearity.csv").read_text().replace("-26.73", "-26.7x"))
    with pytest.raises(ValueError, match="no number"):
        records.records_rst(garbled, CASES / "record_twotone.csv")

    # a shifted line puts a number where the status belongs
    shifted = tmp_path / "shifted.csv"
    shifted.write_text((CASES / "record_linearity.csv").read_text().replace("-26.73", "-26,73"))
    with pytest.raises(ValueError, match="neither ok nor failed"):
        records.records_rst(shifted, CASES / "record_twotone.csv")


def test_missing_corner_fails(tmp_path):
    short = tmp_path / "linearity.csv"
    short.write_text("\n".join((CASES / "record_linearity.csv").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ValueError, match="tt at 10 GHz: missing"):
        records.records_rst(short, CASES / "record_twotone.csv")


def test_missing_record_fails(tmp_path):
    assert records.main(["rst", str(tmp_path / "records.rst"), "--linearity", str(tmp_path / "none.csv")]) == 1
    assert not (tmp_path / "records.rst").exists()
