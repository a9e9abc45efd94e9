import re

import pytest

from motlane import pair_search, sim


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    if not all((sim.ROOT / "build" / "rtl" / name).is_file() for name in sim.LOGIC):
        pytest.skip("make rtl has not been run")
    return tmp_path


def settings_after_resets(text):
    lines = text.split("\n")
    blocks = []
    for index, line in enumerate(lines):
        if line.strip() == "reset":
            block = []
            for following in lines[index + 1:]:
                if not following.strip().startswith(("optran ", "option ")):
                    break
                block.append(following.strip())
            blocks.append(block)
    return blocks


def test_deck_keeps_its_own_settings(signoff_files):
    text = pair_search.deck(signoff_files / "run")
    assert ".include ../spice/pair_core.spice" not in text
    assert re.search(r"^\.include .*pair_core\.spice$", text, re.MULTILINE)
    blocks = settings_after_resets(text)
    assert len(blocks) >= 3 and blocks[0] and all(block == blocks[0] for block in blocks)


@pytest.mark.parametrize("settings", pair_search.ALTERNATIVES)
def test_alternatives_replace_every_reset_setting(signoff_files, settings):
    own = settings_after_resets(pair_search.deck(signoff_files / "run"))
    blocks = settings_after_resets(pair_search.deck(signoff_files / "run", settings))
    assert len(blocks) == len(own)
    assert all(block == settings for block in blocks)
