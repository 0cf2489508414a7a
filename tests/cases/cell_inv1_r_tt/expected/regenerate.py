"""Writes the expected outputs of tests/test_cell.py with the commands of the checkout that runs it."""
import contextlib
import io
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

import test_cell  # noqa: E402


class Output:
    def __init__(self):
        self.out, self.err = io.StringIO(), io.StringIO()

    def readouterr(self):
        read = type("Read", (), {"out": self.out.getvalue(), "err": self.err.getvalue()})
        for stream in (self.out, self.err):
            stream.seek(0)
            stream.truncate()
        return read


def main():
    output = Output()
    with tempfile.TemporaryDirectory() as folder:
        with contextlib.redirect_stdout(output.out), contextlib.redirect_stderr(output.err):
            found = test_cell.built(Path(folder), output)
    for name, text in found.items():
        (HERE / name).write_text(text)
        print(f"{HERE.name}/{name}: {len(text.encode())} bytes")


if __name__ == "__main__":
    main()
