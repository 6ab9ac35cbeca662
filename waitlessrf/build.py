import json
import shutil
import subprocess
from pathlib import Path

from . import kit
from .primitives import BUILDERS
from .request import load
from .symbol import write_symbol


class BuildError(Exception):
    pass


def run(command, folder, log_name, timeout):
    folder.mkdir(parents=True, exist_ok=True)

    # The kit's PCell library writes its preprocessed modules under fixed names in the
    # temporary folder and deletes them after loading, so parallel runs need their own.
    env = kit.tool_env()
    env["TMPDIR"] = str((folder / "tmp").resolve())
    (folder / "tmp").mkdir(exist_ok=True)
    try:
        result = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BuildError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BuildError(f"{command[0]} did not finish within {timeout} s") from None
    (folder / log_name).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise BuildError(f"{command[0]} exited {result.returncode} in {folder}:\n{tail}")
    return result.stdout


def make_cores(request, module, root):
    specs = module.cores(request)
    folder = root / "devices" / request.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not specs:
        return folder
    (folder / "specs.json").write_text(json.dumps(specs, indent=1))
    script = Path(__file__).parent / "scripts" / "klayout_cores.py"
    run(["klayout", "-zz", "-r", str(script), "-rd", "specs=specs.json", "-rd", "out=."],
        folder, "klayout.log", 300)
    for name in specs:
        if not (folder / f"{name}.gds").exists():
            raise BuildError(f"klayout wrote no {name}.gds in {folder}")
    return folder


def build(request_path, root="build"):
    request = load(request_path)
    module = BUILDERS[request.type]
    root = Path(root)
    check = getattr(module, "check", None)
    if check:
        check(request)
    for dependency in module.depends(request):
        if not (root / dependency / f"{dependency}.gds").exists():
            raise BuildError(f"{request.name} needs {root / dependency / dependency}.gds; build {dependency} first")

    make_cores(request, module, root)
    folder = root / request.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    built = module.build(request, root)

    (folder / f"{request.name}.spice").write_text(built.netlist_text())
    (folder / f"{request.name}.cdl").write_text(built.netlist_text("cdl"))
    write_symbol(folder / f"{request.name}.sym", request.name, [(pin.net, pin.direction) for pin in built.pins])
    (folder / f"{request.name}.pins.json").write_text(json.dumps(built.pins_record(), indent=1))
    (folder / f"{request.name}.tcl").write_text(built.script.text())
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), f"{request.name}.tcl"],
        folder, "magic.log", 600)
    log = (folder / "magic.log").read_text()
    if "waitlessrf error" in log or not (folder / f"{request.name}.gds").exists():
        raise BuildError(f"magic wrote no {request.name}.gds; see {folder / 'magic.log'}")
    return built
