import shutil
from pathlib import Path

import pytest

from mc.decks import MEASURING_MODULES, DeckError, deck_key, measuring_digest
from mc.setup import run_identity

PACKAGE = Path(__file__).resolve().parents[2] / "reference" / "mc"
DECK = "* deck\n.control\ntran 1e-12 1e-9\nquit\n.endc\n.end\n"


def copied(folder):
    for name in MEASURING_MODULES:
        shutil.copy(PACKAGE / name, folder / name)
    return folder


def test_copy_gives_the_package_digest(tmp_path):
    assert measuring_digest(copied(tmp_path)) == measuring_digest()


@pytest.mark.parametrize("name", MEASURING_MODULES)
def test_edited_module_changes_the_key(tmp_path, name):
    folder = copied(tmp_path)
    before = measuring_digest(folder)
    text = (folder / name).read_text()
    (folder / name).write_text(text.replace("\n", "\n\n", 1))
    after = measuring_digest(folder)
    assert after != before

    key = deck_key(DECK, run_identity("ngspice-45", "models.lib", before))
    assert deck_key(DECK, run_identity("ngspice-45", "models.lib", before)) == key
    assert deck_key(DECK, run_identity("ngspice-45", "models.lib", after)) != key

    (folder / name).write_text(text)
    assert measuring_digest(folder) == before


def test_missing_module_fails(tmp_path):
    folder = copied(tmp_path)
    (folder / MEASURING_MODULES[-1]).unlink()
    with pytest.raises(DeckError, match=MEASURING_MODULES[-1]):
        measuring_digest(folder)
