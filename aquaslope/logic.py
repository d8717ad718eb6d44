"""Channel logic bench: builds and runs tb/sequencer_tb.sv in Icarus and prints its figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = "tb/sequencer_tb.sv"
WRAPPER = "rtl/sequencer_cosim.sv"
TIMEOUT_S = 300

SUMMARY = re.compile(r"summary: checks = (\d+), failures = (\d+), unknowns = (\d+)")


class BenchError(RuntimeError):
    """The bench could not be built or run, or its output could not be read."""


def rtl_sources():
    """Synthesisable RTL files listed in rtl/files.f, relative to the repository."""
    names = [line.strip() for line in (ROOT / "rtl" / "files.f").read_text().splitlines()]
    names = [name for name in names if name]
    if not names:
        raise BenchError("rtl/files.f lists no files")
    return names


def sources():
    """Testbench, RTL and cosimulation wrapper, in compile order."""
    return [TESTBENCH] + rtl_sources() + [WRAPPER]


def parse(text):
    """Return (checks, failures, unknowns) from the bench's output.

    Exactly one summary line must be present and well formed, and the bench must have
    made at least one check.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("summary")]
    if not lines:
        raise BenchError("no summary line in the bench output")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} summary lines in the bench output")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise BenchError(f"garbled summary line: {lines[0]!r}")
    checks, failures, unknowns = (int(group) for group in match.groups())
    if checks == 0:
        raise BenchError("the bench made no checks")
    if failures > checks:
        raise BenchError(f"{failures} failures out of {checks} checks")
    return checks, failures, unknowns


def run(folder):
    """Build the bench in folder, run it and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sequencer_tb.vvp"
    if image.exists():
        image.unlink()

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)]
                           + [str(ROOT / source) for source in sources()],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed: {build.stderr.strip()[:500]}")

    try:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"vvp timed out after {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    (folder / "sequencer_tb.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}")
    return output


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "logic"
    try:
        checks, failures, unknowns = parse(run(folder))
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"checks {checks}, log in {folder / 'sequencer_tb.log'}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
