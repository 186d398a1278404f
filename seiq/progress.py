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
