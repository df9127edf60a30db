"""Running small synthetic decks around the control-language templates."""

import subprocess

from jetskew.runs import runner


def run_control(text, folder, measures, timeout=60):
    """Run a deck in folder and return its values, failures and output.

    Any error line but a failed measure fails the caller: ngspice goes on after an error inside a control
    block, so a broken line of a template would otherwise show only as a wrong or missing value. The
    criterion leaves a delay clipped to the window's end where its measure finds no crossing.
    """
    (folder / "deck.sp").write_text(text)
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = process.stdout + process.stderr
    (folder / "deck.log").write_text(output)
    assert process.returncode == 0, f"ngspice exit code {process.returncode}, log in {folder}"
    errors = [line.strip() for line in output.splitlines()
              if line.strip().lower().startswith("error") and not line.strip().startswith("Error: measure ")]
    assert not errors, f"ngspice errors, log in {folder}: {errors}"
    values, failures, _ = runner.parse_output(output, measures)
    return values, failures, output
