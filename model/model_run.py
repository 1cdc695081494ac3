"""Compiling and running the model's statistics top, rm_model_run, for the benches and the plots"""

import subprocess
from pathlib import Path

SOURCE = Path(__file__).resolve().parent / "rm_model.sv"
COUNTS = ("cells", "marked", "errors_cold", "errors_hot")


class ModelRunError(RuntimeError):
    pass


def compile_model(work):
    # Remove the old image first, so that a failed compile never runs it.
    image = Path(work) / "rm_model_run.vvp"
    image.unlink(missing_ok=True)
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", "rm_model_run", "-o", str(image), str(SOURCE)],
        capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise ModelRunError(f"iverilog failed ({result.returncode}): {result.stderr.strip()}")
    return image


def parse_counts(text):
    counts = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name in COUNTS:
            if name in counts:
                raise ModelRunError(f"{name} printed twice")
            try:
                counts[name] = int(value.strip())
            except ValueError:
                raise ModelRunError(f"unreadable line {line!r}") from None
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise ModelRunError("model run printed no " + ", ".join(missing))
    return counts


def run_model(image, work, name, arguments):
    """One run over arguments['cells'] cells; its command and output go to work/model_NAME.log"""
    command = ["vvp", "-n", str(image)] + [
        f"+{key}={value:.9g}" if isinstance(value, float) else f"+{key}={value}"
        for key, value in arguments.items()]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (Path(work) / f"model_{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelRunError(f"vvp failed on {name} ({result.returncode}): {result.stdout.strip()}")
    counts = parse_counts(result.stdout)
    cells = arguments["cells"]
    if counts["cells"] != cells or not 0 < counts["marked"] <= cells:
        raise ModelRunError(f"{name}: {counts['cells']} cells and {counts['marked']} marked")
    return counts
