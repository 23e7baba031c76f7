import json
import sys
from pathlib import Path

SIGNOFF = Path("build/signoff/first_integrator")


class ReportError(RuntimeError):
    pass


def spec_seconds(report):
    """The wall time of the spec step in a sign-off report."""
    path = Path(report)
    if not path.is_file():
        raise ReportError(f"there is no sign-off report {path}")
    try:
        checks = json.loads(path.read_text())["checks"]
        spec = checks.get("spec")
        seconds = None if spec is None else float(spec["seconds"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"{path} is not a sign-off report with step times ({error!r})") from None
    if seconds is None:
        raise ReportError(f"{path} has no spec step")
    return seconds


def run_span(folder):
    """Start and end of one run. signoff records no run time, so the run starts when it writes its command file and
    ends with the last file that it or its post script writes."""
    files = [path for path in folder.iterdir() if path.is_file()]
    commands = [path.stat().st_mtime for path in files if path.name.endswith(".cmd")]
    if not commands:
        raise ReportError(f"run folder {folder} holds no command file")
    return min(commands), max(path.stat().st_mtime for path in files)


def bench_spans(spec_folder):
    """The start and end of every run of each bench in the spec step's folder."""
    folder = Path(spec_folder)
    if not folder.is_dir():
        raise ReportError(f"there is no spec folder {folder}")
    spans = {}
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise ReportError(f"bench folder {bench} holds no run")
        spans[bench.name] = [run_span(run) for run in runs]
    if not spans:
        raise ReportError(f"spec folder {folder} holds no bench")
    return spans


def most_at_once(spans):
    """The largest number of runs that overlapped, a run that ends as another starts counting once."""
    events = sorted((time, change) for start, end in spans for time, change in ((start, 1), (end, -1)))
    running = most = 0
    for _, change in events:
        running += change
        most = max(most, running)
    return most


def table(signoff_folder=SIGNOFF):
    """Runs and core-seconds of each bench in the spec step beside the step's wall time. Each run is one ngspice
    thread, so its wall time is its core time while no more runs overlap than there are cores."""
    folder = Path(signoff_folder)
    wall = spec_seconds(folder / "report.json")
    spans = bench_spans(folder / "spec")
    seconds = {bench: sum(end - start for start, end in runs) for bench, runs in spans.items()}
    lines = [f"wall time of the sign-off spec step: {wall:.0f} s",
             f"{'bench':<12}{'runs':>6}{'core-seconds':>14}{'share of wall time':>20}"]
    for bench in sorted(seconds, key=lambda name: (-seconds[name], name)):
        lines.append(f"{bench:<12}{len(spans[bench]):>6}{seconds[bench]:>14.0f}{seconds[bench] / wall:>20.0%}")
    total = sum(seconds.values())
    lines.append(f"{'total':<12}{sum(map(len, spans.values())):>6}{total:>14.0f}{total / wall:>20.0%}")
    lines.append(f"at most {most_at_once([span for runs in spans.values() for span in runs])} runs at once")
    return "\n".join(lines)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    try:
        print(table(Path(arguments[0]) if arguments else SIGNOFF))
    except (ReportError, OSError) as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
