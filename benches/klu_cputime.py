import argparse
import os
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")


def read_process(proc, pid):
    try:
        with open(os.path.join(proc, pid, "stat")) as handle:
            stat = handle.read()
        folder = os.readlink(os.path.join(proc, pid, "cwd"))
    except OSError:
        return None

    # comm may hold spaces, so the fields are counted from its closing parenthesis
    name = stat[stat.index("(") + 1:stat.rindex(")")]
    fields = stat[stat.rindex(")") + 2:].split()
    seconds = (int(fields[11]) + int(fields[12])) / TICK
    return name, folder, seconds


def poll(proc, program, under, seen):
    alive = set()
    for pid in os.listdir(proc):
        if not pid.isdigit():
            continue
        found = read_process(proc, pid)
        if found is None:
            continue
        name, folder, seconds = found
        if name != program or not folder.startswith(under):
            continue
        alive.add(pid)
        seen[pid] = (folder, max(seconds, seen.get(pid, (folder, 0.0))[1]))
    return alive


def total(path, run):
    run = os.path.realpath(run).rstrip("/") + "/spec/"
    benches = {}
    with open(path) as handle:
        for count, line in enumerate(handle, start=1):
            fields = line.rstrip("\n").split(",")
            if len(fields) == 4 and fields[3] == "running":
                raise ValueError(f"{path}:{count}: run still going when the watch stopped")
            if len(fields) != 3:
                raise ValueError(f"{path}:{count}: expected pid,folder,seconds")
            try:
                seconds = float(fields[2])
            except ValueError:
                raise ValueError(f"{path}:{count}: {fields[2]!r} is not a number") from None
            if not fields[1].startswith(run):
                continue
            bench = fields[1][len(run):].split("/")[0]
            runs, sum_seconds = benches.get(bench, (0, 0.0))
            benches[bench] = (runs + 1, sum_seconds + seconds)
    if not benches:
        raise ValueError(f"{path}: no run under {run}")
    return benches


def watch(args):
    under = os.path.realpath(args.under)
    if not os.path.isdir(under):
        sys.exit(f"no folder {under}")

    seen = {}
    count = 0
    with open(args.out, "a") as out:
        while True:
            alive = poll(args.proc, args.program, under, seen)

            # a run is written once its process has gone
            for pid in [pid for pid in seen if pid not in alive]:
                folder, seconds = seen.pop(pid)
                out.write(f"{pid},{folder},{seconds:.2f}\n")
                out.flush()

            count += 1
            if args.polls and count >= args.polls:
                for pid, (folder, seconds) in seen.items():
                    out.write(f"{pid},{folder},{seconds:.2f},running\n")
                return
            time.sleep(args.period)


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)

    watcher = commands.add_parser("watch")
    watcher.add_argument("out")
    watcher.add_argument("under")
    watcher.add_argument("--program", default="ngspice")
    watcher.add_argument("--period", type=float, default=0.1)
    watcher.add_argument("--proc", default="/proc")
    watcher.add_argument("--polls", type=int, default=0)

    summer = commands.add_parser("sum")
    summer.add_argument("csv")
    summer.add_argument("run")
    args = parser.parse_args(argv)

    if args.command == "watch":
        watch(args)
        return 0

    try:
        benches = total(args.csv, args.run)
    except (OSError, ValueError) as error:
        print(f"error: {error}")
        return 2
    for bench, (runs, seconds) in sorted(benches.items()):
        print(f"{bench},{runs},{seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
