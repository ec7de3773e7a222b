# ======================================================================
# plots.py  datasheet curves from a sign-off run
# ======================================================================
"""python3 doc/plots.py SPEC_FOLDER OUT_FOLDER

SPEC_FOLDER is the spec folder of a sign-off run of signoff/argkmod.toml
(build/signoff/argkmod/spec); the curves are drawn from the typical runs
of loop_typical, ctov_settle and noise and from the model runs."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop  # noqa: E402
import loop_post  # noqa: E402
import measure  # noqa: E402

SIZE = (6.0, 3.4)
DPI = 100
CORNERS = {"typical": 1.2, "slow": 1.08, "fast": 1.32}
NOISE_TERMS = [("held_arthz", "CDS hold\n(1A sample)"), ("sense_arthz", "C-to-V\nin 1B"),
               ("int_held_arthz", "integrator\nhold"), ("int_sense_arthz", "integrator\nin 1B")]


def save(figure, folder, name):
    figure.tight_layout()
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ---------------------------------------------------------------- loop
def loop_plot(spec, out):
    folder = os.path.join(spec, "loop_typical", "typical")
    vdd = CORNERS["typical"]
    log = measure.read_figures(os.path.join(folder, "run.log"), loop_post.LOG)
    time, wave = measure.read_wrdata(os.path.join(folder, "loop.dat"), loop_post.NAMES)
    bits, bit_edges = measure.bitstream(time, wave["bs"], wave["stb"], vdd)
    strobes, states = loop_post.strobe_states(time, wave, vdd)
    decided = measure.bits_after(strobes, bit_edges, bits)
    cycles = len(decided)

    # the model fed the same bits, DMOD and input ramp from the centred
    # mass, with the feedback impulse of the run
    impulse = measure.cycle_impulses(time, wave, vdd, log["vref_v"], bit_edges[int(log["warmup"])])
    _, trace, _ = loop.run(loop_post.model_inputs(log, cycles), cycles,
                           readout=loop_post.model_readout(vdd, log["cap_carea"], float(np.mean(impulse))),
                           cmis=log["cmis_ff"] * 1e-15, odac_code=int(log["code"]), dmod=states["dmod"][:cycles],
                           state=loop.State(), bits=decided)

    origin = strobes[0]
    shown = (time >= origin) & (time <= strobes[cycles - 1])
    at = (strobes[:cycles] - origin) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE,
                                         gridspec_kw={"height_ratios": [1, 2.2]})
    top.step(at, decided, where="post", color="black", linewidth=0.6)
    top.set_ylabel("BS")
    top.set_yticks([0, 1])
    bottom.plot((time[shown] - origin) * 1e6, wave["xpos"][shown], color="tab:blue", linewidth=0.7,
                label="transistors")
    bottom.plot(at, trace[:, 0] * 1e9, ".", color="tab:red", markersize=2.5, label="model, same bits")
    warmup = (strobes[int(log["warmup"])] - origin) * 1e6
    for axis in (top, bottom):
        axis.axvline(warmup, color="grey", linestyle=":", linewidth=0.8)
    bottom.set_xlabel("time from the first strobe (us); counted cycles right of the dotted line")
    bottom.set_ylabel("mass position (nm)")
    bottom.legend(loc="upper right", fontsize=7)
    top.set_title(f"loop_typical: {log['accel_fs']:g} FS input, {log['cmis_ff']:g} fF mismatch, "
                  f"code {int(log['code'])}", fontsize=9)
    save(figure, out, "loop_typical.png")


# ---------------------------------------------------------------- C-to-V settling
def settling_plot(spec, out):
    folder = os.path.join(spec, "ctov_settle", "typical")
    vdd = CORNERS["typical"]
    time, wave = measure.read_wrdata(os.path.join(folder, "settle.dat"), ["cp", "cn", "s1b"])
    edges = measure.rising_edges(time, wave["s1b"], vdd / 2)
    if len(edges) < 2:
        raise measure.MeasureError("settle.dat: fewer than two sense phases")
    step = edges[1]
    shown = (time >= step - 0.1e-6) & (time <= step + 1.5e-6)
    output = wave["cp"] - wave["cn"]
    final = measure.sample(time, output, [step + 1.5e-6])[0]

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot((time[shown] - step) * 1e6, output[shown] * 1e3, color="tab:blue", linewidth=0.9)
    left.axvline(1.0, color="grey", linestyle=":", linewidth=0.8)
    left.set_xlabel("time after the mass step (us)")
    left.set_ylabel("C-to-V output (mV)")
    after = (time > step + 0.05e-6) & (time <= step + 1.5e-6)
    error = np.abs(output[after] - final) / abs(final) * 100
    right.semilogy((time[after] - step) * 1e6, np.maximum(error, 1e-7), color="tab:blue", linewidth=0.9)
    right.axhline(0.1, color="tab:red", linestyle="--", linewidth=0.8, label="0.1 %")
    right.axvline(1.0, color="grey", linestyle=":", linewidth=0.8)
    right.set_xlabel("time after the mass step (us)")
    right.set_ylabel("distance from final value (%)")
    right.legend(fontsize=7)
    figure.suptitle("ctov_settle at typical, 20 fF mismatch, extracted C-to-V amplifier", fontsize=9)
    save(figure, out, "ctov_settling.png")


# ---------------------------------------------------------------- noise
def noise_plot(spec, out):
    path = os.path.join(spec, "noise", "typical", "post.log")
    names = [name for name, _ in NOISE_TERMS] + ["cin_arthz"]
    values = measure.read_figures(path, names)
    figure, axis = plt.subplots(figsize=SIZE)
    labels = [label for _, label in NOISE_TERMS] + ["total"]
    heights = [values[name] for name in names]
    axis.bar(labels, heights, color=["tab:blue"] * len(NOISE_TERMS) + ["tab:green"])
    axis.axhline(4.0, color="tab:red", linestyle="--", linewidth=0.8, label="limit 4 aF/rtHz")
    for index, height in enumerate(heights):
        axis.text(index, height + 0.05, f"{height:.2f}", ha="center", fontsize=8)
    axis.set_ylabel("input-referred noise (aF/rtHz)")
    axis.set_title("noise estimate by term at typical (.noise, charge-conserving gains)", fontsize=9)
    axis.legend(fontsize=7)
    axis.tick_params(axis="x", labelsize=8)
    save(figure, out, "noise_terms.png")


# ---------------------------------------------------------------- offset loop
def read_offset_record(path):
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if not rows or "residual_af" not in rows[0] or "time_s" not in rows[0]:
        raise measure.MeasureError(f"{path}: no columns time_s and residual_af")
    return np.array([float(row["time_s"]) for row in rows]), np.array([float(row["residual_af"]) for row in rows])


def offset_plot(spec, out):
    figure, (linear, logarithmic) = plt.subplots(1, 2, figsize=SIZE)
    bound = 7.5 / 10 ** (32 / 20)
    for name, color in [("typical", "tab:blue"), ("slow", "tab:orange"), ("fast", "tab:green")]:
        time, residual = read_offset_record(os.path.join(spec, "model", name, "offset_loop.csv"))
        linear.plot(time, residual * 1e-3, color=color, linewidth=0.9, label=name)
        logarithmic.semilogy(time, np.maximum(np.abs(residual) * 1e-3, 1e-4), color=color, linewidth=0.7)
    logarithmic.axhline(bound, color="tab:red", linestyle="--", linewidth=0.8, label="32 dB of 7.5 fF")
    linear.set_xlabel("time from code 0 (s)")
    linear.set_ylabel("residual mismatch (fF)")
    linear.legend(fontsize=7)
    logarithmic.set_xlabel("time from code 0 (s)")
    logarithmic.set_ylabel("|residual| (fF)")
    logarithmic.legend(fontsize=7)
    figure.suptitle("offset loop from 7.5 fF, period means, model with each corner's block figures", fontsize=9)
    save(figure, out, "offset_loop.png")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    spec, out = sys.argv[1], sys.argv[2]
    os.makedirs(out, exist_ok=True)
    for plot in (loop_plot, settling_plot, noise_plot, offset_plot):
        plot(spec, out)


if __name__ == "__main__":
    main()
