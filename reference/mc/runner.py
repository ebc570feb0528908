import json
import math
import os
import queue
import sqlite3
import subprocess
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from .decks import MEAN_SHIFT, SPICEINIT, OutputError, parse_output, result_names, worker_deck


class SimulationError(Exception):
    pass


# every chunk loads the models again, so it is no smaller than this
MIN_CHUNK = 60


def describe(run):
    sample = "mean shift" if run.sample == MEAN_SHIFT else f"sample {run.sample}"
    return f"{run.cell.name} {run.arc.related_pin}->{run.arc.pin} point {run.point} " \
           f"(slew {run.slew_ns:g} ns, load {run.load_pf:g} pF) {sample} deck {run.key}"


class Cache:
    def __init__(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.connection = sqlite3.connect(path)
        self.connection.execute("create table if not exists results (key text primary key, results text not null)")
        self.connection.commit()

    def get(self, key):
        row = self.connection.execute("select results from results where key = ?", (key,)).fetchone()
        return None if row is None else json.loads(row[0])

    def put(self, results):
        with self.connection:
            self.connection.executemany("insert or replace into results values (?, ?)",
                                        [(key, json.dumps(values, sort_keys=True)) for key, values in results.items()])

    def close(self):
        self.connection.close()


def run_cost(run):
    # a transient costs about one device evaluation per device and time step
    return run.timing.stop / run.timing.step * len(run.cell.subckt.devices) * len(run.shifts)


def make_chunks(runs, jobs):
    groups = {}
    for run in runs:
        # the runs of one worker deck share its instances
        groups.setdefault((run.cell.name, run.arc.pin, tuple(run.corners)), []).append(run)
    total = sum(run_cost(run) for run in runs)
    target = total / (3 * jobs)
    chunks = []
    for group in groups.values():
        group.sort(key=lambda run: (run.sample, run.point))
        cost = sum(run_cost(run) for run in group)
        count = max(1, min(math.ceil(cost / target), len(group) // MIN_CHUNK))
        size = math.ceil(len(group) / count)
        chunks += [group[at:at + size] for at in range(0, len(group), size)]
    chunks.sort(key=lambda chunk: -sum(run_cost(run) for run in chunk))
    return chunks


class Pool:
    def __init__(self, folder, environment, jobs):
        self.folder = Path(folder)
        self.environment = environment
        self.jobs = jobs
        self.free = queue.Queue()
        for number in range(jobs):
            self.free.put(number)
        self.stopping = threading.Event()
        self.lock = threading.Lock()
        self.processes = set()

    def run_chunk(self, chunk):
        if self.stopping.is_set():
            return {}
        worker = self.free.get()
        try:
            return self.simulate(worker, chunk)
        finally:
            self.free.put(worker)

    def simulate(self, worker, chunk):
        folder = self.folder / f"worker-{worker}"
        folder.mkdir(parents=True, exist_ok=True)
        # a fixed .spiceinit in the run folder, so no user's file is read
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "chunk.sp").write_text(worker_deck(chunk, self.environment))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        # stdbuf keeps ngspice's output and error lines in order, so an error names its run
        process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", "chunk.sp"], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   text=True, env=environment)
        with self.lock:
            self.processes.add(process)
        try:
            output, _ = process.communicate()
        finally:
            with self.lock:
                self.processes.discard(process)
        (folder / "chunk.log").write_text(output)
        if self.stopping.is_set():
            return {}
        by_key = {run.key: run for run in chunk}
        try:
            results = parse_output(output, result_names(len(chunk[0].shifts)), list(by_key))
        except OutputError as error:
            run = by_key.get(error.key, chunk[0])
            raise SimulationError(f"{describe(run)}: {error} (log {folder / 'chunk.log'})") from None
        if process.returncode != 0:
            raise SimulationError(f"{describe(chunk[-1])}: ngspice exited with status {process.returncode} "
                                  f"(log {folder / 'chunk.log'})")
        return results

    def stop(self):
        self.stopping.set()
        with self.lock:
            for process in self.processes:
                process.kill()


def simulate(runs, environment, build, jobs, cache, progress=sys.stderr):
    results = {}
    missing = []
    for run in runs:
        if run.key in results:
            continue
        stored = cache.get(run.key)
        if stored is None:
            missing.append(run)
        else:
            results[run.key] = stored
    unique = list({run.key: run for run in missing}.values())
    print(f"montecarlo: {len(runs)} runs, {len(runs) - len(missing)} cached, {len(unique)} to simulate "
          f"with {jobs} workers", file=progress)
    if not unique:
        return results, 0
    chunks = make_chunks(unique, jobs)
    pool = Pool(Path(build) / "montecarlo" / "run", environment, jobs)
    done = 0
    with ThreadPoolExecutor(max_workers=jobs) as executor:
        futures = {executor.submit(pool.run_chunk, chunk): chunk for chunk in chunks}
        pending = set(futures)
        while pending:
            finished, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in finished:
                error = future.exception()
                if error is not None:
                    pool.stop()
                    for other in pending:
                        other.cancel()
                    raise error
                chunk_results = future.result()
                cache.put(chunk_results)
                results.update(chunk_results)
                done += len(futures[future])
                print(f"montecarlo: {done} of {len(unique)} runs simulated", file=progress)
    return results, len(unique)
