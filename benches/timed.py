#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
import time


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: timed.py COMMAND [ARG ...]")
    start = time.monotonic()
    rc = subprocess.call(sys.argv[1:])
    wall = time.monotonic() - start

    # children's rusage covers every simulator that the bench waited for
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and os.path.isdir(run_dir):
        with open(os.path.join(run_dir, "bench_time.txt"), "w") as f:
            f.write(f"wall_s {wall:.1f}\ncpu_s {cpu:.1f}\n")
    sys.exit(rc)


if __name__ == "__main__":
    main()
