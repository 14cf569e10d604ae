"""Tests of the kit overlay (sintap/kit.py): one token changed in each varactor model file, and a
missing or garbled model file fails."""

import os
import shutil
from pathlib import Path

import pytest

from sintap import kit

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "kit"


def fake_kit(root, text_of):
    """A kit root whose models folder holds the two varactor files (text_of(name) -> text or None)
    and one other model file, plus another kit beside it."""
    models = root / kit.MODELS
    models.mkdir(parents=True)
    for name in kit.FILES:
        text = text_of(name)
        if text is not None:
            (models / name).write_text(text)
    (models / "other_mod.lib").write_text("* another model file of the case kit\n")
    (root / "ihp-sg13g2" / "libs.ref").mkdir()
    (root / "nokit").mkdir()
    return root


def test_installed_card_gets_exactly_one_token_changed(tmp_path):
    text = (CASES / "installed.lib").read_text()
    installed = fake_kit(tmp_path / "pdk", lambda name: text)
    lines = kit.build(installed, tmp_path / "overlay")
    assert len(lines) == 2 and all("0.1 -> 0.3357" in line for line in lines)
    for name in kit.FILES:
        new = (tmp_path / "overlay" / kit.MODELS / name)
        assert not new.is_symlink()
        assert kit.changed_tokens(text, new.read_text()) == [("0.1", "0.3357")]
    # everything else is a link to the installed kit
    assert (tmp_path / "overlay" / kit.MODELS / "other_mod.lib").is_symlink()
    assert (tmp_path / "overlay" / "ihp-sg13g2" / "libs.ref").is_symlink()
    assert (tmp_path / "overlay" / "nokit").resolve() == installed / "nokit"


def test_a_kit_that_carries_the_fix_is_linked_unchanged(tmp_path):
    text = (CASES / "mended.lib").read_text()
    installed = fake_kit(tmp_path / "pdk", lambda name: text)
    lines = kit.build(installed, tmp_path / "overlay")
    assert all("already carries" in line for line in lines)
    for name in kit.FILES:
        assert (tmp_path / "overlay" / kit.MODELS / name).is_symlink()


@pytest.mark.parametrize("case", ["other_vj.lib", "no_card.lib", "two_cards.lib"])
def test_a_garbled_model_file_fails(tmp_path, case):
    text = (CASES / case).read_text()
    installed = fake_kit(tmp_path / "pdk", lambda name: text)
    with pytest.raises(kit.KitError):
        kit.build(installed, tmp_path / "overlay")
    assert not (tmp_path / "overlay").exists()


def test_a_missing_model_file_fails(tmp_path):
    text = (CASES / "installed.lib").read_text()
    # the mismatch twin is missing
    installed = fake_kit(tmp_path / "pdk", lambda name: text if name == kit.FILES[0] else None)
    with pytest.raises(kit.KitError, match="missing"):
        kit.build(installed, tmp_path / "overlay")


def test_the_overlay_is_not_the_installed_kit(tmp_path):
    text = (CASES / "installed.lib").read_text()
    installed = fake_kit(tmp_path / "pdk", lambda name: text)
    with pytest.raises(kit.KitError):
        kit.build(installed, installed)


def test_main_exits_non_zero_on_a_garbled_kit(tmp_path, capsys):
    text = (CASES / "other_vj.lib").read_text()
    installed = fake_kit(tmp_path / "pdk", lambda name: text)
    assert kit.main([str(tmp_path / "overlay"), "--installed", str(installed)]) == 1
    assert "neither" in capsys.readouterr().err


def installed_kit():
    root = os.environ.get("SINTAP_INSTALLED_PDK_ROOT") or os.environ.get("PDK_ROOT")
    return Path(root) if root and (Path(root) / kit.MODELS / kit.FILES[0]).is_file() else None


def test_the_installed_kit_overlay_changes_one_token_a_file(tmp_path):
    """On the kit of this machine: each overlay file differs from the installed one in dsubw's vj
    alone, or is a link where the installed kit already carries the fix."""
    root = installed_kit()
    if root is None:
        pytest.fail("no installed ihp-sg13g2 kit under SINTAP_INSTALLED_PDK_ROOT or PDK_ROOT")
    if (root / kit.MODELS / kit.FILES[0]).resolve().is_relative_to(Path(__file__).resolve().parents[2]):
        pytest.fail("PDK_ROOT points into this project's overlay: set SINTAP_INSTALLED_PDK_ROOT to the installed kit")
    kit.build(root, tmp_path / "overlay")
    for name in kit.FILES:
        before = (root / kit.MODELS / name).read_text()
        after = (tmp_path / "overlay" / kit.MODELS / name).read_text()
        assert kit.changed_tokens(before, after) in ([("0.1", "0.3357")], [])
