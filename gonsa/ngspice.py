import os
import re
import subprocess
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait

FAILURE = re.compile(r"^\s*error|\berror\b|aborted|valid modelname|singular matrix|fatal|no such", re.IGNORECASE)


class NgspiceError(Exception):
    pass


def run_ngspice(deck, run_dir, name, error=NgspiceError):
    deck_path = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck_path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    if result.returncode != 0:
        raise error(f"ngspice exited with {result.returncode}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if FAILURE.search(line):
            raise error(f"ngspice reported '{line.strip()}', see {log}")
    return log


def finished_runs(function, runs, jobs, failure):
    """Each run's key and result as the run ends, the runs spread over a pool of at most jobs processes
    (default: the cores this process may use). The first run that fails stops the others and raises failure,
    named by the run's description. runs holds (key, description, arguments) for each run."""
    jobs = jobs or len(os.sched_getaffinity(0))
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(runs)))) as pool:
        futures = {pool.submit(function, *arguments): (key, description) for key, description, arguments in runs}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                key, description = futures[future]
                error = future.exception()
                if error is not None:
                    pool.shutdown(wait=True, cancel_futures=True)
                    raise failure(f"{description}: {error}") from None
                yield key, future.result()
