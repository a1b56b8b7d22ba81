"""grotile's own ngspice runner for tests, second simulations and studies."""
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|^Undefined parameter|could not find a valid modelname", re.M)


class RunError(Exception):
    """ngspice could not run the deck, or reported an error."""


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root, "sky130A/libs.tech/combined/sky130.lib.spice").is_file():
        raise RunError(f"no sky130A combined models under {root}")
    return root


def header(corner="tt", temp=85, vdd=3.3, mismatch=False, seed=1, includes=()):
    section = corner + ("_mm" if mismatch else "")
    lines = [f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {section}",
             f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f'.include "{Path(path).resolve()}"' for path in includes]
    return "\n".join(lines) + "\n"


def run(body, folder, corner="tt", temp=85, vdd=3.3, mismatch=False, seed=1, includes=()):
    """Write FOLDER/deck.sp (title, models at the corner, .temp, vdd, includes, body) and
    its .spiceinit, run ngspice -b there and return its output. The folder is emptied
    first. No wall-clock limit: ngspice's own iteration limits and minimum time step
    end a run that does not converge, and that is an error here."""
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                       f"setcs sourcepath = ( $sourcepath {ROOT / 'benches'} )\n")
    deck = folder / "deck.sp"
    deck.write_text(f"* grotile own run at {corner}, {temp} C, vdd {vdd}\n"
                    + header(corner, temp, vdd, mismatch, seed, includes) + body.rstrip() + "\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    (folder / "cpu_s.txt").write_text(f"{cpu:.3f}\n")
    found = ERRORS.search(output)
    if done.returncode != 0 or found:
        raise RunError(f"ngspice failed in {folder}: exit {done.returncode}; {found.group(0) if found else ''}")
    return output


def deck_body(path):
    """A bench deck's text for run(): its title line dropped, stimulus.spice by its full
    path, and no line that calls cpu_time.sh."""
    body = Path(path).read_text().split("\n", 1)[1]
    body = body.replace(".include stimulus.spice", f'.include "{ROOT / "benches" / "stimulus.spice"}"')
    return body.replace("shell sh $ROOT/benches/cpu_time.sh\n", "")


def extracted(config, cells):
    """{cell: path} of the netlists that signoff extracts for the configuration, in
    build/extracted; RunError if signoff is missing or any netlist is not written."""
    if shutil.which("signoff") is None:
        raise RunError("signoff is not on PATH")
    done = subprocess.run(["signoff", "extract", config, *cells], cwd=ROOT, capture_output=True, text=True)
    paths = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells}
    if done.returncode != 0 or not all(path.is_file() for path in paths.values()):
        raise RunError(f"signoff extract failed: {done.stdout[-1000:]}{done.stderr[-1000:]}")
    return paths


def values(output):
    """{name: number} of the lines 'name = number' in an ngspice output (a measure's
    line may go on with its trigger and target times)."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def subcircuit(path, cell):
    """(ports, body lines) of a subcircuit of a netlist, continuation lines joined; raises
    ValueError on a missing file or subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    block = re.search(rf"^\.subckt {cell}\b(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise ValueError(f"{path} holds no subcircuit {cell}")
    return block[1].split(), [line for line in block[2].splitlines() if line.strip()]
