import json
import math

import pytest

from apex_spread.store import StoreError, read_sealed, refusal, write_sealed

FORM = "apex-spread test 1"
PAYLOAD = {"values": {"p0_delay": 1.25e-10, "p0_slew": 3.5e-11}, "points": 1}


def read(path):
    return read_sealed(path, FORM, refusal("test file", path, "rerun the test to rebuild it"))


def edit(path, old: str, new: str):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_round_trip_keeps_every_double(tmp_path):
    path = tmp_path / "entry.json"
    payload = {"values": {"a": 0.1 + 0.2, "b": 1e-15 / 3}}
    write_sealed(path, FORM, payload)
    assert read(path) == payload


@pytest.mark.parametrize("old, new, problem", [
    ("1.25e-10", "1.25e-09", "does not match its own sha256"),
    ("1.25e-10", "NaN", "non-finite number NaN"),
    ("1.25e-10", "-Infinity", "non-finite number -Infinity"),
    ("1.25e-10", "1e999", "non-finite number 1e999"),
    ('3.5e-11', '3.5e-11,', "garbled"),
    (f'"{FORM}"', '"apex-spread test 0"', "has format 'apex-spread test 0'"),
])
def test_edited_or_damaged_file_is_refused_by_name(tmp_path, old, new, problem):
    path = tmp_path / "entry.json"
    write_sealed(path, FORM, PAYLOAD)
    edit(path, old, new)
    with pytest.raises(StoreError, match=problem) as raised:
        read(path)
    message = str(raised.value)
    assert str(path) in message and message.endswith("rerun the test to rebuild it")
    assert "\n" not in message


def test_missing_key_of_the_seal_is_refused(tmp_path):
    path = tmp_path / "entry.json"
    path.write_text(json.dumps({"format": FORM, "payload": PAYLOAD}))
    with pytest.raises(StoreError, match="is not a sealed file"):
        read(path)


def test_missing_unreadable_and_non_utf8_files_are_refused(tmp_path):
    with pytest.raises(StoreError, match="is missing"):
        read(tmp_path / "absent.json")
    path = tmp_path / "entry.json"
    path.write_bytes(b'{"format": "\xff"}')
    with pytest.raises(StoreError, match="is not UTF-8 text"):
        read(path)


def test_non_finite_value_is_never_written(tmp_path):
    path = tmp_path / "entry.json"
    with pytest.raises(StoreError, match="was not written"):
        write_sealed(path, FORM, {"values": {"p0_delay": math.nan}})
    assert not list(tmp_path.iterdir())


def test_key_order_of_the_payload_survives(tmp_path):
    path = tmp_path / "entry.json"
    payload = {"process": 1.0, "voltage": 1.8, "temperature": 25.0}
    write_sealed(path, FORM, payload)
    assert list(read(path)) == ["process", "voltage", "temperature"]


def test_integer_keys_read_back_as_the_reader_sees_them(tmp_path):
    path = tmp_path / "entry.json"
    write_sealed(path, FORM, {"points": {1: 1.0, 2: 2.0, 10: 3.0}})
    assert read(path) == {"points": {"1": 1.0, "2": 2.0, "10": 3.0}}


def test_value_json_cannot_hold_is_refused_in_one_line(tmp_path):
    path = tmp_path / "entry.json"
    with pytest.raises(StoreError, match="was not written"):
        write_sealed(path, FORM, {"values": {"p0_delay": {1.0}}})
    assert not list(tmp_path.iterdir())
