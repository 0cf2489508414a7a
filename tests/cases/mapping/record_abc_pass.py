"""Writes abc_pass.json: the adder mapped by Yosys's own abc pass on each library here, whole and with each cell left out.

This is the flow of sta/map.ys at commit c9c9f3a, where Yosys drove ABC through its prompt. Each run takes a short
folder under /tmp with TERM=xterm, where that flow ends. Run from the repository root:
    python tests/cases/mapping/record_abc_pass.py
"""
import json
import os
import sys
import tempfile
from pathlib import Path

from amquell import AmquellError, mapping, tools

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
DESIGN = ROOT / "tests" / "cases" / "designs" / "adder8.v"
LIBRARIES = ("seven_r.lib", "removal.lib", "no_two_input.lib")

SCRIPT = """read_liberty -lib "{liberty}"
read_verilog "{design}"
synth -top adder8
abc -liberty "{abc_liberty}" -script +strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map
{stand_in}
opt_clean
check -assert
stat -liberty "{liberty}"
write_verilog -noattr -noexpr "{netlist}"
"""


def record(library, folder):
    fields = {"liberty": library, "design": DESIGN, "abc_liberty": library, "stand_in": "",
              "netlist": folder / "adder8.v"}
    stand_in = mapping.inverter_stand_in(library)
    if stand_in is not None:
        abc_library, techmap = mapping.stand_in_files(library, stand_in, folder)
        fields.update(abc_liberty=abc_library, stand_in=f'techmap -map "{techmap}"')
    (folder / "map.ys").write_text(SCRIPT.format(**fields))
    (folder / "tmp").mkdir()
    environment = dict(os.environ, TERM="xterm", TMPDIR=str(folder / "tmp"))
    done = tools.run([mapping.yosys(), "-q", "-l", "map.log", "-s", "map.ys"], "yosys", folder, tools.YOSYS_BOUND_S,
                     env=environment)
    log = (folder / "map.log").read_text(errors="replace")
    if done.returncode != 0:
        return {"error": mapping.stopped(log, done.stderr + done.stdout)}
    cells = mapping.library_cells(library)
    counts = mapping.check_netlist(fields["netlist"], cells, "adder8", DESIGN, library)
    return {"counts": dict(sorted(counts.items())), "area_um2": mapping.chip_area(log, "adder8", "map.log"),
            "stand_in": stand_in.name if stand_in else None}


def main():
    runs = []
    for name in LIBRARIES:
        source = HERE / name
        text = source.read_text()
        for cell in [None, *mapping.library_cells(source)]:
            with tempfile.TemporaryDirectory(dir="/tmp") as scratch:
                folder = Path(scratch)
                library = folder / (name if cell is None else f"{source.stem}_without_{cell}.lib")
                library.write_text(text if cell is None else mapping.without(text, source, cell))
                try:
                    found = record(library, folder)
                except AmquellError as error:
                    found = {"error": str(error).replace(str(folder), "<folder>")}
            runs.append({"library": name, "left_out": cell, **found})
            print(name, cell, found, file=sys.stderr)
    generated = "'python tests/cases/mapping/record_abc_pass.py' with Yosys 0.69, the abc pass of commit c9c9f3a"
    (HERE / "abc_pass.json").write_text(json.dumps({"generated_by": generated, "runs": runs}, indent=1) + "\n")


if __name__ == "__main__":
    main()
