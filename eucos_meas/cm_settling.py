"""Output common-mode settling after enable, from a recovery run with a long tail."""

import sys
from pathlib import Path

import numpy as np

from .table import MeasureError, column, read_table
from .waveform import rising_edge, settling_time, window_mean

BANDS_MV = (10.0, 1.0, 0.1)


def cm_settling(table):
    """Final common mode (mean over the 0.5 us before the load step) and the time after the
    enable edge at which the common mode stays within each band of it."""
    time, vcm = column(table, "time"), column(table, "vcm")
    enable_at = rising_edge(time, column(table, "enable"))
    step_at = rising_edge(time, column(table, "step"))
    if step_at < enable_at + 10e-6:
        raise MeasureError(f"the load step comes {1e6 * (step_at - enable_at):.3g} us after enable, 10 us or more needed")
    final = window_mean(time, vcm, step_at - 0.5e-6, step_at)
    keep = (time >= enable_at) & (time < step_at)
    time, vcm = time[keep], vcm[keep]
    figures = {"vcm_final_v": final}
    for band in BANDS_MV:
        settled = settling_time(time, vcm, band * 1e-3, final=final)
        figures[f"cm_settle_{band:g}mv_us"] = (settled - enable_at) * 1e6

    # largest error of the slow tail, from 2 us after enable
    tail = time >= enable_at + 2e-6
    index = int(np.argmax(np.abs(vcm[tail] - final)))
    figures["cm_tail_mv"] = 1e3 * float(vcm[tail][index] - final)
    figures["cm_tail_at_us"] = (time[tail][index] - enable_at) * 1e6
    return figures, enable_at, step_at, final


def plot(table, enable_at, step_at, final, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keep = column(table, "time") < step_at - 0.1e-6
    time = (column(table, "time")[keep] - enable_at) * 1e6
    error = (column(table, "vcm")[keep] - final) * 1e3
    figure, (start, tail) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    start.plot(time, error, linewidth=1)
    start.set_xlim(-0.1, 1.0)
    start.set_ylim(-300, 300)
    start.set_ylabel("vcm - final (mV)")
    start.set_title("Output common mode after enable, tt")
    tail.plot(time, error * 1e3, linewidth=1)
    tail.set_xlim(0, time[-1])
    tail.set_ylim(-150, 150)
    tail.set_ylabel("vcm - final (uV)")
    for axes in (start, tail):
        axes.set_xlabel("time after en (us)")
        axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, "schematic, tt 3.3 V 27 C; recovery bench with t_step=45u", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m eucos_meas.cm_settling RECOVERY_DAT [PNG]", file=sys.stderr)
        return 2
    try:
        table = read_table(Path(argv[1]))
        figures, enable_at, step_at, final = cm_settling(table)
    except MeasureError as error:
        print(f"cm_settling: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if len(argv) == 3:
        plot(table, enable_at, step_at, final, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
