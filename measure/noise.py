"""Input-referred noise estimate of the filter over 2.5 to 3.5 MHz.

Usage: python3 measure/noise.py [FIGURES]   (under signoff: $SIGNOFF_DIR/noise.txt)

ngspice has no periodic noise analysis, so this is an estimate. The Gm cell's own input-referred noise
comes from .noise with its stage as a static load. Each clock, every history node takes one sharing event
whose switch leaves a noise charge of variance kT CH CR/(CH + CR) on the node, and the arriving bank brings
the equal and opposite charge that its previous switch left on it. Both are counted at full weight, which
bounds the carried part from above, since only CH/(CH + CR) of it stays on the node. Each charge is referred
to the input through the signal charge gm vin Ts that the Gm delivers in the same clock. Stage 2 is referred
through the gain of stage 1 at the centre, from the design pole a + j(1 - a).

The estimate is the differential noise of one path (I) referred to that path's input. It leaves out the
complex filter's gain on the wanted side: the I and Q noise is uncorrelated and splits evenly between the
+3 and -3 MHz bands, while a wanted tone takes both paths' gain. It also leaves out the Gm noise that the
sampling folds into the band from above fs/2, and the switches' resistance between sharing events.
"""

import cmath
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, command  # noqa: E402

BOLTZMANN = 1.380649e-23
FS = 64e6
CENTRE = 3e6
BAND = 1e6
CH = 2.00e-12
CR = 0.606e-12
NEEDED = ("gm_us", "vn_gm_uvrms")


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: figure file is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise WaveformError(f"{path}:{number}: unreadable line {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise WaveformError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise WaveformError(f"{path}: no {', '.join(missing)}")
    for name in NEEDED:
        if not math.isfinite(figures[name]) or figures[name] <= 0:
            raise WaveformError(f"{path}: {name} = {figures[name]} is not a positive figure")
    return figures


def stage_gain(gm, ch=CH, cr=CR, fs=FS, centre=CENTRE):
    """Voltage gain of one stage at the centre: gm Ts/(CH + CR) through 1/(1 - p z^-1)."""
    a = ch / (ch + cr)
    pole = complex(a, 1 - a)
    z = cmath.exp(2j * math.pi * centre / fs)
    return gm / fs / (ch + cr) / abs(1 - pole / z)


def estimate(gm, vn_gm, temp_c, ch=CH, cr=CR, fs=FS, band=BAND):
    """Differential input-referred noise in V rms over the band, with its parts."""
    kelvin = temp_c + 273.15
    series = ch * cr / (ch + cr)
    # per node and clock the switch's own charge and the one the bank carries in, two nodes per pair,
    # white over fs/2
    charge_variance = 2 * 2 * BOLTZMANN * kelvin * series
    ktc = math.sqrt(charge_variance / (gm / fs) ** 2 * band / (fs / 2))
    stage = math.hypot(vn_gm, ktc)
    gain = stage_gain(gm, ch, cr, fs)
    total = stage * math.sqrt(1 + 1 / gain**2)
    return {"vn_uvrms": total * 1e6, "ktc_uvrms": ktc * 1e6, "stage_gain": gain}


def figures(path, run_folder=None):
    values = read_figures(path)
    if "temp_c" in values:
        temp_c = values["temp_c"]
    elif "SIGNOFF_TEMP" in os.environ:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    else:
        raise WaveformError("no temperature: SIGNOFF_TEMP is not set and the file gives no temp_c")
    if not math.isfinite(temp_c):
        raise WaveformError("temperature is not a number")
    result = estimate(values["gm_us"] * 1e-6, values["vn_gm_uvrms"] * 1e-6, temp_c)
    return [f"vn_uvrms = {result['vn_uvrms']:.3f}", f"ktc_uvrms = {result['ktc_uvrms']:.3f}"]


def main(argv):
    return command("noise", argv, "noise.txt", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
