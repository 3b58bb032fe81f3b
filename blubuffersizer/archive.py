import os
import shutil
import tempfile
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np


def write(arrays, path):
    # through a handle, so np.savez appends no .npz to another name
    with open(path, "wb") as handle:
        np.savez(handle, **arrays)


def read_arrays(path, error, noun="table"):
    """Every array of an npz file, or error naming the file."""
    try:
        data = np.load(path, allow_pickle=False)
        if not isinstance(data, np.lib.npyio.NpzFile):
            raise ValueError("not an npz archive")
        with data:
            return {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as problem:
        raise error(f"{path}: unreadable {noun} ({problem})") from problem


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def runs_of(folder):
    """Default home of the run folders of a build into folder."""
    folder = Path(os.path.abspath(folder))
    return folder.with_name(f"{folder.name}-runs")


def failure(name, problem, run, error):
    """One-line error of a failed job that names its log, or None for the log when it wrote none."""
    text = " ".join(str(problem).split()) or type(problem).__name__
    logs = sorted(run.glob("*.log")) if run.is_dir() else []
    if not logs:
        return error(f"{name}: {text}"), None
    if str(logs[0]) not in text:
        text += f"; log in {logs[0]}"
    return error(f"{name}: {text}"), run


class Progress:
    """A counted line per finished run, with the seconds since the count began."""

    def __init__(self, total, log=print):
        self.total = total
        self.log = log
        self.done = 0
        self.start = time.monotonic()

    def __call__(self, name):
        self.done += 1
        self.log(f"[{self.done}/{self.total}] {name} {time.monotonic() - self.start:6.1f} s")


def run_all(jobs, log=print, pool_size=None):
    """Results of named jobs on a thread pool, in the order given, with a counted line as each one finishes.

    A job is a pair (name, function), the function called without arguments. The
    first job to fail raises, and the jobs that have not started are cancelled.
    """
    progress = Progress(len(jobs), log)
    with ThreadPoolExecutor(max_workers=pool_size or max(1, min(len(jobs), workers()))) as pool:
        futures = [pool.submit(function) for _, function in jobs]
        names = {future: name for future, (name, _) in zip(futures, jobs)}
        try:
            for future in as_completed(futures):
                future.result()
                progress(names[future])
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return [future.result() for future in futures]


def build(folder, jobs, error, run_folder=None, log=print, pool_size=None):
    """Run every job on a thread pool and place the files they staged into folder once all succeeded.

    A job is a pair (name, function). The function is called with its own run folder,
    run_folder/name, and the staging folder, and returns the path of the file it wrote there.
    """
    folder = Path(os.path.abspath(folder))
    runs = Path(os.path.abspath(run_folder)) if run_folder is not None else runs_of(folder)
    names = [name for name, _ in jobs]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise error(f"{', '.join(twice)} given more than once")
    for path in (folder, runs):
        if path.exists() and not path.is_dir():
            raise error(f"{path} is not a folder")
    runs_existed = runs.exists()
    folder.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{folder.name}.", dir=folder.parent))
    pool_size = pool_size or workers()
    start = time.monotonic()
    progress = Progress(len(jobs), log)

    def attempt(name, function):
        # a log left by an earlier build would be taken for this run's own
        run = runs / name
        shutil.rmtree(run, ignore_errors=True)
        run.mkdir(parents=True)
        path = Path(function(run, staging))
        if path.parent != staging or not path.is_file():
            raise error(f"{path} is not a file in the staging folder")
        return path

    def clean(keep=None):
        for name in names:
            if runs / name != keep:
                shutil.rmtree(runs / name, ignore_errors=True)
        if not runs_existed:
            try:
                runs.rmdir()
            except OSError:
                pass

    staged = []
    kept = None
    try:
        with ThreadPoolExecutor(max_workers=pool_size) as pool:
            futures = {pool.submit(attempt, name, function): name for name, function in jobs}
            try:
                for future in as_completed(futures):
                    name = futures[future]
                    try:
                        staged.append(future.result())
                    except Exception as problem:
                        wrapped, kept = failure(name, problem, runs / name, error)
                        raise wrapped from problem
                    progress(name)
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
    except BaseException:
        # the pool has drained, so no run still writes into what is removed here
        shutil.rmtree(staging, ignore_errors=True)
        clean(keep=kept)
        raise

    # files the build did not stage stay in the folder
    folder.mkdir(exist_ok=True)
    for path in staged:
        os.replace(path, folder / path.name)
    shutil.rmtree(staging)
    clean()
    seconds = time.monotonic() - start
    log(f"built {len(jobs)} tables in {seconds:.1f} s on {pool_size} workers")
    return seconds


class PerUnitTable:
    """Figures per um2 and per um of edge against one voltage axis, at one corner and temperature.

    A subclass names its arrays (TABLES), its label (MODEL_KEY holding the model name it
    expects, MODEL) and its error and noun; every array is checked on loading.
    """

    TABLES = ()
    MODEL_KEY = "model"
    MODEL = ""
    NOUN = "table"
    ERROR = ValueError

    def __init__(self, arrays, source=None):
        self.source = source or self.NOUN
        error, source = self.ERROR, self.source
        labels = ("corner", "temp", self.MODEL_KEY)
        missing = [key for key in ("v",) + self.TABLES + labels if key not in arrays]
        if missing:
            raise error(f"{source}: arrays {', '.join(missing)} missing")
        try:
            self.v = np.asarray(arrays["v"], dtype=float)
            for key in self.TABLES:
                setattr(self, key, np.asarray(arrays[key], dtype=float))
            temp = np.asarray(arrays["temp"], dtype=float)
        except (TypeError, ValueError) as problem:
            raise error(f"{source}: arrays are not numbers ({problem})") from problem
        if temp.ndim != 0:
            raise error(f"{source}: temp is not one number")
        self.temp = float(temp)
        if self.v.ndim != 1 or self.v.size < 2 or not np.all(np.diff(self.v) > 0):
            raise error(f"{source}: voltage axis is not an increasing list")
        for key in self.TABLES:
            if getattr(self, key).shape != self.v.shape:
                raise error(f"{source}: {key} has shape {getattr(self, key).shape}, not {self.v.shape}")
        if not all(np.all(np.isfinite(getattr(self, key))) for key in ("v",) + self.TABLES):
            raise error(f"{source}: table holds values that are not finite")
        for key in ("corner", self.MODEL_KEY):
            value = np.asarray(arrays[key])
            if value.ndim != 0 or value.dtype.kind != "U":
                raise error(f"{source}: {key} is not a name")
            setattr(self, key, str(value))
        if getattr(self, self.MODEL_KEY) != self.MODEL:
            raise error(f"{source}: table is of {getattr(self, self.MODEL_KEY)}, not {self.MODEL}")

    @classmethod
    def write(cls, arrays, path):
        cls(arrays, path)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        keys = ("v",) + cls.TABLES + ("corner", "temp", cls.MODEL_KEY)
        write({key: np.asarray(arrays[key]) for key in keys}, path)

    @classmethod
    def load(cls, path, corner, temp):
        if not path.is_file():
            raise cls.ERROR(f"{path}: {cls.NOUN} is missing; build it with 'python -m blubuffersizer tables'")
        table = cls(read_arrays(path, cls.ERROR, cls.NOUN), path)
        if (table.corner, table.temp) != (corner, float(temp)):
            raise cls.ERROR(f"{path}: holds {table.corner} {table.temp:g} C, not {corner} {float(temp):g} C")
        return table
