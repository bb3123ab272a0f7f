import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


class LogicError(RuntimeError):
    pass


FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+")


def figure(text, name):
    found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
    if len(found) != 1:
        raise LogicError(f"the output has {len(found)} lines '{name} = n'")
    return int(found[0])


def verdict(text, passed, failed):
    # vvp reports its own $finish after the bench's last line
    lines = [line for line in text.splitlines() if line.strip() and not FINISH.search(line)]
    if sum(line in (passed, failed) for line in lines) != 1:
        raise LogicError(f"the output has no single {passed} or {failed}")
    last = lines[-1:] or [""]
    if last[0] not in (passed, failed):
        raise LogicError(f"the output does not end in {passed} or {failed}")
    return last[0] == passed


def listed_misses(text):
    """{miss: reason} from the list of bench cases that fail and stay in."""
    listed = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        miss, _, reason = line.partition("  ")
        if len(reason.split()) < 3:
            raise LogicError(f"the listed miss '{miss}' needs its reason")
        listed[miss.strip()] = reason.strip()
    return listed


def bench_figures(text, listed):
    """(failures not listed, listed misses that occurred)."""
    failures = figure(text, "failures")
    if verdict(text, "BENCH PASS", "BENCH FAIL") != (failures == 0):
        raise LogicError("the verdict disagrees with the failure count")
    missed = [line[len("missed "):].strip() for line in text.splitlines() if line.startswith("missed ")]
    if len(missed) != failures:
        raise LogicError(f"the bench counts {failures} failures but names {len(missed)}")
    stale = [miss for miss in listed if miss not in missed]
    if stale:
        raise LogicError(f"listed misses that no longer occur: {', '.join(stale)}")
    return sum(miss not in listed for miss in missed), [miss for miss in missed if miss in listed]


def reset_figures(text):
    unknown = figure(text, "reset_unknown_bits")
    if verdict(text, "RESET PASS", "RESET FAIL") != (unknown == 0):
        raise LogicError("the verdict disagrees with the count of unknown bits")
    return unknown


def request_figures(text):
    """(new words, request errors) of the load-request check; a run that saw no new word checks nothing."""
    words, errors = figure(text, "code_words"), figure(text, "code_load_errors")
    if verdict(text, "CODE_LOAD PASS", "CODE_LOAD FAIL") != (errors == 0 and words > 0):
        raise LogicError("the verdict disagrees with the request check's counts")
    if words == 0:
        raise LogicError("the request check saw no new word")
    return words, errors


def run_tool(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    return done.stdout + done.stderr


def run(ctx):
    bench = BUILD / "model" / "logic_bench"
    if not bench.is_file():
        raise LogicError(f"{bench} is missing: run make first")
    text = run_tool([str(bench), str(ROOT / "tests/cases/model_tt_plan.txt")], ctx.dir)
    (ctx.dir / "logic_bench.log").write_text(text)
    listed = listed_misses((ROOT / "tests/logic/misses.txt").read_text())
    failures, misses = bench_figures(text, listed)
    for miss in misses:
        print(f"listed miss: {miss} ({listed[miss]})")
    print(f"listed_misses = {len(misses)}")

    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    texts = {}
    for name in ("reset_tb", "code_load_tb"):
        compiled = ctx.dir / f"{name}.vvp"
        text = run_tool(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / f"tests/logic/{name}.sv"), *sources],
                        ctx.dir)
        if not compiled.is_file():
            raise LogicError(f"iverilog failed on {name}: {text[:300]}")
        texts[name] = run_tool(["vvp", "-n", str(compiled)], ctx.dir)
        (ctx.dir / f"{name}.log").write_text(texts[name])

    # a word that reaches the bus without its request, or a request without a word, is a failed check
    words, errors = request_figures(texts["code_load_tb"])
    print(f"code_words = {words}")
    print(f"code_load_errors = {errors}")
    print(f"failures = {failures + errors}")
    print(f"reset_unknown_bits = {reset_figures(texts['reset_tb'])}")
