#!/usr/bin/env python3
import importlib
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402

MODES = ("dco", "div", "pd", "spine", "loop", "model", "noise", "mismatch", "logic", "flow")


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: adpll_bench.py {{{'|'.join(MODES)}}}", file=sys.stderr)
        return 2
    mode = importlib.import_module(f"mode_{argv[1]}")
    ctx = spice.Context.from_env()
    mode.run(ctx)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_minutes = {sum(u.ru_utime + u.ru_stime for u in used) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
