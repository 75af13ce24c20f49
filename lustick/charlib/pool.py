# ==============================================================================
# lustick/charlib/pool.py : ngspice runs spread over the machine's cores
# ==============================================================================

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import ngspice


@dataclass(frozen=True)
class Job:
    name: str                # unique, and the run folder's name
    body: str
    corner: ngspice.Corner
    cells: tuple
    weight: float = 1.0      # longer jobs start first


def workers(requested=None):
    # the cores this process may use, as nproc counts them
    if requested is None:
        setting = os.environ.get("LUSTICK_JOBS", "")
        try:
            requested = int(setting) if setting else len(os.sched_getaffinity(0))
        except ValueError:
            raise ValueError(f"LUSTICK_JOBS={setting} is not a count") from None
    count = requested
    if count < 1:
        raise ValueError(f"{count} workers")
    return count


def run_all(jobs, folder, root, count=None):
    """Run every job in its own folder under FOLDER, each ngspice on one thread.

    Returns {name: Run}. The first failure is raised once every started run has
    ended, so that no ngspice is left behind.
    """
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise ValueError("two jobs share a name")
    ordered = sorted(jobs, key=lambda job: -job.weight)
    results = {}
    errors = []

    def one(job):
        return job.name, ngspice.run(job.body, os.path.join(folder, job.name), job.corner, job.cells, root)

    with ThreadPoolExecutor(max_workers=workers(count)) as pool:
        futures = [pool.submit(one, job) for job in ordered]
        for future in futures:
            try:
                name, run = future.result()
                results[name] = run
            except ngspice.RunError as error:
                errors.append(error)
    if errors:
        raise errors[0]
    return results
