import os
import re
import shutil
import subprocess
from pathlib import Path

from gonsa import kit

# the settings that the sign-off's own runs use, so that gonsa's runs of a bench read the same
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FAILURE = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|simulation\(s\) aborted|"
                     r"no such vector|doAnalyses: |singular matrix|timestep too small", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")
NOT_FINITE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*[-+]?(nan|inf)", re.IGNORECASE)


class SpiceError(Exception):
    pass


def bench_body(text, cell):
    """The lines of a bench deck without its title, its own copy of the cell and its .end."""
    lines = text.splitlines()[1:]
    body = []
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
            continue
        if inside:
            if words[:1] == [".ends"]:
                inside = False
            continue
        if words[:1] == [".end"]:
            continue
        body.append(line)
    if inside:
        raise SpiceError(f"the deck's copy of {cell} has no .ends")
    return body


def deck(bench_text, cell, netlist, case, pdk_root=None):
    lines = [f"* {case['name']}: {case['process']}, {case['vdd']:g} V, {case['temp']:g} C, "
             f"res {case.get('res', 'nominal')}, cap {case.get('cap', 'nominal')}"]
    lines += kit.corner_lines(case["process"], case.get("res", "nominal"), case.get("cap", "nominal"),
                              pdk_root=pdk_root)
    lines += [f".temp {case['temp']:g}", f".param vdd={case['vdd']:g}", f'.include "{Path(netlist).resolve()}"']
    lines += bench_body(bench_text, cell)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(bench_path, cell, netlist, case, run_dir, pdk_root=None):
    """Runs a bench deck at one case in its own folder, and returns the figures that it printed."""
    # decks append to their raw files, so a run starts in an empty folder
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    bench_path = Path(bench_path)
    if not bench_path.is_file():
        raise SpiceError(f"no bench deck {bench_path}")
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck_path = run_dir / "run.sp"
    deck_path.write_text(deck(bench_path.read_text(), cell, netlist, case, pdk_root))
    log = run_dir / "run.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {bench_path.name} at {case['name']}, see {log}")
    return printed_figures(text, f"on {bench_path.name} at {case['name']}, see {log}")


def printed_figures(text, where=""):
    """The figures that a run printed as "name = number"; a line that reports a failure stops the reading."""
    figures = {}
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SpiceError(f"ngspice reported '{line.strip()}' {where}".strip())
        if NOT_FINITE.match(line):
            raise SpiceError(f"ngspice printed '{line.strip()}' {where}".strip())
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
