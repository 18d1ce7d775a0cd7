import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import ngspice_run  # noqa: E402

CASES = Path(__file__).parent / "cases" / "shared_runs"


def deck_with(tmp_path, name, net):
    folder = tmp_path / name
    folder.mkdir()
    shutil.copy(CASES / net, folder / "divider_net.spice")
    shutil.copy(CASES / "divider.sp", folder / "divider.sp")
    return folder / "divider.sp", dict(os.environ, SHARED_CASES=str(folder))


def test_key_ignores_comments_and_paths(tmp_path):
    one, env_one = deck_with(tmp_path, "one", "divider_net.spice")
    two, env_two = deck_with(tmp_path, "two", "divider_net_commented.spice")
    assert ngspice_run.content_key(one, env_one) == ngspice_run.content_key(two, env_two)


def test_key_follows_included_content(tmp_path):
    one, env_one = deck_with(tmp_path, "one", "divider_net.spice")
    two, env_two = deck_with(tmp_path, "two", "divider_net_changed.spice")
    assert ngspice_run.content_key(one, env_one) != ngspice_run.content_key(two, env_two)


def test_missing_include_fails(tmp_path):
    deck, _ = deck_with(tmp_path, "one", "divider_net.spice")
    with pytest.raises(OSError):
        ngspice_run.content_key(deck, dict(os.environ, SHARED_CASES=str(tmp_path / "nowhere")))


def test_equal_decks_share_one_run(tmp_path):
    shared = tmp_path / "shared"
    one, env_one = deck_with(tmp_path, "one", "divider_net.spice")
    two, env_two = deck_with(tmp_path, "two", "divider_net_commented.spice")
    first = ngspice_run.run(one, one.parent, env_one | {ngspice_run.SHARED_ENV: str(shared)}, ["divider.txt"])
    second = ngspice_run.run(two, two.parent, env_two | {ngspice_run.SHARED_ENV: str(shared)}, ["divider.txt"])
    assert "v(mid) = 5.000000e-01" in first
    assert second == first
    assert (two.parent / "divider.txt").read_text() == (one.parent / "divider.txt").read_text()
    assert ngspice_run.shared_count(one.parent) == 0
    assert ngspice_run.shared_count(two.parent) == 1


def test_changed_deck_runs_again(tmp_path):
    shared = tmp_path / "shared"
    one, env_one = deck_with(tmp_path, "one", "divider_net.spice")
    two, env_two = deck_with(tmp_path, "two", "divider_net_changed.spice")
    ngspice_run.run(one, one.parent, env_one | {ngspice_run.SHARED_ENV: str(shared)})
    second = ngspice_run.run(two, two.parent, env_two | {ngspice_run.SHARED_ENV: str(shared)})
    assert "v(mid) = 7.500000e-01" in second
    assert ngspice_run.shared_count(two.parent) == 0


def test_without_sharing_nothing_is_kept(tmp_path):
    one, env_one = deck_with(tmp_path, "one", "divider_net.spice")
    ngspice_run.run(one, one.parent, env_one)
    assert (one.parent / "divider.txt").exists()
    assert not list(tmp_path.rglob("*.json"))


def test_error_fails_and_is_not_shared(tmp_path):
    shared = tmp_path / "shared"
    deck = tmp_path / "broken.sp"
    shutil.copy(CASES / "broken.sp", deck)
    for _ in range(2):
        with pytest.raises(ngspice_run.BenchError):
            ngspice_run.run(deck, tmp_path, dict(os.environ, FOSSE_SHARED_RUNS=str(shared)))
    assert not list(shared.glob("*.json"))
