"""Running the hand-built decks of tests/cases."""

import subprocess
from pathlib import Path

from jetskew.kit import pdk_root

ROOT = Path(__file__).resolve().parents[1]


def run_hand_deck(deck, folder, timeout):
    """Fill in the kit and repository roots, run ngspice in folder, and return the deck text and the output."""
    text = deck.read_text().replace("<PDK_ROOT>", str(pdk_root())).replace("<ROOT>", str(ROOT))
    assert "<" not in text, f"{deck.name}: a placeholder is left"
    (folder / "deck.sp").write_text(text)
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = process.stdout + process.stderr
    (folder / "deck.log").write_text(output)
    assert process.returncode == 0, f"ngspice exit code {process.returncode}, log in {folder}"
    return text, output
