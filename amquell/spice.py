import os
import re
import shutil
import string
import subprocess
from pathlib import Path

from amquell import AmquellError

DECKS = Path(__file__).resolve().parent.parent / "decks"
# the direct Newton step of an operating point converged to a node at -6e15 V without a warning (MAJIxp5 R ss,
# A=1 B=1 C=0, after an alter), so every operating point starts from gmin stepping
SOLVER_OPTIONS = "method=gear noopiter"


class DeckTemplate(string.Template):
    delimiter = "@"
    pattern = r"@\{(?P<braced>[a-z_][a-z0-9_]*)\}(?P<named>(?!))?(?P<escaped>(?!))?(?P<invalid>(?!))?"


def render(name, **fields):
    path = DECKS / name
    if not path.is_file():
        raise AmquellError(f"deck template {path} does not exist")
    try:
        return DeckTemplate(path.read_text()).substitute(fields)
    except KeyError as missing:
        raise AmquellError(f"deck {name}: no value for @{{{missing.args[0]}}}") from None


def ngspice():
    found = shutil.which("ngspice")
    if not found:
        raise AmquellError("ngspice is not on PATH")
    return found


def stdbuf():
    found = shutil.which("stdbuf")
    if not found:
        raise AmquellError("stdbuf (coreutils) is not on PATH")
    return found


def prepare(folder, osdi, cell_text):
    """A run folder with its .spiceinit; osdi and cell_text may be None for a deck without devices."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1"]
    if osdi is not None:
        osdi = Path(osdi)
        if not osdi.is_file():
            raise AmquellError(f"device models {osdi} do not exist")
        init.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    if cell_text is not None:
        (folder / "cell.sp").write_text(cell_text)
    return folder


# ngspice -b exits 0 after many failures, so its output is searched as well
FATAL = re.compile(r"^(error|.*\berror:|.*could not find|.*unknown (subckt|model|parameter)|.*singular matrix"
                   r"|.*no such vector|.*doAnalyses: )", re.IGNORECASE)


def errors(output):
    """Error lines, less the doAnalyses line that a met stop condition prints with a stale message."""
    bad, previous = [], ""
    for line in output.splitlines():
        text = line.strip()
        if not text:
            continue
        stopped = "condition met: stop" in previous and text.startswith("doAnalyses:")
        if FATAL.match(text) and not stopped:
            bad.append(text)
        previous = text
    return bad


def run(folder, deck_text, name="deck.sp", allow=(), check=True):
    folder = Path(folder)
    (folder / name).write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        # stdout is line-buffered so that stderr notes cannot land inside a printed value
        result = subprocess.run([stdbuf(), "-oL", "-eL", ngspice(), "-b", name], cwd=folder, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        raise AmquellError(f"ngspice did not finish {folder / name} within an hour") from None
    output = result.stdout
    (folder / (Path(name).stem + ".log")).write_text(output)
    bad = [line for line in errors(output) if not any(a in line for a in allow)]
    if result.returncode != 0 and not bad:
        bad = [f"exit status {result.returncode}"]
    if not check:
        return output, bad
    if bad:
        raise AmquellError(f"ngspice failed on {folder / name} (exit {result.returncode}):\n" + "\n".join(bad[:5]))
    return output


VALUE = re.compile(r"^\s*([\w().#:\[\]@/%-]+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


def values(lines):
    found = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
