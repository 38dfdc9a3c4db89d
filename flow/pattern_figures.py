"""Pattern bench figures."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt     # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from linret.ngspice import BenchError, parse_figures, read_columns   # noqa: E402
from linret.post import pattern                                     # noqa: E402
from linret.study import step_cap                                   # noqa: E402


def row_figure(folder, row, column, out, title):
    """One row's timed write of a 1 and its read, from one run folder."""
    folder = Path(folder)
    cycles = pattern.schedule()
    write = next(c for c in cycles if c.kind == "write" and c.timed and c.rows == (row,) and c.data[column] == 1)
    read = next(c for c in cycles if c.kind == "read" and c.rows == (row,) and c.data[column] == 1
                and c.start > write.start)
    sn = f"sn_r{row}c{column}"
    writes = read_columns(folder / f"write{row}.dat", ["time", f"v(wwl{row})", sn])
    wbl = read_columns(folder / "wbl.dat", ["time", f"wbl{column}"])
    reads = read_columns(folder / "reads.dat", ["time", f"v(rwl{row})", f"rbl{column}", f"v(dout{column})", "v(vm)"])

    fig, (left, right) = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    window = (write.start - 1, write.start + pattern.WRITE_CYCLE + 1)
    for ax, data, traces, span, name in (
            (left, {**writes, f"wbl{column}": wbl[f"wbl{column}"]},
             ((f"v(wwl{row})", f"WWL{row}"), (f"wbl{column}", f"WBL{column}"), (sn, f"SN of R{row}C{column}")),
             window, "write of a 1"),
            (right, reads, ((f"v(rwl{row})", f"RWL{row}"), (f"rbl{column}", f"RBL{column}"),
                            (f"v(dout{column})", f"DOUT{column}"), ("v(vm)", "VM")),
             (read.start - 1, read.start + pattern.READ_CYCLE), "read of the 1")):
        t = [x * 1e9 for x in data["time"]]
        keep = [k for k, x in enumerate(t) if span[0] <= x <= span[1]]
        for key, label in traces:
            ax.plot([t[k] for k in keep], [data[key][k] for k in keep], label=label,
                    linestyle="--" if label == "VM" else "-")
        ax.set_xlabel("time, ns")
        ax.set_title(name)
        ax.grid(True, alpha=0.3)
        ax.legend(loc="center right", fontsize=8)
    sample = read.start + pattern.RWL_RISE + pattern.EDGE / 2 + pattern.SAMPLE_NS
    right.axvline(sample, color="grey", linewidth=0.8)
    right.text(sample, 0.1, " sampling instant", fontsize=8, color="grey")
    left.set_ylabel("V")
    save(fig, title, out)


def save(fig, title, out):
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def read_bits(path):
    """{(phase, row, column): (written, read)} from a run's bits.csv."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no bits file {path}")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != ["phase", "row", "column", "written", "read"]:
            raise BenchError(f"{path}: header {reader.fieldnames}")
        bits = {}
        for row in reader:
            try:
                key = tuple(int(row[k]) for k in ("phase", "row", "column"))
                bits[key] = (int(row["written"]), int(row["read"]))
            except (TypeError, ValueError):
                raise BenchError(f"{path}: garbled row {row}") from None
    if len(bits) != 2 * pattern.ROWS * pattern.COLUMNS:
        raise BenchError(f"{path} holds {len(bits)} reads, not {2 * pattern.ROWS * pattern.COLUMNS}")
    return bits


def map_figure(runs, out, title):
    """The bits read against those written, a pair of 16 x 16 maps at every end."""
    n = len(runs)
    columns = 4
    rows = (n + columns - 1) // columns
    fig, axes = plt.subplots(rows, columns, figsize=(3.2 * columns, 1.9 * rows), squeeze=False)
    for ax in axes.flat:
        ax.axis("off")
    for ax, (name, bits) in zip(axes.flat, runs):
        errors = 0
        image = []
        for r in range(pattern.ROWS):
            line = []
            for phase in (0, 1):
                for c in range(pattern.COLUMNS):
                    written, read = bits[(phase, r, c)]
                    errors += written != read
                    line.append(0.5 if written != read else float(read))
                line.append(0.75)
            image.append(line[:-1])
        ax.imshow(image, cmap="gray", vmin=0, vmax=1, interpolation="nearest")
        for (phase, r, c), (written, read) in bits.items():
            if written != read:
                ax.add_patch(plt.Rectangle((phase * 17 + c - 0.5, r - 0.5), 1, 1, fill=False, color="red"))
        ax.set_title(f"{name}: {errors} errors", fontsize=8)
    save(fig, title, out)


def run_figures(folder):
    """{figure: value} and the worst-cell line of one run's post.log, and its transient's seconds and points."""
    folder = Path(folder)
    log = folder / "post.log"
    if not log.is_file():
        raise BenchError(f"no post.log in {folder}")
    figures, notes = parse_figures(log.read_text(errors="replace"), log, notes=("worst write ",))
    values = {name: value for name, (value, _) in figures.items()}
    worst = notes[-1] if notes else None
    missing = [name for name in ("bit_errors", "write_ns", "read_ns", "margin1_v", "margin0_v") if name not in values]
    if missing or worst is None:
        raise BenchError(f"{log} lacks {', '.join(missing) or 'the worst-cell line'}")
    seconds, points, _ = step_cap.rusage(folder / "run.log")
    return values, worst, seconds, points


def table(folders):
    """The figures of every end, a Markdown row each."""
    lines = ["| end | write_ns | write1_ns | write0_ns | read_ns | margin1_v | margin0_v | bit_errors | slowest write, read | "
             "transient, s |", "|---|---|---|---|---|---|---|---|---|---|"]
    for folder in folders:
        v, worst, seconds, _ = run_figures(folder)
        cells = worst.replace("worst write ", "").replace(" worst read ", " ")
        lines.append(f"| {folder.name} | {v['write_ns']:.3f} | {v['write1_ns']:.3f} | {v['write0_ns']:.3f} | "
                     f"{v['read_ns']:.3f} | {v['margin1_v']:.3f} | {v['margin0_v']:.3f} | {v['bit_errors']:.0f} | "
                     f"{cells} | {seconds:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the pattern bench's figures from signoff's run folders.")
    parser.add_argument("runs", help="signoff's folder of the pattern runs (build/signoff/NAME/spec/pattern)")
    parser.add_argument("--table", action="store_true", help="print the table of every end instead")
    parser.add_argument("--row-run", help="the run folder of the row figure, under RUNS")
    parser.add_argument("--row", type=int, default=0)
    parser.add_argument("--column", type=int, default=0)
    parser.add_argument("--made-by", help="the command and commit, for the titles")
    parser.add_argument("--out", default="docs")
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    try:
        folders = sorted(p for p in runs.iterdir() if p.is_dir())
        if not folders:
            raise BenchError(f"no run folders in {runs}")
        if args.table:
            print(table(folders))
            return 0
        if not args.row_run or not args.made_by:
            raise BenchError("the figures need --row-run and --made-by")
        print(f"pattern_figures: {len(folders)} runs in {runs}")
        bits = [(p.name, read_bits(p / "bits.csv")) for p in folders]
        map_figure(bits, Path(args.out) / "pattern_map.png", f"Bits read against bits written ({args.made_by})")
        row_figure(runs / args.row_run, args.row, args.column, Path(args.out) / "pattern_row.png",
                   f"Row {args.row} at {args.row_run} ({args.made_by})")
        print(f"pattern_figures: wrote {args.out}/pattern_map.png and {args.out}/pattern_row.png")
    except (BenchError, OSError, StopIteration) as err:
        print(f"pattern_figures: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
