# ------------------------------------------------------------------------------
# spice_figures.py: run a test deck in ngspice and read its figures
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_deck(text):
    """Run a deck whose $ROOT stands for the project root; return its figures."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as deck:
            deck.write(text.replace("$ROOT", ROOT))
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                                capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match and not line.lstrip().startswith(("i(", "v(")):
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr
