#!/usr/bin/env python3
# ==============================================================================
# logic.py                      Icarus benches of the control logic
# ==============================================================================
"""Usage: python3 benches/logic.py [FOLDER], from the project root.

The simulator's output goes to $SIGNOFF_DIR, or to FOLDER when that is not
set. Only the two figures go to stdout, and only when both benches ran and
their results were read.
"""

import os
import re
import shutil
import subprocess
import sys

RTL     = "rtl/dsm_ctrl.sv"
TIMEOUT = 300

# Testbench, top module, figure, count of comparisons, prefix of a listed fault
BENCHES = [
    ("benches/logic/dsm_ctrl_tb.sv",       "dsm_ctrl_tb",       "failures",        "checks", "mismatch "),
    ("benches/logic/dsm_ctrl_reset_tb.sv", "dsm_ctrl_reset_tb", "unknown_outputs", "reads",  "unknown "),
]


class LogicError(Exception):
    """A bench that did not run to its end or gave no readable result."""


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_results(text, names):
    """The non-negative integer printed as 'name = N' for each name, once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} =(.*)$", text, flags=re.MULTILINE)
        if not found:
            raise LogicError(f"no '{name} =' line")
        if len(found) > 1:
            raise LogicError(f"'{name} =' printed {len(found)} times")
        value = found[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"unreadable value of {name}: '{value}'")
        values[name] = int(value)
    return values


def judge(text, figure, count, prefix):
    """The figure, once it agrees with the lines the bench listed."""
    values = read_results(text, [count, figure])
    if values[count] == 0:
        raise LogicError(f"{count} = 0, so the bench compared nothing")

    listed = sum(line.startswith(prefix) for line in text.splitlines())
    if listed != values[figure]:
        raise LogicError(f"{figure} = {values[figure]}, but {listed} lines begin with '{prefix.strip()}'")
    return values[figure]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, log, timeout=TIMEOUT):
    """Run a command to its end, keep its output in log and return it."""
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} not found")
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        with open(log, "w") as handle:
            handle.write(output)
        raise LogicError(f"{command[0]} did not finish within {timeout} s, see {log}")

    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def run_bench(testbench, top, folder, timeout=TIMEOUT):
    """Compile the RTL with one testbench and simulate it."""
    for path in (RTL, testbench):
        if not os.path.isfile(path):
            raise LogicError(f"missing {path}")

    binary = os.path.join(folder, f"{top}.vvp")
    run(["iverilog", "-g2012", "-s", top, "-o", binary, RTL, testbench],
        os.path.join(folder, f"{top}_compile.log"), timeout)
    return run(["vvp", "-n", binary], os.path.join(folder, f"{top}.log"), timeout)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        print(__doc__.strip(), file=sys.stderr)
        return 2

    figures = {}
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise LogicError(f"{tool} not found")
        os.makedirs(folder, exist_ok=True)

        for testbench, top, figure, count, prefix in BENCHES:
            text = run_bench(testbench, top, folder)
            figures[figure] = judge(text, figure, count, prefix)
            for line in text.splitlines():
                if line.startswith(prefix):
                    print(f"{top}: {line}", file=sys.stderr)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
