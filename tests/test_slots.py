"""Core slots of the benches' ngspice runs"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402


def test_live_urgent_run_is_seen(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "URGENT_DIR", tmp_path)
    (tmp_path / f"{os.getpid()}-1").touch()
    assert spice.urgent_waiting()


def test_marker_of_ended_process_is_dropped(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "URGENT_DIR", tmp_path)
    done = subprocess.Popen(["true"])
    done.wait()
    marker = tmp_path / f"{done.pid}-1"
    marker.touch()
    assert not spice.urgent_waiting()
    assert not marker.exists()


def test_no_folder_means_no_urgent_run(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "URGENT_DIR", tmp_path / "absent")
    assert not spice.urgent_waiting()


def test_urgent_run_starts_and_leaves_no_marker(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "URGENT_DIR", tmp_path)
    monkeypatch.setattr(spice, "SLOT_LOCK", tmp_path / "slots.lock")
    monkeypatch.setattr(spice, "urgent", True)
    monkeypatch.setattr(spice, "running_simulators", lambda: 0)
    process = spice.start_when_free(["true"])
    assert process.wait() == 0
    assert [path.name for path in tmp_path.iterdir()] == ["slots.lock"]


def test_plain_run_waits_behind_an_urgent_one(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "URGENT_DIR", tmp_path)
    monkeypatch.setattr(spice, "SLOT_LOCK", tmp_path / "slots.lock")
    monkeypatch.setattr(spice, "running_simulators", lambda: 0)
    monkeypatch.setattr(spice, "POLL", 0.01)
    marker = tmp_path / f"{os.getpid()}-1"
    marker.touch()
    checks = []

    # Take the urgent run's marker away after a few looks, as its start would
    def waiting():
        checks.append(1)
        if len(checks) == 3:
            marker.unlink()
        return marker.exists()

    monkeypatch.setattr(spice, "urgent_waiting", waiting)
    process = spice.start_when_free(["true"])
    assert process.wait() == 0
    assert len(checks) == 3


def test_places_in_line(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(spice, "urgent", False)
    assert spice.level() == 1
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert spice.level() == 0
    monkeypatch.setattr(spice, "urgent", True)
    assert spice.level() == 2


def test_plain_run_starts_and_leaves_no_marker(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(spice, "URGENT_DIR", tmp_path / "urgent")
    monkeypatch.setattr(spice, "PLAIN_DIR", tmp_path / "plain")
    monkeypatch.setattr(spice, "SLOT_LOCK", tmp_path / "slots.lock")
    monkeypatch.setattr(spice, "running_simulators", lambda: 0)
    process = spice.start_when_free(["true"])
    assert process.wait() == 0
    assert list((tmp_path / "plain").iterdir()) == []


def test_sample_waits_behind_a_plain_run_and_a_plain_run_does_not(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "URGENT_DIR", tmp_path / "urgent")
    monkeypatch.setattr(spice, "PLAIN_DIR", tmp_path / "plain")
    monkeypatch.setattr(spice, "SLOT_LOCK", tmp_path / "slots.lock")
    monkeypatch.setattr(spice, "running_simulators", lambda: 0)
    monkeypatch.setattr(spice, "POLL", 0.01)
    checks = []

    # A plain run waits until the third look, as another bench's run would until its start
    def waiting():
        checks.append(1)
        return len(checks) < 3

    monkeypatch.setattr(spice, "plain_waiting", waiting)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert spice.start_when_free(["true"]).wait() == 0
    assert len(checks) == 3

    # A plain run does not look at other plain runs
    checks.clear()
    monkeypatch.delenv("SIGNOFF_SEED")
    assert spice.start_when_free(["true"]).wait() == 0
    assert checks == []


def test_spiceinit_is_written_whole_and_left_alone_when_unchanged(tmp_path, monkeypatch):
    pdk = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    pdk.mkdir(parents=True)
    for name in spice.OSDI:
        (pdk / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    spice.write_spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    text = path.read_text()
    assert text.startswith("set num_threads=1\n")
    assert text.count("osdi ") == len(spice.OSDI)
    inode = path.stat().st_ino
    spice.write_spiceinit(tmp_path)
    assert path.stat().st_ino == inode
    assert sorted(item.name for item in tmp_path.iterdir()) == [".spiceinit", "pdk"]


def test_spiceinit_fails_without_a_kit_model(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.write_spiceinit(tmp_path)
