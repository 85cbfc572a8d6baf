import os
import subprocess
import sys
from pathlib import Path

import pytest

from shaflash import headroom

ROOT = Path(__file__).resolve().parents[1]


def devices():
    return headroom.preamp_devices(headroom.PREAMP.read_text())


def sweep_text(devices, points=None):
    names = [headroom.vector_name(instance) for instance, _, _ in devices]
    count = round((headroom.SWEEP_STOP - headroom.SWEEP_START) / headroom.SWEEP_STEP) + 1
    rows = [" v-sweep " + " ".join(names)]
    for index in range(count if points is None else points):
        level = headroom.SWEEP_START + index * headroom.SWEEP_STEP
        rows.append(f" {level:.7e} " + " ".join("1.0000000e-01" for _ in names))
    return "\n".join(rows) + "\n"


def test_headroom_passes():
    run = subprocess.run([sys.executable, "-m", "shaflash.headroom"], cwd=ROOT,
                         capture_output=True, text=True, timeout=900, env=dict(os.environ))
    assert run.returncode == 0, run.stdout + run.stderr
    for corner in headroom.CORNERS:
        assert corner in run.stdout
    for instance, _, _ in devices():
        assert instance in run.stdout


def test_parser_reads_a_whole_sweep():
    result = headroom.parse_sweep(sweep_text(devices()), devices())
    assert set(result) == {instance for instance, _, _ in devices()}
    assert all(abs(margin - 0.1) < 1e-9 for margin, _ in result.values())


def test_parser_rejects_truncated_output():
    text = sweep_text(devices())
    with pytest.raises(headroom.HeadroomError):
        headroom.parse_sweep(text[: len(text) // 2], devices())


def test_parser_rejects_a_cut_row():
    text = sweep_text(devices()).rstrip("\n")
    with pytest.raises(headroom.HeadroomError):
        headroom.parse_sweep(text[:-20], devices())


def test_parser_rejects_a_missing_device():
    text = sweep_text(devices()[:-1])
    with pytest.raises(headroom.HeadroomError):
        headroom.parse_sweep(text, devices())


def test_parser_rejects_empty_output():
    with pytest.raises(headroom.HeadroomError):
        headroom.parse_sweep("", devices())
