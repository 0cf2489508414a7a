import dataclasses
import datetime
import os
import re
import socket
import sys
import time
from pathlib import Path

from amquell import AmquellError

# one write() to a local file opened with O_APPEND lands whole at its end, so jobs running at once never interleave
# their lines; a line is kept under 4 KB by shortening the words of a long merge
LINE_BYTES = 4000
LONGEST = 5

FIELDS = re.compile(r"(\d+(?:\.\d+)?) (start|end) (\S+) (\d+) (.+)")
END = re.compile(r"(-?\d+) (.+)")
JOBS_FLAG = re.compile(r"(?:^|\s)(?:-j|--jobs=)(\d*)(?=\s|$)")


@dataclasses.dataclass
class Job:
    words: str
    host: str
    pid: int
    start: float
    line: int
    end: float | None = None
    code: int | None = None

    @property
    def seconds(self):
        return self.end - self.start

    def __str__(self):
        return f"'{self.words}' (pid {self.pid} on {self.host}, line {self.line})"


def log_path(build):
    return Path(build) / "jobs.log"


# writing

def words_text(words, room=LINE_BYTES - 200):
    words = list(words)
    for word in words:
        if not word or re.search(r"\s", word):
            raise AmquellError(f"job word '{word}' is empty or holds white space, which the job log cannot keep")
    if len(" ".join(words).encode()) <= room:
        return " ".join(words)
    kept = 0
    while len(" ".join(words[:kept + 1] + [f"+{len(words) - kept - 1} more"]).encode()) <= room:
        kept += 1
    return " ".join(words[:kept] + [f"+{len(words) - kept} more"])


def append(path, text):
    data = (text + "\n").encode()
    if len(data) > LINE_BYTES:
        raise AmquellError(f"{path}: a job line of {len(data)} bytes is longer than {LINE_BYTES}")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
        try:
            written = os.write(handle, data)
        finally:
            os.close(handle)
    except OSError as error:
        raise AmquellError(f"{path}: cannot append a job line: {error.strerror}") from None
    if written != len(data):
        raise AmquellError(f"{path}: {written} of {len(data)} bytes of a job line were written")


def code_of(error):
    if isinstance(error, SystemExit):
        if error.code is None or isinstance(error.code, int):
            return error.code or 0
        return 1
    if isinstance(error, KeyboardInterrupt):
        return 130
    return 1


def process_start(clock):
    """When this process started, from /proc where the system has it, else now."""
    try:
        ticks = int(Path("/proc/self/stat").read_text().rsplit(")", 1)[1].split()[19])
        age = time.clock_gettime(time.CLOCK_BOOTTIME) - ticks / os.sysconf("SC_CLK_TCK")
    except (OSError, ValueError, IndexError, AttributeError):
        return clock()
    return clock() - max(age, 0.0)


def run(build, words, job, clock=time.time, environ=os.environ, stream=None):
    """Runs job() between a start and an end line of the build's job log, then prints the progress line."""
    log = log_path(build)
    text = words_text(words)
    host, pid = socket.gethostname(), os.getpid()

    # the job starts with its process, because loading the interpreter and its modules takes some seconds
    append(log, f"{process_start(clock):.3f} start {host} {pid} {text}")

    def finish(code):
        append(log, f"{clock():.3f} end {host} {pid} {code} {text}")
        print(progress_of_build(build, clock(), environ), file=stream or sys.stderr, flush=True)

    try:
        code = job() or 0
    except BaseException as error:
        finish(code_of(error))
        raise
    finish(code)
    if code:
        raise SystemExit(code)


# reading

def read(lines, source):
    """Every job of the log lines in start order; a job without its end line has end None."""
    jobs, running = [], {}
    for number, text in enumerate(lines, 1):
        found = FIELDS.fullmatch(text)
        ending = found and found[2] == "end" and END.fullmatch(found[5])
        if not found or found[2] == "end" and not ending:
            raise AmquellError(f"{source} line {number}: not a job line: '{text[:80]}'")
        stamp, event, host, pid = float(found[1]), found[2], found[3], int(found[4])
        key = (host, pid)
        if event == "start":
            running[key] = Job(found[5], host, pid, stamp, number)
            jobs.append(running[key])
            continue
        job = running.pop(key, None)
        if job is None or job.words != ending[2]:
            raise AmquellError(f"{source} line {number}: end of '{ending[2]}' (pid {pid} on {host}) without its start")
        if stamp < job.start:
            raise AmquellError(f"{source} line {number}: job {job} ends at {stamp:.3f}, before it starts "
                               f"at {job.start:.3f}")
        job.end, job.code = stamp, int(ending[1])
    return jobs


def most_at_once(jobs):
    """The greatest number of jobs open at one time; an end and a start at the same time do not overlap."""
    events = sorted([(job.start, 1) for job in jobs] + [(job.end, -1) for job in jobs if job.end is not None])
    most = count = 0
    for _, step in events:
        count += step
        most = max(most, count)
    return most


def at_once_of(environ):
    """The -j of the make that runs this job, or None where make gives no number."""
    flags = JOBS_FLAG.findall(environ.get("MAKEFLAGS", ""))
    if flags:
        return int(flags[-1]) if flags[-1] else None
    return 1 if "MAKELEVEL" in environ else None


# the plan

def recipe_kind(line):
    words = line.split("$(AMQUELL)", 1)[1].split()
    if words[:2] == ["job", "--"]:
        words = words[2:]
    return words[0] if words else ""


def recipes(path):
    # the ceiling study is built by make ceilings only, never by make itself
    lines = path.read_text().splitlines()
    return sum(1 for line in lines if line.startswith("\t") and "$(AMQUELL)" in line and recipe_kind(line) != "ceiling")


def planned(build):
    """The amquell jobs of make's plan so far, and the cells whose own make file is still to come."""
    plan = Path(build) / "plan.mk"
    if not plan.is_file():
        raise AmquellError(f"{plan} is missing, so the planned jobs are unknown")
    count = recipes(plan)
    cells = [Path(line.split("+=", 1)[1].strip()) for line in plan.read_text().splitlines()
             if line.startswith("CELL_MAKEFILES +=")]
    waiting = 0
    for makefile in cells:
        if makefile.is_file():
            count += recipes(makefile)
        else:
            waiting += 1
    return count, waiting


# progress

def span(seconds):
    minutes = round(seconds / 60)
    if minutes < 90:
        return f"{minutes} min"
    return f"{minutes // 60} h {minutes % 60} min"


def progress(lines, planned_jobs, now, waiting=0, at_once=None, zone=None, source="jobs.log"):
    """The progress line of a run from its job log lines, its planned jobs and the time now."""
    jobs = read(lines, source)
    finished = sorted((job for job in jobs if job.end is not None), key=lambda job: job.end)
    outcome = {job.words: job.code for job in finished}
    done = sum(1 for code in outcome.values() if code == 0)
    failed = len(outcome) - done
    total = f"at least {planned_jobs}" if waiting else f"{planned_jobs}"
    head = f"amquell: {done} of {total} jobs done"
    if waiting:
        head += f" ({waiting} {'cell' if waiting == 1 else 'cells'} not planned yet)"
    head += f", {failed} failed"

    left = max(planned_jobs - done - failed, 0)
    if not left:
        return head + ", no planned job left"
    if not finished:
        return head + ", projected finish unknown until a job ends"
    if at_once:
        source_text = f"-j {at_once} from MAKEFLAGS"
    else:
        at_once = max(most_at_once(jobs), 1)
        source_text = f"{at_once} at once in the log"
    mean = sum(job.seconds for job in finished) / len(finished)
    remaining = mean * left / at_once
    start, finish = (datetime.datetime.fromtimestamp(t, zone) for t in (now, now + remaining))
    shown = finish.strftime("%H:%M" if finish.date() == start.date() else "%Y-%m-%d %H:%M")
    return head + f", projected finish {shown} ({span(remaining)} from now, {source_text})"


def progress_of_build(build, now, environ):
    """The progress line of the build's job log; a log or plan that cannot be read is named in place of it."""
    log = log_path(build)
    try:
        text = log.read_text()
        # a job may be writing its line at this moment
        lines = text.split("\n")[:-1]
        count, waiting = planned(build)
        return progress(lines, count, now, waiting, at_once_of(environ), source=str(log))
    except (AmquellError, OSError) as error:
        return f"amquell: progress unknown: {error}"


# efficiency

def report(path, cores=None):
    """Job count, failures, job time, wall time, cores, parallel efficiency and the longest jobs of a job log."""
    path = Path(path)
    if not path.is_file():
        raise AmquellError(f"{path} is missing")
    jobs = read(path.read_text().splitlines(), str(path))
    if not jobs:
        raise AmquellError(f"{path} holds no job")
    for job in jobs:
        if job.end is None:
            raise AmquellError(f"{path}: job {job} never finished")
    busy = sum(job.seconds for job in jobs)
    wall = max(job.end for job in jobs) - min(job.start for job in jobs)
    if wall <= 0:
        raise AmquellError(f"{path}: its jobs take no wall time, so the efficiency is undefined")
    most = most_at_once(jobs)
    if cores is not None and cores < 1:
        raise AmquellError(f"--cores must be a positive number of cores, not {cores}")
    if cores is None:
        cores, said = most, "the most jobs open at once in the log"
    elif cores < most:
        raise AmquellError(f"{path}: {most} jobs are open at once, more than the {cores} cores given")
    else:
        said = "given"
    failed = [job for job in jobs if job.code != 0]
    longest = sorted(jobs, key=lambda job: (-job.seconds, job.line))[:LONGEST]

    rows = [f"{path}", f"  jobs                 {len(jobs)}", f"  failed jobs          {len(failed)}",
            f"  sum of job times     {busy:.1f} s ({busy / 3600:.2f} h)",
            f"  wall time            {wall:.1f} s ({wall / 3600:.2f} h)", f"  cores                {cores} ({said})",
            f"  parallel efficiency  {busy / (wall * cores):.3f}", "longest jobs"]
    rows += [f"  {job.seconds:9.1f} s  {job.words}" for job in longest]
    if failed:
        rows.append("failed jobs")
        rows += [f"  exit {job.code:4d}  {job.words}" for job in failed]
    return "\n".join(rows)
