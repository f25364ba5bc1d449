"""The channel deck's replayed circuit holds the instances of the channel's top level less its phase generator."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def _cards(text):
    """Instance cards of a netlist, continuation lines joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())
    return cards


def _block(text, name):
    start = text.index(f".subckt {name} ")
    end = text.index(f".ends {name}", start)
    return [card for card in _cards(text[start:end]) if card[0] in "xXcC"]


def test_replayed_channel_is_the_top_level_less_the_phase_generator():
    top = _block((ROOT / "circuits" / "carmix.spice").read_text(), "carmix")
    replay = _block((ROOT / "benches" / "channel_replay.inc").read_text(), "carmix_lo_replay")
    expected = [card for card in top if not card.startswith("xpg ")]
    found = [card for card in replay if not card.startswith("XMpgref ")]
    assert found == expected
    assert len(top) == len(expected) + 1
    # the replaced instance and its stand-in come last, so the shared devices draw the same mismatch
    assert top[-1].startswith("xpg ")
    assert replay[-1].startswith("XMpgref ")


def test_replayed_reference_diode_is_the_phase_generators():
    generator = (ROOT / "circuits" / "phase_gen.spice").read_text()
    reference = next(card for card in _cards(generator) if card.startswith("XMref "))
    replay = (ROOT / "benches" / "channel_replay.inc").read_text()
    copy = next(card for card in _cards(replay) if card.startswith("XMpgref "))
    assert copy.split()[1:] == reference.split("$")[0].split()[1:]
