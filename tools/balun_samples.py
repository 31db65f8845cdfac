"""Mean, sigma and worst of the balun's signed balance over the mismatch samples of one run folder.

    python3 tools/balun_samples.py build/mc-NAME
"""

import cmath
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

FIGURES = ["vp_re", "vp_im", "vn_re", "vn_im"]


def signed_balance(text):
    """OUTP over OUTN in dB, and the phase of OUTP over -OUTN in degrees (positive where OUTP leads)."""
    v = measure.parse_figures(text, FIGURES)
    positive = complex(v["vp_re"], v["vp_im"])
    negative = complex(v["vn_re"], v["vn_im"])
    if positive == 0 or negative == 0:
        raise measure.MeasureError("an output is zero")
    ratio = positive / -negative
    return measure.db20(abs(ratio)), math.degrees(cmath.phase(ratio))


def samples(folder):
    runs = {}
    for log in sorted(Path(folder).glob("spec/balun/*_sample_*/run.log")):
        number = int(re.search(r"_sample_(\d+)$", log.parent.name).group(1))
        runs[number] = signed_balance(log.read_text())
    if not runs:
        raise measure.MeasureError(f"no samples under {folder}/spec/balun")
    return runs


def summary(values):
    """Mean, sigma and the sample farthest from zero, as (number, value)."""
    mean = sum(values.values()) / len(values)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in values.values()) / (len(values) - 1))
    worst = max(values.items(), key=lambda item: abs(item[1]))
    return mean, sigma, worst


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        runs = samples(argv[1])
    except (measure.MeasureError, OSError) as error:
        print(f"balun_samples: {error}", file=sys.stderr)
        return 1
    print(f"{len(runs)} samples in {argv[1]}")
    for log in sorted(Path(argv[1]).glob("spec/balun/*/run.log")):
        if "_sample_" not in log.parent.name:
            imbalance, phase = signed_balance(log.read_text())
            print(f"no mismatch at {log.parent.name}: imbalance {imbalance:+.3f} dB, phase error {phase:+.3f} deg")
    for index, (name, unit) in enumerate([("imbalance", "dB"), ("phase error", "deg")]):
        mean, sigma, (number, worst) = summary({n: pair[index] for n, pair in runs.items()})
        print(f"{name}: mean {mean:+.3f} {unit}, sigma {sigma:.3f} {unit}, worst {worst:+.3f} {unit} (sample {number})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
