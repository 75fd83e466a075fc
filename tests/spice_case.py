"""Runs a small case deck in ngspice and reads the figures that it prints."""
import re
import subprocess


def run_deck(folder, name, text):
    path = folder / name
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60, cwd=folder)
    return result.stdout + result.stderr


def figure(output, name):
    """The last value printed as "name = value"; a missing or garbled one fails."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    assert found, output
    return float(found[-1])
