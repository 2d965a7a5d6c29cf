"""Tests of the delay_mux layout script's GDS handling and of the committed layout picture."""

import hashlib
import importlib.util
import pathlib
import struct

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / 'build' / 'layout' / 'delay_mux.gds'
PICTURE = ROOT / 'doc' / 'plots' / 'layout_delay_mux.png'

_spec = importlib.util.spec_from_file_location('delay_mux_layout', ROOT / 'layout' / 'delay_mux.py')
layout = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layout)


def record(kind, data=b''):
    return struct.pack('>HBB', 4 + len(data), kind, 2 if data else 0) + data


def dates():
    return struct.pack('>12H', 2026, 12, 21, 10, 30, 5, 2026, 12, 21, 10, 30, 6)


def picture_source(path):
    """The source line that layout/plot.py writes into its PNG."""
    data = path.read_bytes()
    at = 8
    while at < len(data):
        length, kind = struct.unpack('>I4s', data[at:at + 8])
        if kind == b'tEXt':
            key, _, text = data[at + 8:at + 8 + length].partition(b'\0')
            if key == b'Source':
                return text.decode()
        at += 12 + length
    return None


def test_dates_cleared_and_nothing_else(tmp_path):
    name = record(0x06, b'delay_mux\0')
    gds = (record(0x00, b'\x02\x58') + record(0x01, dates()) + record(0x02, b'LIB\0')
           + record(0x05, dates()) + name + record(0x07) + record(0x04))
    path = tmp_path / 'one.gds'
    path.write_bytes(gds)
    layout.clear_dates(path)
    cleared = path.read_bytes()
    assert len(cleared) == len(gds)
    assert cleared.count(bytes(24)) == 2
    assert b'\x07\xea' not in cleared
    assert name in cleared and b'LIB\0' in cleared


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / 'garbled.gds'
    path.write_bytes(b'\x00\x02\x01\x02' + bytes(8))
    with pytest.raises(ValueError, match='garbled'):
        layout.clear_dates(path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout.clear_dates(tmp_path / 'none.gds')


def test_picture_is_of_this_layout():
    # The picture is committed; after a change to the layout it must be made again with make layout-png.
    assert GDS.is_file(), f'{GDS} missing: make layout builds it'
    source = picture_source(PICTURE)
    assert source is not None, f'{PICTURE} carries no source line'
    assert hashlib.sha256(GDS.read_bytes()).hexdigest() in source
