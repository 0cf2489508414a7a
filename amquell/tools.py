import os
import shlex
import signal
import subprocess
import time

from amquell import AmquellError

# A bound only stops a hung tool, so each is the longest run of that tool on record times about a hundred or more.
# The longest Yosys run timed was a map of the adder onto the kit's SIMPLE library, 0.54 s, and the longest
# OpenSTA run the 100 paths an endpoint of the 4-bit multiplier, 0.30 s (doc/method.rst, Mapping).
YOSYS_BOUND_S = 60.0
STA_BOUND_S = 60.0
STOP_WAIT_S = 10.0


class Hung(AmquellError):
    """A tool that ran past its bound and was stopped."""


def run(command, tool, folder, bound_s, env=None):
    """Runs the command in the folder in a process group of its own; past the bound the group is killed."""
    started = time.monotonic()
    process = subprocess.Popen([str(part) for part in command], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, errors="replace",
                               start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=bound_s)
    except subprocess.TimeoutExpired:
        ran = time.monotonic() - started
        stop(process)
        raise Hung(f"{tool} was stopped after {ran:.1f} s, past its bound of {bound_s:g} s: "
                   f"{shlex.join(str(part) for part in command)} (in {folder})") from None
    except BaseException:
        stop(process)
        raise
    return subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)


def stop(process):
    # the group id is the tool's own pid, which stays reserved until it is reaped below
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    try:
        process.communicate(timeout=STOP_WAIT_S)
    except subprocess.TimeoutExpired:
        # a process outside the group still holds the pipes
        process.wait()
