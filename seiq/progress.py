"""Stage lines for long benches, with the CPU time that each stage and the whole run have taken."""
import resource
import sys
from contextlib import contextmanager


def cpu_minutes():
    """CPU of this process and every run it waited for (ngspice, Icarus), in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


@contextmanager
def stage(bench, name, stream=None):
    """A line on stderr as the stage starts and one as it ends or fails.

    The lines hold no '=', so that nothing reads them as a figure.
    """
    stream = stream or sys.stderr
    start = cpu_minutes()
    print(f"{bench}: {name} started, {start:.2f} CPU min so far", file=stream, flush=True)
    try:
        yield
    except BaseException:
        print(f"{bench}: {name} stopped after {cpu_minutes() - start:.2f} CPU min", file=stream, flush=True)
        raise
    end = cpu_minutes()
    print(f"{bench}: {name} done in {end - start:.2f} CPU min, {end:.2f} so far", file=stream, flush=True)


def concurrent(bench, jobs, stream=None):
    """Run independent stages side by side, one thread each (each thread waits on its own ngspice
    run, one simulator thread a run), and return their results by name.

    A line goes out as the group starts and as each stage ends. The CPU figures are the whole
    process's, since a child's time is counted only once it has been waited for; each run's own
    share is in its ngspice log. The first stage that fails stops the bench, after the others end.
    """
    from concurrent.futures import ThreadPoolExecutor
    stream = stream or sys.stderr
    names = list(jobs)
    print(f"{bench}: {', '.join(names)} started side by side, {cpu_minutes():.2f} CPU min so far",
          file=stream, flush=True)
    results, failure = {}, None
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        futures = {name: pool.submit(jobs[name]) for name in names}
        for name in names:
            try:
                results[name] = futures[name].result()
            except BaseException as error:
                print(f"{bench}: {name} stopped, {cpu_minutes():.2f} CPU min so far", file=stream, flush=True)
                failure = failure or error
                continue
            print(f"{bench}: {name} done, {cpu_minutes():.2f} CPU min so far", file=stream, flush=True)
    if failure is not None:
        raise failure
    return results
