import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import kit
from .request import RequestError, load

STATUS = re.compile(r"\|\s*Status\s*\|\s*(\w+)\s*\|")
OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*(.+?)\s*\|")

# The deck merges resistors in series (l summed) and in parallel (m summed) by default, which
# would pass a wrong segment count, so resistor arrays are compared segment by segment.
TYPE_OPTIONS = {"res_array": ["--no_series_res", "--no_parallel_res"]}


class LvsError(Exception):
    pass


def verdict(log):
    """PASS only when the kit's summary says so; run_lvs.py exits 0 on a mismatch too."""
    statuses = STATUS.findall(log)
    outcomes = OUTCOME.findall(log)
    if not statuses or not outcomes:
        raise LvsError("the kit's LVS printed no summary")
    if statuses[-1] != "PASS" or "netlists match" not in outcomes[-1]:
        raise LvsError(f"the kit's LVS says {statuses[-1]}: {outcomes[-1]}")
    return outcomes[-1]


def options(cell, requests="requests"):
    """The deck's options for the cell's request type; an abutment takes its base cell's."""
    try:
        request = load(Path(requests) / f"{cell}.toml")
    except RequestError as error:
        raise LvsError(f"no request type for {cell}: {error}") from None
    if request.type == "abutment":
        return options(request["cell"], requests)
    return TYPE_OPTIONS.get(request.type, [])


def run(cell, root="build", timeout=900, requests="requests"):
    root = Path(root)
    layout = root / cell / f"{cell}.gds"
    netlist = root / cell / f"{cell}.cdl"
    for path in (layout, netlist):
        if not path.exists():
            raise LvsError(f"{path} is missing")
    folder = root / "lvs" / cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    deck = kit.klayout_path() / "tech" / "lvs" / "run_lvs.py"
    command = [python, str(deck), f"--layout={layout.resolve()}", f"--netlist={netlist.resolve()}",
               f"--run_dir={folder.resolve()}", f"--topcell={cell}", "--run_mode=deep", *options(cell, requests)]
    try:
        result = subprocess.run(command, cwd=folder, env=kit.tool_env(), stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LvsError(f"the kit's LVS did not finish within {timeout} s") from None
    (folder / "run_lvs.log").write_text(result.stdout)
    if result.returncode != 0:
        raise LvsError(f"the kit's LVS exited {result.returncode}; see {folder / 'run_lvs.log'}")
    return verdict(result.stdout)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m waitlessrf.klayout_lvs CELL", file=sys.stderr)
        return 2
    try:
        outcome = run(argv[0])
    except LvsError as error:
        print(f"klayout lvs {argv[0]}: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"klayout lvs {argv[0]}: {outcome}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
