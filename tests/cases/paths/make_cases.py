"""Writes the sample library and the mapped designs of the path tests.

Run from the top of the checkout after `make sample`:
    .venv/bin/python tests/cases/paths/make_cases.py build/sample/lib/tt/amquell_asap7sc7p5t_R_tt.lib
or with no argument to map the designs again on the committed sample_r_tt.lib.
"""
import sys
import tempfile
from pathlib import Path

from amquell import mapping

CASES = Path(__file__).resolve().parent
DESIGNS = CASES.parent / "designs"
LIBRARY = CASES / "sample_r_tt.lib"
TOPS = ("comparator8", "multiplier4", "multiplier4_signed")


def main(built=None):
    if built is not None:
        built = Path(built)
        LIBRARY.write_text(f"/* {built.name} of make sample, copied by tests/cases/paths/make_cases.py */\n"
                           + built.read_text())
    for top in TOPS:
        with tempfile.TemporaryDirectory(prefix="map") as folder:
            found = mapping.map_design(DESIGNS / f"{top}.v", top, LIBRARY, Path(folder))
            text = found.netlist.read_text()
        (CASES / f"{top}_sample_r_tt.v").write_text(
            f"// tests/cases/designs/{top}.v mapped on {LIBRARY.name} by tests/cases/paths/make_cases.py\n" + text)


if __name__ == "__main__":
    main(*sys.argv[1:2])
