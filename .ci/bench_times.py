import argparse
import re
import subprocess
import sys
from pathlib import Path

CPU = re.compile(r"^Total analysis time \(seconds\) = ([\d.eE+-]+)", re.M)


# signoff opens each log once a core is free and writes the command file before it waits, so the
# log's own birth time is the start. Where the file system keeps no birth time, the command file's
# time stands in and includes the wait.
def started(log):
    done = subprocess.run(["stat", "--format=%W", str(log)], capture_output=True, text=True)
    birth = int(done.stdout.strip() or 0) if done.returncode == 0 else 0
    return birth if birth > 0 else log.with_name(log.name + ".cmd").stat().st_mtime


def runs(folder):
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_name(command.name[: -len(".cmd")])
        if not log.is_file():
            continue
        text = log.read_text(errors="replace")
        cpu = CPU.findall(text)
        yield log.relative_to(folder), log.stat().st_mtime - started(log), float(cpu[-1]) if cpu else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the time of every run under a signoff output folder.")
    parser.add_argument("folder", help="build/signoff/NAME")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    if not folder.is_dir():
        print(f"bench_times: no folder {folder}", file=sys.stderr)
        return 0
    total = 0.0
    print(f"run times in {folder} (wall seconds from the log's start to its last write; CPU where ngspice printed it)")
    for path, wall, cpu in runs(folder):
        total += wall
        print(f"  {str(path.parent):<48} {path.name:<12} {wall:8.0f} s" + (f"  cpu {cpu:.0f} s" if cpu else ""))
    print(f"  sum of the runs {total:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
