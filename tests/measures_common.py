import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NGSPICE = "/usr/local/bin/ngspice"

INCLUDE = re.compile(r"^[ \t]*\.include[ \t]+(measure_\w+\.inc)[ \t]*$", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def inline(text):
    # signoff inlines every include of a deck, also inside .control
    return INCLUDE.sub(lambda match: (BENCHES / match.group(1)).read_text().rstrip("\n"), text)


def run_case(path, folder):
    """Run one case deck with its measure snippets inlined and return its printed figures and log."""
    return run_text(path.read_text(), path.name, folder)


def run_text(text, name, folder):
    """Run a deck given as text, written to folder as name, the same way as run_case."""
    deck = folder / name
    deck.write_text(inline(text))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([NGSPICE, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    figures = {}
    for key, value in FIGURE.findall(result.stdout):
        figures.setdefault(key, []).append(float(value))
    return figures, result.stdout + result.stderr
