import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH_SOURCES = ["benches/logic_tb.sv", "benches/logic_source.sv"]
FIGURES = ("failures", "unknown_outputs")
END_LINE = "logic_tb finished"
MESSAGES_SHOWN = 20


class BenchError(Exception):
    pass


def read_figures(text):
    """The figures of a bench log that reached its end line, each printed exactly once."""
    lines = [line.strip() for line in text.splitlines()]
    if END_LINE not in lines:
        raise BenchError("the bench did not reach its end")
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (.*)", line)
        if not match or match[1] not in FIGURES:
            continue
        name, value = match[1], match[2]
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return figures


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_tb.vvp"

    sources = BENCH_SOURCES + sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *sources], folder / "iverilog.log")
    output = run(["vvp", "-n", str(image)], folder / "vvp.log")

    figures = read_figures(output)
    messages = [line for line in output.splitlines() if not re.match(r"\w+ = ", line)]
    print("\n".join(messages[:MESSAGES_SHOWN]))
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic: {error}")
