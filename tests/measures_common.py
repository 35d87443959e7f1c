import subprocess

from test_measures import FIGURE, NGSPICE, inline


def run_case(path, folder):
    """Run one case deck with its measure snippets inlined and return its printed figures and log."""
    deck = folder / path.name
    deck.write_text(inline(path.read_text()))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([NGSPICE, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    figures = {}
    for key, value in FIGURE.findall(result.stdout):
        figures.setdefault(key, []).append(float(value))
    return figures, result.stdout + result.stderr
