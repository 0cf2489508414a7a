import dataclasses
import os
import re
import shutil
import time
from pathlib import Path

from amquell import AmquellError, liberty, qa, spice, tools, verilog

SCRIPTS = Path(__file__).resolve().parent.parent / "sta"
STAND_IN = "amquell_inverter_stand_in"

# stat prints the area to six decimals, so the printed figure is within 5e-7 um^2 of the sum of the cells
AREA_TOLERANCE_UM2 = 1e-6

NUMBER = r"[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"
CHIP_AREA = re.compile(r"^\s*Chip area for module '\\?([^']+)': (.*?)\s*$")
WARNED = re.compile(r"^ABC: Warnings?:")
SAT_PASSED = "SAT proof finished - no model found: SUCCESS!"
# lines of a Yosys log that say why a run stopped
STOP = re.compile(r"^(ERROR|ABC: .*(Error|error|Please make sure|not available|cannot|failed))|Assertion")


@dataclasses.dataclass
class Mapped:
    area_um2: float
    counts: dict
    netlist: Path
    stand_in: str | None = None


def yosys():
    found = shutil.which("yosys")
    if not found:
        raise AmquellError("yosys is not on PATH")
    return found


def abc():
    found = shutil.which("yosys-abc")
    if not found:
        raise AmquellError("yosys-abc is not on PATH")
    return found


def library_cells(path):
    """Each cell of a Liberty library with its area."""
    cells = liberty.read_library(Path(path)).cells
    if not cells:
        raise AmquellError(f"{path}: no cell")
    return {name: cell.area for name, cell in cells.items()}


def without(text, source, cell):
    """The library text with one cell group cut out, every other byte kept."""
    top = liberty.parse(text, source)
    if len(top) != 1 or top[0].kind != "library" or top[0].items is None:
        raise AmquellError(f"{source}: not one library group")
    found = [item for item in top[0].items
             if item.kind == "cell" and item.items is not None and liberty.unquote(item.args) == cell]
    if len(found) != 1:
        raise AmquellError(f"{source}: {len(found)} cells named {cell}, not one")
    return text[:found[0].start] + text[found[0].end:]


def chip_area(log, top, source):
    """The area that stat -liberty gives the top module, in um^2."""
    areas = []
    for line in log.splitlines():
        if not line.strip().startswith("Chip area"):
            continue
        match = CHIP_AREA.match(line)
        if not match or not re.fullmatch(NUMBER, match.group(2)):
            raise AmquellError(f"{source}: garbled area line '{line.strip()}'")
        if match.group(1) == top:
            areas.append(float(match.group(2)))
    if len(areas) != 1:
        raise AmquellError(f"{source}: {len(areas)} 'Chip area' lines for module {top}, not one")
    return areas[0]


def check_netlist(path, cells, top, design, library):
    """Instance counts of a mapped netlist whose every instance is a cell of the library."""
    path = Path(path)
    where = f"{design} ({top}) mapped on {library}"
    if not path.is_file():
        raise AmquellError(f"{where}: no netlist {path}")
    try:
        found = verilog.read(path, top)
    except AmquellError as error:
        raise AmquellError(f"{where}: {error}") from None

    counts = {}
    for instance in found.instances:
        if instance.cell.startswith("$"):
            raise AmquellError(f"{where}: internal cell {instance.cell} is left in {path} (instance {instance.name})")
        if instance.cell not in cells:
            raise AmquellError(f"{where}: cell {instance.cell} of instance {instance.name} is not in the library")
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    if not counts:
        raise AmquellError(f"{where}: {path} holds no cell")
    return counts


def stopped(log, errors):
    lines = []
    for line in (log + "\n" + errors).splitlines():
        text = line.strip()
        if STOP.search(text) and text not in lines:
            lines.append(text)
    if not lines:
        lines = [line.strip() for line in (log + "\n" + errors).splitlines() if line.strip()][-3:]
    return " | ".join(lines) or "no output"


def run_yosys(template, fields, folder, name, bound_s=None):
    """Renders a script of sta/ into the folder and runs it there; the log text, or an error quoting it."""
    program = yosys()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source = SCRIPTS / template
    try:
        script = spice.DeckTemplate(source.read_text()).substitute({**fields, "abc": abc()})
    except KeyError as missing:
        raise AmquellError(f"{source}: no value for @{{{missing.args[0]}}}") from None
    (folder / f"{name}.ys").write_text(script)
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)

    # ABC keeps its files and a cache of converted libraries under TMPDIR. The cache is keyed on the library's
    # path and mtime in whole seconds, so each run starts with an empty one of its own.
    scratch = folder / "tmp"
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir()
    environment = dict(os.environ, TMPDIR=str(scratch))
    done = tools.run([program, "-q", "-l", log, "-s", f"{name}.ys"], "yosys", folder,
                     tools.YOSYS_BOUND_S if bound_s is None else bound_s, env=environment)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if done.returncode != 0 or not text:
        raise AmquellError(stopped(text, done.stderr + done.stdout) + f" (yosys exit {done.returncode}, {log})")
    return text


def equivalent(design, top, library, netlist, folder):
    """Runs a SAT miter of the mapped netlist against the design; an error names a netlist that differs."""
    fields = {"design": Path(design).resolve(), "top": top, "liberty": Path(library).resolve(),
              "netlist": Path(netlist).resolve()}
    try:
        log = run_yosys("equiv.ys", fields, folder, "equiv")
    except tools.Hung:
        raise
    except AmquellError as error:
        raise AmquellError(f"{netlist} is not equivalent to {design} ({top}) on {library}: {error}") from None
    if SAT_PASSED not in log:
        raise AmquellError(f"{netlist}: no '{SAT_PASSED}' in {Path(folder) / 'equiv.log'}")


def _inverts(cell, output, tied):
    return all(liberty.function_value(cell.functions[output], {pin: level for pin in tied}) == 1 - level
               for level in (0, 1))


def inverter_stand_in(library):
    """The least two-input cell that inverts with its inputs tied together, where the library has no inverter."""
    cells = liberty.read_library(Path(library)).cells.values()
    if not cells:
        raise AmquellError(f"{library}: no cell")
    if any(len(cell.inputs) == 1 and len(cell.outputs) == 1 and _inverts(cell, cell.outputs[0], cell.inputs)
           for cell in cells):
        return None
    found = [cell for cell in cells
             if len(cell.inputs) == 2 and len(cell.outputs) == 1 and _inverts(cell, cell.outputs[0], cell.inputs)]
    return min(found, key=lambda cell: (cell.area, cell.name)) if found else None


def stand_in_files(library, cell, folder):
    """A copy of the library with a one-input inverter of the cell's area, and the techmap back to the cell."""
    text = Path(library).read_text()
    end = text.rstrip().rfind("}")
    pins = list(cell.inputs)
    group = (f"  cell ({STAND_IN}) {{\n    area : {cell.area:g};\n"
             f"    pin (A) {{\n      direction : input;\n      capacitance : {sum(cell.inputs.values()):g};\n    }}\n"
             f"    pin (Y) {{\n      direction : output;\n      function : \"!A\";\n    }}\n  }}\n")
    abc_library = folder / f"{Path(library).stem}_abc.lib"
    abc_library.write_text(text[:end] + group + text[end:])
    techmap = folder / "stand_in.v"
    techmap.write_text(spice.DeckTemplate((SCRIPTS / "stand_in.v").read_text()).substitute(
        stand_in=STAND_IN, cell=cell.name, first=pins[0], second=pins[1], output=cell.outputs[0]))
    return abc_library, techmap


def map_design(design, top, library, folder):
    """Maps the design with the library in the folder, checks the netlist and gives its area and cell counts."""
    design, library, folder = Path(design), Path(library), Path(folder)
    for path, what in ((design, "design"), (library, "library")):
        if not path.is_file():
            raise AmquellError(f"{what} {path} does not exist")
    cells = library_cells(library)
    netlist = folder / f"{top}.v"
    for old in (netlist, folder / "map.log", folder / "equiv.log"):
        old.unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    fields = {"design": design.resolve(), "top": top, "liberty": library.resolve(), "netlist": netlist.resolve(),
              "abc_liberty": library.resolve(), "stand_in": ""}

    # ABC's mappers need an inverter: without one, a two-input cell with its inputs tied stands in for it
    stand_in = inverter_stand_in(library)
    if stand_in is not None:
        abc_library, techmap = stand_in_files(library, stand_in, folder)
        fields.update(abc_liberty=abc_library.resolve(), stand_in=f'techmap -map "{techmap.resolve()}"')
    try:
        log = run_yosys("map.ys", fields, folder, "map")
    except tools.Hung:
        raise
    except AmquellError as error:
        raise AmquellError(f"{design} ({top}) does not map on {library}: {error}") from None

    area = chip_area(log, top, folder / "map.log")
    counts = check_netlist(netlist, cells, top, design, library)
    total = sum(cells[cell] * count for cell, count in counts.items())
    if abs(area - total) > AREA_TOLERANCE_UM2:
        raise AmquellError(f"{design} ({top}) on {library}: stat gives {area:.6f} um^2, the cells of {netlist} "
                           f"{total:.6f} um^2")
    try:
        equivalent(design, top, library, netlist, folder)
    except tools.Hung:
        raise
    except AmquellError as error:
        warned = list(dict.fromkeys(line.strip() for line in log.splitlines()
                                    if WARNED.match(line) and "combinational" not in line))
        raise AmquellError(f"{error}" + (f"; ABC warned: {' | '.join(warned)}" if warned else "")) from None
    return Mapped(area, counts, netlist, stand_in.name if stand_in else None)


def listed_miss(finding, key, pending):
    return dataclasses.replace(finding, listed=not finding.passed and key in pending)


def removals(design, top, library, corner, folder, pending):
    """One finding for each cell of the library left out in turn."""
    text = library.read_text()
    findings = []
    for cell in library_cells(library):
        item, key = f"{corner} without {cell}", f"qa:mapping_removal/{corner}/{cell}"
        run = folder / f"without_{cell}"
        run.mkdir(parents=True, exist_ok=True)
        copy = run / f"{library.stem}_without_{cell}.lib"
        copy.write_text(without(text, library, cell))
        try:
            found = map_design(design, top, copy, run)
            stood = f", {found.stand_in} with its inputs tied as the inverter" if found.stand_in else ""
            finding = qa.Finding("mapping_removal", item, found.area_um2, "maps without the cell", True,
                                 f"{sum(found.counts.values())} cells{stood}")
        except tools.Hung:
            raise
        except AmquellError as error:
            finding = qa.Finding("mapping_removal", item, None, "maps without the cell", False, str(error))
        findings.append(listed_miss(finding, key, pending))
    return findings


def run(build, corners, paths, run_id, pending):
    """Maps the design with every merged library of every corner, whole and with each cell left out."""
    if paths is None:
        raise AmquellError("the configuration has no [paths], which names the design to map")
    yosys()
    build = Path(build)
    started = time.monotonic()
    findings, runs = [], 0
    for corner in corners:
        libraries = sorted((build / "lib" / corner).glob("*.lib"))
        if not libraries:
            raise AmquellError(f"no merged library in {build / 'lib' / corner}: build the libraries first")
        for library in libraries:
            folder = build / "runs" / "mapping" / corner / library.stem
            target = build / "mapping" / corner / library.stem
            target.mkdir(parents=True, exist_ok=True)
            for old in (f"{paths.top}.v", "map.log", "equiv.log"):
                (target / old).unlink(missing_ok=True)

            # whole library
            item, key = f"{corner} {library.stem}", f"qa:mapping/{corner}/{library.stem}"
            try:
                found = map_design(paths.design, paths.top, library, folder)
                shutil.copy(found.netlist, target / found.netlist.name)
                counts = ", ".join(f"{count} {cell}" for cell, count in sorted(found.counts.items()))
                finding = qa.Finding("mapping", item, found.area_um2, "maps, library cells only", True, counts)
            except tools.Hung:
                raise
            except AmquellError as error:
                finding = qa.Finding("mapping", item, None, "maps, library cells only", False, str(error))
            for log in ("map.log", "equiv.log"):
                if (folder / log).is_file():
                    shutil.copy(folder / log, target / log)
            findings.append(listed_miss(finding, key, pending))

            # each cell left out
            left_out = removals(paths.design, paths.top, library, corner, folder, pending)
            findings += left_out
            runs += 1 + len(left_out)

    qa.write_report(build / "mapping", findings, run_id)
    print((build / "mapping" / "summary.txt").read_text(), end="")
    print(f"{runs} mappings in {time.monotonic() - started:.1f} s")
    qa.refuse_misses(findings)
    return findings
