"""A bench's own CPU and wall time, printed as its last two figures."""
import atexit
import resource
import time

STARTED = time.monotonic()


def cpu_seconds():
    """User and system CPU of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def print_figures():
    print(f"bench_cpu_s = {cpu_seconds():.1f}", flush=True)
    print(f"bench_wall_s = {time.monotonic() - STARTED:.1f}", flush=True)


def report_at_exit():
    """Print bench_cpu_s and bench_wall_s when the process exits, on a failure as well.

    An exit by signal (a time-out's kill) prints nothing, so such a run reads as missing.
    """
    atexit.register(print_figures)
