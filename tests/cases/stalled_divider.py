# Stalled-divider case of the lock figures

import json
import pathlib

import numpy as np

STOP = 2e-6
STALL = 1.5e-6


def edges():
    """A loop held 12 ps late whose divider and clock stop at 1.5 us of a 2 us run."""
    reference = 5e-9 + np.arange(200) * 1e-8
    wobble = 2e-12 * np.sin(np.arange(200) * 0.7)
    feedback = reference + 12e-12 + wobble
    clock = 5.1e-9 + np.arange(int(2.2e-6 * 1.2e9)) / 1.2e9
    return {
        "generator": "tests/cases/stalled_divider.py",
        "stop": STOP,
        "clock_hz": 1.2e9,
        "reference": reference[reference <= STOP].tolist(),
        "feedback": feedback[feedback <= STALL].tolist(),
        "clock": clock[clock <= STALL].tolist(),
        "feedback_running": feedback[feedback <= STOP].tolist(),
        "clock_running": clock[clock <= STOP].tolist(),
    }


if __name__ == "__main__":
    path = pathlib.Path(__file__).with_suffix(".json")
    print(f"writing {path}")
    path.write_text(json.dumps(edges()) + "\n")
