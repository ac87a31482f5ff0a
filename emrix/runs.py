"""ngspice runs, cached by content"""

import hashlib
import os
import re
import resource
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

import numpy as np
from joblib import Memory, Parallel, delayed

BUILD = Path("build")
POINT = re.compile(r"^EMRIX_POINT\s+(\S+)\s+(rise|fall)\s+(\S+)\s+(\S+)\s+(.*)$")
STATE = re.compile(r"^EMRIX_STATE\s+(\S+)\s+(.*)$")
FAILURE = re.compile(r"\berror\b|failed|EMRIX_UNSETTLED|no such vector|simulation interrupted", re.IGNORECASE)

# A gmin stepping that fails hands the operating point to the next homotopy. Only the
# failure of source stepping, the last one before ngspice's transient fallback, fails it
STEPPING = re.compile(r"\bgmin stepping failed", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.(include|inc)\s+(\S+)", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)", re.IGNORECASE)
SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
SECTION_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
INIT = re.compile(r"^\*\s*ngspice_init\s+\"?([^\"]+?)\"?\s*$", re.IGNORECASE)
OSDI = re.compile(r"^\s*(?:pre_osdi|osdi)\s+(\S+)", re.IGNORECASE)

# ngspice reads .spiceinit from its working folder before HOME, so a comment-only
# file keeps a user's own settings out of a deck whose kit names no initialisation
NO_INIT = "* the kit names no ngspice initialisation\n"


class RunError(Exception):
    pass


def child_seconds():
    """Processor seconds of every finished child process so far, the ngspice runs among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _unquote(word):
    return word.strip("'\"")


def _lines(path):
    try:
        return Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise RunError(f"included file {path} cannot be read: {error}") from error


def _section_lines(path, section):
    """Lines of one .lib section of a model library file."""
    lines, inside, found = [], False, False
    for line in _lines(path):
        if not inside:
            match = SECTION.match(line)
            if match and _unquote(match.group(1)).lower() == section.lower():
                inside = found = True
            continue
        if SECTION_END.match(line):
            inside = False
            continue
        lines.append(line)
    if not found:
        raise RunError(f"{path}: no .lib section {section}")
    return lines


def included_files(lines, base, seen=None):
    """Every file a deck reads, followed through .include and .lib sections.

    OSDI modules that a pre_osdi or osdi line loads count as files the deck reads.
    Paths are resolved from the folder of the file that names them.
    """
    seen = [] if seen is None else seen
    for line in lines:
        include = INCLUDE.match(line)
        library = LIBRARY.match(line)
        module = OSDI.match(line)
        if module:
            path = (Path(base) / _unquote(module.group(1))).resolve()
            if not path.is_file():
                raise RunError(f"OSDI module {path} not found")
            key = (path, "osdi")
            if key not in seen:
                seen.append(key)
        elif include:
            path = (Path(base) / _unquote(include.group(2))).resolve()
            if not path.is_file():
                raise RunError(f"included file {path} not found")
            key = (path, None)
            if key not in seen:
                seen.append(key)
                included_files(_lines(path), path.parent, seen)
        elif library:
            path = (Path(base) / _unquote(library.group(1))).resolve()
            if not path.is_file():
                raise RunError(f"model library {path} not found")
            key = (path, library.group(2).lower())
            if key not in seen:
                seen.append(key)
                included_files(_section_lines(path, library.group(2)), path.parent, seen)
    return seen


def init_file(deck_text):
    """The ngspice initialisation file a deck names in its ngspice_init line, or None."""
    paths = {match.group(1) for match in map(INIT.match, deck_text.splitlines()) if match}
    if len(paths) > 1:
        raise RunError(f"deck names {len(paths)} ngspice initialisation files: {', '.join(sorted(paths))}")
    if not paths:
        return None
    path = Path(paths.pop())
    if not path.is_file():
        raise RunError(f"ngspice initialisation file {path} not found")
    return path


def init_text(deck_text):
    """Text that ngspice reads as .spiceinit before the deck."""
    path = init_file(deck_text)
    if path is None:
        return NO_INIT
    try:
        return path.read_text()
    except OSError as error:
        raise RunError(f"ngspice initialisation file {path} cannot be read: {error}") from error


def deck_key(deck_text, options="", base=".", digests=None):
    """SHA-256 of the deck text, its ngspice initialisation, the bytes of every file and OSDI module it reads,
    and the options.

    Pass one digests dict to share file hashes between the decks of one run; a file
    is read again in every run, since a time stamp can hide an edit.
    """
    digests = {} if digests is None else digests
    digest = hashlib.sha256()
    digest.update(deck_text.encode())
    digest.update(f"\nspiceinit:{init_text(deck_text)}".encode())
    for path, section in included_files(deck_text.splitlines(), base):
        if path not in digests:
            digests[path] = hashlib.sha256(path.read_bytes()).hexdigest()
        digest.update(f"\n{path.name}:{section}:".encode())
        digest.update(digests[path].encode())
    digest.update(f"\noptions:{options}".encode())
    return digest.hexdigest()


def _read_wave(path):
    """Read a wrdata file of time, output voltage and load current as float32."""
    try:
        data = np.loadtxt(path, skiprows=1, dtype=np.float64, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"{path.name}: waveform unreadable: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise RunError(f"{path.name}: waveform has shape {data.shape}, expected rows of time, voltage, current")
    return data.astype(np.float32)


def _values(rest, line):
    """Named numbers of a point or state line."""
    values = {}
    for pair in rest.split():
        name, _, value = pair.partition("=")
        try:
            values[name] = float(value)
        except ValueError as error:
            raise RunError(f"unparsed measure line: {line.strip()}") from error
    return values


def parse_output(text, folder, deck_text=""):
    """Measures of each point, and its waveform where the deck writes one; any failure raises.

    A state line of an operating-point deck gives a point with its index and values alone.
    """
    bad = [line for line in text.splitlines() if FAILURE.search(line) and not STEPPING.search(line)]
    if bad:
        raise RunError("ngspice reported: " + " | ".join(bad[:5]))
    waves = "wrdata" in deck_text
    points = []
    for line in text.splitlines():
        state = STATE.match(line.strip())
        if state:
            index, rest = state.groups()
            try:
                index = int(index)
            except ValueError as error:
                raise RunError(f"unparsed state line: {line.strip()}") from error
            points.append({"index": index, "values": _values(rest, line)})
            continue
        match = POINT.match(line.strip())
        if not match:
            continue
        index, edge, slew, load, rest = match.groups()
        point = {"index": int(float(index)), "edge": edge, "slew": float(slew), "load": float(load),
                 "values": _values(rest, line)}
        if waves:
            point["wave"] = _read_wave(Path(folder) / f"wave{point['index']}")
        points.append(point)
    if not points:
        raise RunError("ngspice printed no measured point")
    return points


def simulate(key, deck_text, folder_root):
    """Run one deck in its own folder with one ngspice process."""
    Path(folder_root).mkdir(parents=True, exist_ok=True)
    folder = tempfile.mkdtemp(prefix="run-", dir=folder_root)
    deck = Path(folder) / "deck.sp"
    deck.write_text(deck_text)

    # Write the kit's initialisation where ngspice looks first, and point the user folder there too
    (Path(folder) / ".spiceinit").write_text(init_text(deck_text))
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=folder)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    (Path(folder) / "ngspice.log").write_text(output)
    if result.returncode != 0:
        lines = output.strip().splitlines()
        tail = " | ".join(([line for line in lines if FAILURE.search(line)] + lines[-3:])[:6])
        raise RunError(f"ngspice exited with {result.returncode} in {folder}: {tail}")
    try:
        points = parse_output(output, folder, deck_text)
    except RunError as error:
        raise RunError(f"{error} (deck kept in {folder})") from error
    shutil.rmtree(folder)
    return {"key": key, "points": points}


class Runner:
    """A pool of ngspice workers behind a content-keyed cache."""

    def __init__(self, build=BUILD, jobs=None):
        self.build = Path(build)
        self.jobs = jobs or os.cpu_count() or 1
        self.memory = Memory(location=str(self.build / "cache"), verbose=0, compress=3)
        self.cached = self.memory.cache(simulate, ignore=["deck_text", "folder_root"])

        # Record the function's code once before the pool starts. Workers that
        # find a new cache empty would otherwise race to write it.
        self.cached._check_previous_func_code()
        self.hits = 0
        self.misses = 0

    def is_cached(self, key):
        return self.cached.check_call_in_cache(key, "", "")

    def _one(self, label, key, text):
        started = time.time()
        hit = self.is_cached(key)
        result = self.cached(key, text, str(self.build / "runs"))
        return label, hit, time.time() - started, result

    def run(self, decks, options=""):
        """Run (label, deck text) pairs; returns {label: result} in input order."""
        digests = {}
        keyed = [(label, deck_key(text, options, digests=digests), text) for label, text in decks]
        results = {}
        total = len(keyed)
        finished = 0
        started = time.time()
        outputs = Parallel(n_jobs=self.jobs, prefer="threads", return_as="generator_unordered")(
            delayed(self._one)(label, key, text) for label, key, text in keyed
        )
        for label, hit, seconds, result in outputs:
            finished += 1
            if hit:
                self.hits += 1
            else:
                self.misses += 1
            state = "cached" if hit else f"simulated in {seconds:.1f} s"
            print(f"  deck {finished}/{total} {label}: {state}", flush=True)
            results[label] = result
        print(f"  {total} decks in {time.time() - started:.1f} s, {self.hits} cached, {self.misses} simulated",
              flush=True)
        return {label: results[label] for label, _, _ in keyed}
