"""Plots of the typical-corner runs."""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def _figure():
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.grid(True, alpha=0.3)
    return figure, axes


def tuning(case, path):
    figure, axes = _figure()
    for band, (vctrl, freq) in enumerate(case["tunings"]):
        axes.plot(vctrl, [f / 1e9 for f in freq], marker="o", markersize=3, label=f"band {band}")
    low, high = case["window"]
    axes.axvspan(low, high, color="0.9", zorder=0)
    axes.axhline(2.4, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator tuning, schematic, {case['corner']}")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def lock(summary, path):
    figure, axes = _figure()
    times = [t * 1e6 for t in summary["vctrl"]["times"]]
    axes.plot(times, summary["vctrl"]["values"], linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vctrl, mean over each reference cycle (V)")
    axes.set_title(f"Lock transient, schematic, {summary['corner']}, band {summary['band']}")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def step(summary, path):
    figure, axes = _figure()
    stop = summary["stop"]
    for name, style in (("transistor", "o"), ("model", "-")):
        record = summary[name]
        axes.plot([t * 1e9 for t in record["times"]], [e * 1e12 for e in record["errors"]],
                  style, markersize=2.5, label=f"{name}s" if name == "transistor" else "event-driven model")

    # Mark the final value and the settling bands about it
    final, step_size = stop["final"] * 1e12, abs(stop["step"]) * 1e12
    axes.axhspan(final - 0.1 * step_size, final + 0.1 * step_size, color="0.9", zorder=0, label="10% of the step")
    axes.axhspan(final - 0.02 * step_size, final + 0.02 * step_size, color="0.75", zorder=0, label="2% of the step")
    axes.axhline(final, color="k", linewidth=0.8, linestyle="--", label=f"final value {final:+.1f} ps")

    # Mark the cycles of the lock figures, where the run stopped and its cap
    axes.axvspan(stop["held_from"] * 1e9, stop["last"] * 1e9, color="tab:green", alpha=0.2, zorder=0,
                 label="last 20 cycles")
    axes.axvline(stop["run_end"] * 1e9, color="tab:green", linewidth=1.2, label=f"stop, {stop['run_end'] * 1e9:.0f} ns")
    axes.axvline(stop["cap"] * 1e9, color="tab:red", linewidth=1.0, linestyle=":", label=f"cap, {stop['cap'] * 1e9:.0f} ns")
    axes.set_xlim(0, max(stop["run_end"], stop["cap"]) * 1e9 + 20)
    axes.set_xlabel("time from the first reference edge (ns)")
    axes.set_ylabel("phase error at the PFD (ps)")
    axes.set_title(f"Phase-step response, schematic and model, {summary['corner']}")
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m nerquad.plots RUN_FOLDER PLOT_FOLDER", file=sys.stderr)
        return 2
    found = sorted(pathlib.Path(argv[1]).glob("loop/*/loop_summary.json"))
    cases = sorted(pathlib.Path(argv[1]).glob("model/*/plant_case.json"))
    if not found or not cases:
        print(f"no loop summary or no model bench's plant case under {argv[1]}", file=sys.stderr)
        return 1
    output = pathlib.Path(argv[2])
    output.mkdir(parents=True, exist_ok=True)

    # Draw every band's tuning from the model bench, which sweeps them all
    for path in cases:
        case = json.loads(path.read_text())
        print(f"drawing the tuning curves of {path}", flush=True)
        tuning(case, output / f"tuning_{case['corner']}.png")

    for path in found:
        summary = json.loads(path.read_text())
        corner = summary["corner"]
        print(f"drawing the plots of {path}", flush=True)
        lock(summary, output / f"lock_{corner}.png")
        step(summary, output / f"step_{corner}.png")
        # Benchmark, not a timed test: the two CPU times of this one run
        cpu = summary["cpu_s"]
        print(f"benchmark, loop run {path}: {summary['run_s'] * 1e9:.0f} ns on the transistor deck "
              f"{cpu['ngspice']:.0f} CPU s, "
              f"event-driven model {cpu['model']:.2f} CPU s, ratio {cpu['ngspice'] / max(cpu['model'], 1e-6):.0f}",
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
