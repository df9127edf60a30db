"""Run decks through ngspice, one thread and one folder per worker, with a content-hashed cache."""

import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import threading
from concurrent.futures import ProcessPoolExecutor, as_completed
from functools import lru_cache
from pathlib import Path

from ..config import BUILD
from ..decks.netlist import parameters_of, resolve, symbolic

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT_LINE = re.compile(rf"^(js_\w+)\s*=\s*({NUMBER})(?:\s+(?:targ|trig|from|to)=\s*{NUMBER})*\s*$")
# a search's transient count; the control language cannot join a variable's value to a suffix
COUNT_LINE = re.compile(rf"^(js_\w+) transients = ({NUMBER})$")
# .lib with a path and a section pulls a file in; .lib with one word opens a section
INCLUDE_LINE = re.compile(r"^\s*\.(?:include|inc\s|lib\s+(?=\S+\s+\S))\s*\"?([^\s\"]+)\"?", re.I)


class ParseError(Exception):
    pass


class RunError(Exception):
    pass


@lru_cache(maxsize=1)
def ngspice_version():
    try:
        output = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=True).stdout
    except FileNotFoundError as error:
        raise RunError("ngspice is not on PATH") from error
    for line in output.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise RunError(f"no version line from ngspice: {output!r}")


@lru_cache(maxsize=None)
def _file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def included_files(text, base=None, seen=None):
    """Every file a deck pulls in, following nested .include and .lib lines."""
    seen = set() if seen is None else seen
    for line in text.splitlines():
        match = INCLUDE_LINE.match(line)
        if not match:
            continue
        name = resolve(match.group(1))
        path = Path(name) if os.path.isabs(name) or base is None else Path(base) / name
        path = path.resolve()
        if path in seen:
            continue
        if not path.exists():
            raise RunError(f"included file missing: {path}")
        seen.add(path)
        included_files(path.read_text(errors="replace"), path.parent, seen)
    return seen


@lru_cache(maxsize=64)
def _deck_includes(lines):
    """Included files of a deck, walked once for each distinct set of include lines."""
    # in the order of their symbolic paths (compared part by part), so that the key does not depend on where the checkout lies
    return tuple(sorted(included_files("\n".join(lines)), key=lambda p: Path(symbolic(p))))


def forget_files():
    """Drop the remembered include walks and file digests, for a file that changed in this process."""
    _file_digest.cache_clear()
    _deck_includes.cache_clear()


def cache_key(text):
    digest = hashlib.sha256()
    digest.update(text.encode())
    digest.update(ngspice_version().encode())
    lines = tuple(resolve(line) for line in text.splitlines() if INCLUDE_LINE.match(line))
    for path in _deck_includes(lines):
        digest.update(str(path.name).encode())
        digest.update(_file_digest(str(path)).encode())
    return digest.hexdigest()


def parse_output(output, measures, devices=()):
    """Values of the expected measures, failures with their reason, and the mismatch read-back."""
    values = {}
    readback = {}
    model = None
    for line in output.splitlines():
        stripped = line.strip()
        if stripped.startswith("js_model "):
            model = stripped.split()[1]
            continue
        if model and stripped and stripped.split()[0] in ("vth0", "toxe", "voff"):
            words = stripped.split()
            if len(words) != 2 or not re.fullmatch(NUMBER, words[1]):
                raise ParseError(f"garbled model line: {line!r}")
            readback[f"{model}.{words[0]}"] = float(words[1])
            continue
        if stripped.startswith("js_"):
            count = COUNT_LINE.match(stripped)
            if count:
                stripped = f"{count.group(1)}_transients = {count.group(2)}"
            match = RESULT_LINE.match(stripped)
            if not match:
                raise ParseError(f"garbled result line: {line!r}")
            name, value = match.group(1), float(match.group(2))
            if name.startswith("js_mm_"):
                instance = name[len("js_mm_"):].rsplit("_", 1)[0]
                readback[f"{instance}.delvto"] = value
            else:
                if name in values:
                    raise ParseError(f"{name} printed twice")
                values[name] = value
    unknown = set(values) - set(measures)
    if unknown:
        raise ParseError(f"unexpected measures: {sorted(unknown)}")
    failures = {}
    for name in measures:
        if name not in values:
            reasons = [l.strip() for l in output.splitlines() if name in l and not l.strip().startswith("meas")]
            failures[name] = reasons[0] if reasons else "no value printed"
    for device in devices:
        for parameter in parameters_of(device):
            key = f"{device.instance}.{parameter}"
            if key not in readback:
                failures[f"readback:{key}"] = "mismatch parameter not printed"
    return values, failures, readback


def cache_folder():
    return BUILD / "cache"


def forget(decks):
    """Drop the cache entries of decks that must be simulated again."""
    for deck in decks:
        (cache_folder() / f"{cache_key(deck.text)}.json").unlink(missing_ok=True)


def still_to_run(decks, committed, column, key):
    """The decks whose committed row is missing or was made by another deck; key(deck) is the row's value in column."""
    if committed is None:
        return list(decks)
    hashes = dict(zip(committed[column], committed["deck_hash"]))
    return [deck for deck in decks if hashes.get(key(deck)) != cache_key(deck.text)]


def run_deck(deck, cache=None, keep=False):
    """Run one deck, or answer from the cache. Failed runs are returned, never cached."""
    cache = Path(cache or cache_folder())
    key = cache_key(deck.text)
    entry = cache / f"{key}.json"
    if entry.exists():
        return json.loads(entry.read_text())

    # Keep one folder per thread: a Dask worker runs decks on several threads of one process.
    folder = BUILD / "runs" / f"worker{os.getpid()}.{threading.get_native_id()}"
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "deck.sp"
    deck_path.write_text(resolve(deck.text))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    process = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, cwd=folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = process.stdout + process.stderr
    (folder / "deck.log").write_text(output)

    result = {"name": deck.name, "hash": key, "seed": deck.seed, "values": {}, "failures": {}, "readback": {},
              "core_seconds": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)}
    try:
        values, failures, readback = parse_output(output, deck.measures, deck.devices)
    except ParseError as error:
        result["failures"]["parse"] = str(error)
    else:
        result.update(values=values, failures=failures, readback=readback)
        if process.returncode != 0:
            result["failures"]["ngspice"] = f"exit code {process.returncode}"
    if result["failures"]:
        keep_failed(deck.name, folder)
        return result

    cache.mkdir(parents=True, exist_ok=True)
    temporary = entry.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(result))
    temporary.replace(entry)
    return result


def keep_failed(name, folder):
    """Copy a failed deck and its log out of the worker folder, which the next deck overwrites."""
    kept = folder.parent / "failed" / name
    kept.mkdir(parents=True, exist_ok=True)
    for file in ("deck.sp", "deck.log"):
        shutil.copyfile(folder / file, kept / file)
    return kept


CLIENTS = {}


def executor_for(scheduler):
    """A Dask client's executor for tcp://HOST:PORT, or None for the local process pool."""
    if not scheduler:
        return None
    from dask.distributed import Client

    if scheduler not in CLIENTS:
        CLIENTS[scheduler] = Client(scheduler)
    # Dask would answer a repeated equal call from memory; a deck that was forgotten must run again
    return CLIENTS[scheduler].get_executor(pure=False)


def run_decks(decks, executor=None, workers=None, progress=True):
    """Results in deck order. Any executor with submit() serves, a Dask client's among them."""
    from tqdm import tqdm

    own = executor is None
    if own:
        executor = ProcessPoolExecutor(max_workers=workers or os.cpu_count())
    results = [None] * len(decks)
    failed = 0
    try:
        futures = {executor.submit(run_deck, deck): index for index, deck in enumerate(decks)}
        bar = tqdm(total=len(decks), disable=not progress, unit="deck")
        for future in as_completed(futures):
            result = future.result()
            results[futures[future]] = result
            failed += bool(result["failures"])
            bar.update()
            bar.set_postfix(failed=failed)
        bar.close()
    finally:
        if own:
            executor.shutdown()
    return results
