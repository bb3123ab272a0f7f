#!/usr/bin/env python3
import dataclasses
import importlib
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402

MODES = ("dco", "div", "pd", "spine", "loop", "model", "noise", "mismatch", "logic", "flow")


def main(argv):
    usage = f"usage: adpll_bench.py {{{'|'.join(MODES)}}}, or mismatch --seeds 1,2,3,4 [--workers 4]"
    if len(argv) < 2 or argv[1] not in MODES or (len(argv) > 2 and argv[1] != "mismatch"):
        print(usage, file=sys.stderr)
        return 2
    mode = importlib.import_module(f"mode_{argv[1]}")
    if argv[1] == "mismatch":
        try:
            seeds, workers = mode.parse_arguments(argv[2:])
        except ValueError as error:
            print(f"{error}\n{usage}", file=sys.stderr)
            return 2
        ctx = spice.Context.from_env()
        mode.run(ctx if workers is None else dataclasses.replace(ctx, workers=workers), seeds)
    else:
        mode.run(spice.Context.from_env())
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_minutes = {sum(u.ru_utime + u.ru_stime for u in used) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
