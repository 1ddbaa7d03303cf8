"""The model bench's fitted gm1 against the sizing's gm1 at the intended tail current."""

import json
import sys
from pathlib import Path

TOLERANCE = 0.25


def read(path, *keys):
    path = Path(path)
    try:
        value = json.loads(path.read_text())
        for key in keys:
            value = value[key]
        return float(value)
    except OSError as error:
        raise ValueError(f"{path}: can't read it ({error.strerror})") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: no number under {'/'.join(keys)}") from None


def main(fit, prediction, corner):
    fitted = read(fit, "gm1_s") * 1e3
    sized = read(prediction, "gm1_ms", corner)
    ratio = fitted / sized
    verdict = "follows" if abs(ratio - 1) <= TOLERANCE else "does not follow"
    print(f"{corner}: model gm1 {fitted:.3f} mS, make size {sized:.3f} mS at the intended tail current, "
          f"ratio {ratio:.3f}; the model {verdict} the netlist (within {TOLERANCE:.0%})")
    return 0 if verdict == "follows" else 1


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: python3 -m flow.model_gm1 FIT_JSON PREDICTION_JSON CORNER", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except ValueError as error:
        print(f"flow.model_gm1: {error}", file=sys.stderr)
        sys.exit(1)
