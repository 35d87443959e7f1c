import math
import re
import subprocess
from pathlib import Path

from scipy.stats import chi2

FIGURE = re.compile(r"^\s*([A-Za-z_@][\w.@\[\]#]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no convergence|"
                   r"could not find|is not available|unknown (subckt|model|parameter)", re.IGNORECASE)


# offset planted at the ota input for the strobe gain, the same in the transistor and model decks
STROBE_PLANT = 0.5e-3


class MeasureError(Exception):
    pass


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return figures


def check_log(text, deck):
    for line in text.splitlines():
        if ERROR.search(line):
            raise MeasureError(f"{deck}: {line.strip()}")


def one(figures, name):
    values = figures.get(name.lower())
    if values is None:
        raise MeasureError(f"no value printed for {name}")
    if len(values) != 1:
        raise MeasureError(f"{len(values)} values printed for {name}")
    if not math.isfinite(values[0]):
        raise MeasureError(f"{name} is not finite")
    return values[0]


def run_deck(path, timeout=600):
    path = Path(path)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{path.name}: ngspice ran past {timeout} s") from error
    text = result.stdout + result.stderr
    path.with_suffix(".log").write_text(text)
    if result.returncode != 0:
        raise MeasureError(f"{path.name}: ngspice exited with {result.returncode}")
    check_log(text, path.name)
    return parse_figures(text)


# a dozen samples leave the sample sigma itself uncertain, so every sigma is taken at its one-sided 95 %
# upper confidence bound from the chi-square distribution
def sigma_upper(values, confidence=0.95):
    values = [float(v) for v in values]
    n = len(values)
    if n < 3:
        raise MeasureError(f"a sigma bound needs three samples or more, got {n}")
    if not all(math.isfinite(v) for v in values):
        raise MeasureError("a sample is not finite")
    mean = sum(values) / n
    s = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return s * math.sqrt((n - 1) / chi2.ppf(1 - confidence, n - 1))


def ugf_error_pct(f_model, f_transistors):
    if not (f_transistors > 0 and f_model > 0):
        raise MeasureError(f"unity-gain frequencies must be positive, got {f_model} and {f_transistors}")
    return abs(f_model - f_transistors) / f_transistors * 100


def noise_fit(f_low, s_low, f_high, s_high):
    """white density and flicker corner of s(f) = vn^2 (1 + fc / f) through two power densities"""
    if not (0 < f_low < f_high) or s_low <= 0 or s_high <= 0:
        raise MeasureError("noise fit needs two positive densities at rising frequencies")
    white = (s_high * f_high - s_low * f_low) / (f_high - f_low)
    if white <= 0:
        raise MeasureError("noise falls faster than 1/f, no white floor")
    corner = max((s_low - s_high) / (white * (1 / f_low - 1 / f_high)), 0.0)
    return math.sqrt(white), corner


def trim_steps(vos):
    """lsb and each bit's step from closed-loop input offsets keyed by signed code, 'half' for the half cell"""
    for key in (0, 1, 2, 4, 8, 16, 31, -31, "half"):
        if key not in vos:
            raise MeasureError(f"no offset at trim case {key}")
    lsb = (vos[31] - vos[-31]) / 62
    if lsb <= 0:
        raise MeasureError(f"trim moves the offset the wrong way (lsb {lsb:.3e} V)")
    steps = [(vos[1 << bit] - vos[0]) / lsb for bit in range(5)]
    half = (vos[0] - vos["half"]) / lsb
    return lsb, steps, half


def strobe_gain(vout_plus, vout_minus, vplant):
    """(outn - outp) per volt planted in series with gp, from runs at +vplant and -vplant"""
    if vplant <= 0:
        raise MeasureError("the planted offset must be positive")
    return (vout_plus - vout_minus) / (2 * vplant)


def stage1_resistance(a0, gm1, gm2, r2_load):
    if min(a0, gm1, gm2, r2_load) <= 0:
        raise MeasureError("stage-1 resistance needs a positive gain, transconductances and load")
    return a0 / (gm1 * gm2 * r2_load)


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)
