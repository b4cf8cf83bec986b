import argparse
import os
import re
import resource
import shutil
import subprocess
import sys

NULLING_NETS = {"o1p", "o1n", "zp", "zn"}
LENGTH = re.compile(r"(\sl=)([0-9.]+)u(\s)")


def lengthen(cells, scale):
    lines = []
    count = 0
    for line in cells.splitlines(True):
        fields = line.split()
        if len(fields) > 4 and fields[4] == "rppd" and NULLING_NETS & {f.lower() for f in fields[1:3]}:
            line, found = LENGTH.subn(lambda m: f"{m.group(1)}{float(m.group(2)) * scale:.6g}u{m.group(3)}", line)
            if found != 1:
                raise ValueError(f"no length in {line.strip()}")
            count += 1
        lines.append(line)
    if count != 4:
        raise ValueError(f"{count} nulling resistor segments found, expected 4")
    return "".join(lines)


def deck(text, klu, extra, drop_nodeset):
    lines = text.splitlines(True)
    if drop_nodeset:
        lines = [line for line in lines if not line.lower().startswith(".nodeset")]
    added = ([".options klu\n"] if klu else []) + [line + "\n" for line in extra]
    for index, line in enumerate(lines):
        if line.lower().startswith(".option"):
            return "".join(lines[:index + 1] + added + lines[index + 1:])
    raise ValueError("no .option line in the deck")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a signoff run folder of ota_ac")
    parser.add_argument("out")
    parser.add_argument("--scale", type=float, default=1.25)
    parser.add_argument("--klu", action="store_true")
    parser.add_argument("--extra", action="append", default=[])
    parser.add_argument("--drop-nodeset", action="store_true")
    args = parser.parse_args(argv)

    run = os.path.realpath(args.run)
    spiceinit = os.path.join(run, "..", "..", "..", "spice", ".spiceinit")
    os.makedirs(args.out, exist_ok=True)
    shutil.copy(spiceinit, os.path.join(args.out, ".spiceinit"))

    with open(os.path.join(run, "cells.spice")) as handle:
        cells = lengthen(handle.read(), args.scale)
    with open(os.path.join(args.out, "cells.spice"), "w") as handle:
        handle.write(cells)
    with open(os.path.join(run, "run.sp")) as handle:
        text = deck(handle.read(), args.klu, args.extra, args.drop_nodeset)
    with open(os.path.join(args.out, "run.sp"), "w") as handle:
        handle.write(text)

    # children's rusage counts only the ngspice run, which is waited for here
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(args.out, "run.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=args.out, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

    with open(os.path.join(args.out, "run.log")) as handle:
        log = handle.read()
    solver = "KLU" if "Using KLU as Direct Linear Solver" in log else "Sparse"
    failed = code != 0 or "simulation(s) aborted" in log or "failed!" in log
    post = ""
    if not failed:
        environment = dict(os.environ, SIGNOFF_DIR=os.path.abspath(args.out))
        here = os.path.dirname(os.path.abspath(__file__))
        post = subprocess.run([sys.executable, os.path.join(here, "post_ac.py")], env=environment,
                              capture_output=True, text=True, check=True).stdout
    gain = re.search(r"^dc_gain_db\s*=\s*(\S+)", log, re.MULTILINE)
    figures = " ".join([f"dc_gain_db = {gain.group(1)}" if gain else ""] + post.split("\n")).strip()
    print(f"{args.out}: {solver}, {'failed' if failed else 'converged'}, {seconds:.1f} s, {figures}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
