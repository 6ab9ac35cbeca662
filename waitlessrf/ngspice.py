import re
import shutil
import subprocess
from pathlib import Path

from . import kit

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


class SimulationError(Exception):
    pass


def models():
    return kit.pdk_root() / "libs.tech" / "ngspice" / "models"


def fresh_folder(folder):
    """An empty run folder with the kit's .spiceinit, which loads the OSDI models and finds the model libraries."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(models().parent / ".spiceinit", folder / ".spiceinit")
    return folder


def run(folder, name, text, names, timeout=300):
    """Write the deck into the folder, run it in batch mode and return the named figures it printed."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=kit.tool_env(), stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice did not finish within {timeout} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}\n{output[-2000:]}")
    printed = dict(PRINTED.findall(result.stdout))
    figures = {}
    for figure in names:
        if figure not in printed:
            raise SimulationError(f"{name}: {figure} not printed\n{output[-2000:]}")
        try:
            figures[figure] = float(printed[figure])
        except ValueError:
            raise SimulationError(f"{name}: {figure} = {printed[figure]} is not a number") from None
    return figures


def run_bench(folder, deck, cells, corner, params=None, timeout=600):
    """Run a bench deck as signoff composes it: the corner's models and temperature, the cells, the deck with
    the project's includes made absolute, then vdd and any other parameters. Returns the process result.

    An analysis that ngspice aborts raises, as signoff voids such a run: wrdata still writes what there is, and
    linearize pads it, so a reader would take the rest for a figure."""
    root = Path(__file__).resolve().parent.parent
    folder = fresh_folder(folder)
    title, rest = Path(deck).read_text().split("\n", 1)
    rest = re.sub(r"(?m)^\.include\s+(?!/)(\S+)", lambda match: f".include {root / match[1]}", rest)
    rest = re.sub(r"(?mi)^\.end\s*$", "", rest)
    lines = [title, corner.libraries(), f".temp {corner.temp}"]
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    lines += [rest, f".param vdd={corner.vdd}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines.append(".end")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    env = kit.tool_env()
    env["OMP_NUM_THREADS"] = "1"
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice did not finish within {timeout} s") from None
    if "simulation(s) aborted" in result.stdout + result.stderr:
        raise SimulationError(f"{folder / 'run.sp'}: ngspice aborted an analysis")
    return result
