"""The datasheet's plots, drawn from one whole sign-off run's folder.

    python3 scripts/plots.py RUN_DIR "RUN NAME"

RUN_DIR is the spec folder of a whole `signoff run signoff/appraise_rc.toml` (for example
build/signoff/appraise_rc/spec); RUN NAME is written under each plot, so that every picture
names the run that made it. Writes, in docs/:

    datasheet_t_over_rc.png   T/(R_u*C_u) at code 4 at the five locked corners (osc bench)
    datasheet_codes.png       the period against the code at the five corners (codes bench)
    datasheet_startup.png     osc after a 1 us supply ramp from each power-up state, at the
                              corner whose start is the slowest (startup bench)
    datasheet_wake.png        osc and the two ramps from en's rise, at each wake (latch set,
                              latch cleared), at the corner whose wake is the slowest
                              (powerdown bench)

A figure or file that the run did not leave is an error: no plot is drawn from a default.
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_lowrc", "ff_hot_highrc"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class PlotError(Exception):
    pass


def figures(run_dir, bench, corner):
    """The 'name = number' lines of one bench's logs at one corner (run.log, and post.log
    where the bench has a post script)."""
    folder = os.path.join(run_dir, bench, corner)
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise PlotError(f"the run left no {path}")
    out = {}
    for name in ("run.log", "post.log"):
        p = os.path.join(folder, name)
        if not os.path.isfile(p):
            continue
        with open(p) as f:
            for line in f:
                m = FIGURE.match(line)
                if m:
                    out[m.group(1)] = float(m.group(2))
    return out


def need(fig, key, where):
    if key not in fig:
        raise PlotError(f"{where} printed no {key}")
    return fig[key]


def note(fig, run_name):
    fig.text(0.01, 0.005, f"run: {run_name}", fontsize=6.5, va="bottom", color="0.35")


def plot_t_over_rc(run_dir, run_name, out):
    vals = [need(figures(run_dir, "osc", c), "t_over_rc", f"osc at {c}") for c in CORNERS]
    tt = vals[0]
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.bar(range(len(CORNERS)), vals, color="0.55")
    for k, v in enumerate(vals):
        ax.text(k, v + 0.5, f"{v:.1f}\n({100 * (v / tt - 1):+.2f} %)", ha="center", fontsize=7)
    ax.axhspan(tt * 0.97, tt * 1.03, color="tab:green", alpha=0.12, label="±3 % of tt (limit)")
    ax.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
    ax.set_ylim(tt * 0.95, tt * 1.05)
    ax.set_ylabel("T / (R_u·C_u), code 4")
    ax.legend(fontsize=7, loc="lower right")
    ax.set_title("Period over unit RC at the five locked corners (extracted layout)", fontsize=9)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    note(fig, run_name)
    fig.savefig(out)
    plt.close(fig)


def plot_codes(run_dir, run_name, out):
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for c in CORNERS:
        f = figures(run_dir, "codes", c)
        periods = [need(f, f"period_c{k}_us", f"codes at {c}") for k in range(8)]
        ax.plot(range(8), periods, marker="o", ms=3, label=c)
    ax.set_xlabel("trim code (c2 c1 c0)")
    ax.set_ylabel("period T (us)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Period against code: C(code) = (13 + code)·C_u", fontsize=9)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    note(fig, run_name)
    fig.savefig(out)
    plt.close(fig)


def plot_startup(run_dir, run_name, out):
    worst, corner, figs = -1.0, None, None
    for c in CORNERS:
        fc = figures(run_dir, "startup", c)
        t = need(fc, "t_start_us", f"startup at {c}")
        if t > worst:
            worst, corner, figs = t, c, fc
    path = os.path.join(run_dir, "startup", corner, "startup_osc.txt")
    if not os.path.isfile(path):
        raise PlotError(f"the run left no {path}")
    t, v = [], [[], [], []]
    with open(path) as f:
        for line in f:
            cols = line.split()
            try:
                nums = [float(x) for x in cols]
            except ValueError:
                continue
            if len(nums) < 6:
                raise PlotError(f"{path}: a line with fewer than six columns")
            t.append(nums[0] * 1e6)
            for k in range(3):
                v[k].append(nums[2 * k + 1])
    if not t:
        raise PlotError(f"{path} holds no data")
    # what each start did, from the bench's own figures (review R9): which bank ramped
    # first once the start state was set, and the start's time
    how = ["start 1: latch set once the comparators are up",
           "start 2: latch cleared once the comparators are up",
           "start 3: both banks held near VDD as the comparators come up (s = r = 1)"]
    labels = []
    for k in range(3):
        first = need(figs, f"start{k + 1}_first", f"startup at {corner}")
        if first not in (0.0, 1.0):
            raise PlotError(f"startup at {corner}: start{k + 1}_first = {first:g} is neither 0 nor 1")
        ts = need(figs, f"t_start{k + 1}_us", f"startup at {corner}")
        labels.append(f"{how[k]}: bank {'A' if first == 1.0 else 'B'} ramped first; "
                      f"within 2 % at {ts:.2f} us")
    fig, axes = plt.subplots(3, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for k, ax in enumerate(axes):
        ax.plot(t, v[k], lw=0.6, color="tab:blue")
        ax.set_ylabel("osc (V)", fontsize=7)
        ax.text(0.01, 0.8, labels[k], transform=ax.transAxes, fontsize=6)
        ax.tick_params(labelsize=7)
    axes[-1].set_xlabel("time from the start of the 1 us supply ramp (us)")
    good = need(figs, "t_good_us", f"startup at {corner}")
    axes[0].set_title(f"Start-up at {corner}, the slowest corner: within 2 % by {worst:.2f} us "
                      f"(limit 20 us);\nfive periods within 0.1 % by {good:.2f} us "
                      f"(architecture's budget 15 us)", fontsize=8)
    axes[-1].set_xlim(0, 40)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    note(fig, run_name)
    fig.savefig(out)
    plt.close(fig)


def read_table(path, ncols):
    """A wrdata file: its columns as lists (time, value, time, value, ...)."""
    if not os.path.isfile(path):
        raise PlotError(f"the run left no {path}")
    cols = [[] for _ in range(ncols)]
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts:
                continue
            if len(parts) != ncols:
                raise PlotError(f"{path}: a line with {len(parts)} columns, not {ncols}")
            for c, x in zip(cols, parts):
                c.append(float(x))
    if not cols[0]:
        raise PlotError(f"{path} holds no data")
    return cols


def plot_wake(run_dir, run_name, out):
    worst, corner, figs = -1.0, None, None
    for c in CORNERS:
        fc = figures(run_dir, "powerdown", c)
        t = need(fc, "t_wake_us", f"powerdown at {c}")
        if t > worst:
            worst, corner, figs = t, c, fc
    folder = os.path.join(run_dir, "powerdown", corner)
    t, osc, _, en = read_table(os.path.join(folder, "powerdown_osc.txt"), 4)
    _, va, _, vb, _, vth = read_table(os.path.join(folder, "powerdown_ramps.txt"), 6)
    what = [("wake 1: latch forced set from en's rise", "en_rise1_us", "t_wake1_us", "wake1_first"),
            ("wake 2 (after en fell mid-ramp): latch forced cleared", "en_rise2_us", "t_wake2_us",
             "wake2_first")]
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    for ax, (label, k_en, k_wake, k_first) in zip(axes, what):
        t_en = need(figs, k_en, f"powerdown at {corner}")
        tw = need(figs, k_wake, f"powerdown at {corner}")
        first = need(figs, k_first, f"powerdown at {corner}")
        if first not in (0.0, 1.0):
            raise PlotError(f"powerdown at {corner}: {k_first} = {first:g} is neither 0 nor 1")
        t0, t1 = t_en - 1.0, t_en + 22.0
        sel = [i for i, x in enumerate(t) if t0 <= x * 1e6 <= t1]
        if not sel:
            raise PlotError(f"powerdown at {corner}: no samples around {k_en}")
        x = [t[i] * 1e6 - t_en for i in sel]
        ax.plot(x, [osc[i] for i in sel], lw=0.6, color="tab:blue", label="osc")
        ax.plot(x, [va[i] for i in sel], lw=0.6, color="tab:orange", label="va (bank A)")
        ax.plot(x, [vb[i] for i in sel], lw=0.6, color="tab:green", label="vb (bank B)")
        ax.plot(x, [vth[i] for i in sel], lw=0.6, color="0.4", ls="--", label="vth")
        ax.plot(x, [en[i] for i in sel], lw=0.8, color="tab:red", label="en")
        ax.axvline(tw, color="k", lw=0.6, ls=":")
        ax.text(0.01, 0.84, f"{label}: bank {'A' if first == 1.0 else 'B'} ramped first; "
                f"within 2 % at {tw:.2f} us", transform=ax.transAxes, fontsize=6)
        ax.set_ylabel("V", fontsize=7)
        ax.tick_params(labelsize=7)
    axes[0].legend(fontsize=6, loc="center right", ncol=5)
    axes[-1].set_xlabel("time from en's rise (us)")
    axes[-1].set_xlim(-1, 22)
    axes[0].set_title(f"Wake from power-down at {corner}, the slowest corner: within 2 % by "
                      f"{worst:.2f} us (limit 20 us)", fontsize=8)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    note(fig, run_name)
    fig.savefig(out)
    plt.close(fig)


def main():
    if len(sys.argv) != 3:
        raise PlotError("usage: python3 scripts/plots.py RUN_DIR \"RUN NAME\"")
    run_dir, run_name = sys.argv[1], sys.argv[2]
    if not os.path.isdir(run_dir):
        raise PlotError(f"no run folder {run_dir}")
    docs = os.path.join(ROOT, "docs")
    plot_t_over_rc(run_dir, run_name, os.path.join(docs, "datasheet_t_over_rc.png"))
    plot_codes(run_dir, run_name, os.path.join(docs, "datasheet_codes.png"))
    plot_startup(run_dir, run_name, os.path.join(docs, "datasheet_startup.png"))
    plot_wake(run_dir, run_name, os.path.join(docs, "datasheet_wake.png"))
    print("wrote docs/datasheet_t_over_rc.png, docs/datasheet_codes.png, docs/datasheet_startup.png,"
          " docs/datasheet_wake.png")


if __name__ == "__main__":
    try:
        main()
    except PlotError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
