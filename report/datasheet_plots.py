"""Plots of the datasheet."""

from signoff_run import PRE_COLUMN, DatasheetError

PLOT_SIZE = (6.4, 4.0)
PLOT_DPI = 100
PLOT_BYTES = 100_000


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed: python3 -m pip install matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return plt


def save(figure, path):
    plt = pyplot()
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > PLOT_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, over {PLOT_BYTES}")


def frequency_plot(spec, data, path):
    plt = pyplot()
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=PLOT_SIZE)
    for corner in spec.corners:
        sweep = data[corner]["ac_sweep.csv"]
        for axis, column in zip(axes, ["gain_db", "nf_db", "s11_db"]):
            axis.plot(sweep["freq_hz"] / 1e9, sweep[column], label=corner)
    for axis, label, row in zip(axes, ["Gain (dB)", "NF (dB)", "S11 (dB)"], ["gain", "nf", "s11"]):
        axis.set_ylabel(label)
        axis.axvline(2.14, color="0.5", linestyle=":")
        for key in ("min", "max"):
            if key in spec.rows.get(row, {}):
                axis.axhline(spec.rows[row][key], color="r", linestyle="--", linewidth=0.8)
    axes[0].legend(ncol=5, fontsize=7, loc="lower center")
    axes[-1].set_xlabel("Frequency (GHz)")
    save(figure, path)


def compression_plot(spec, corners, steps, model, path):
    plt = pyplot()
    figure, (gain_axis, current_axis) = plt.subplots(2, 1, sharex=True, figsize=PLOT_SIZE)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, corner in enumerate(corners):
        colour = colours[index % len(colours)]
        step = steps[corner]
        gain_axis.plot(step["pin"], step["gain"], "o", color=colour, label=f"{corner}, steps")
        current_axis.plot(step["pin"], step["m1"], "o", color=colour, label=f"{corner}, M1, steps")
        current_axis.plot(step["pin"], step["supply"], "s", color=colour, fillstyle="none",
                          label=f"{corner}, supply, steps")
        if model is not None:
            ramp, sweep = model[corner]["ramp.csv"], model[corner]["model_sweep.csv"]
            gain_axis.plot(ramp["pin_dbm"], ramp["gain_db"], "-", color=colour, label=f"{corner}, ramp")
            gain_axis.plot(sweep["pin_dbm"], sweep["gain_db"], "--", color=colour, label=f"{corner}, model")
            current_axis.plot(ramp["pin_dbm"], ramp["i_m1_ma"], "-", color=colour, label=f"{corner}, M1, ramp")
    for row, label in (("p1db", "P1dB limit"), ("p1db_stretch", "P1dB stretch")):
        if "min" in spec.rows.get(row, {}):
            gain_axis.axvline(spec.rows[row]["min"], color="r", linestyle="--" if row == "p1db" else ":",
                              linewidth=0.8, label=label)
    gain_axis.set_ylabel("Gain (dB)")
    current_axis.set_ylabel("Current (mA)")
    current_axis.set_xlabel("Available input power at 1.95 GHz (dBm)")
    gain_axis.legend(fontsize=6, ncol=2)
    current_axis.legend(fontsize=6, ncol=2)
    save(figure, path)


def wake_plot(records, path):
    plt = pyplot()
    figure, (gain_axis, logic_axis) = plt.subplots(2, 1, sharex=True, figsize=PLOT_SIZE,
                                                   gridspec_kw={"height_ratios": [2, 1]})
    settled = []
    for corner, record in records.items():
        centres, gains = record["cycles"]
        gain_axis.plot(centres * 1e9, gains, label=corner)
        settled.append(record["figures"]["gain_db"])
        gain_axis.axvline(record["edge"] * 1e9 + record["figures"]["wake_ns"], color="0.5", linestyle=":")
    gain_axis.set_ylim(min(settled) - 20, max(settled) + 3)
    gain_axis.set_ylabel("Gain per RF period (dB)")
    gain_axis.legend(fontsize=7)
    corner, record = next(iter(records.items()))
    waveform = record["waveform"]
    vdd = record["vdd"]
    for offset, (label, column) in enumerate([("rdy", "v(rdy)"), ("pre", PRE_COLUMN), ("en", "v(en)")]):
        logic_axis.plot(waveform.time * 1e9, waveform.column(column) / vdd + 1.4 * offset, color="k")
    logic_axis.set_yticks([0.5, 1.9, 3.3], ["rdy", "pre", "en"])
    logic_axis.set_xlabel(f"Time (ns); logic at {corner}")
    save(figure, path)


def stability_plot(records, path):
    plt = pyplot()
    figure, (k_axis, b1_axis) = plt.subplots(2, 1, sharex=True, figsize=PLOT_SIZE)
    for corner, sweep in records.items():
        k_axis.loglog(sweep.column("frequency") / 1e9, sweep.column("k"), label=corner)
        b1_axis.semilogx(sweep.column("frequency") / 1e9, sweep.column("b1"), label=corner)
    k_axis.axhline(1, color="r", linestyle="--", linewidth=0.8)
    b1_axis.axhline(0, color="r", linestyle="--", linewidth=0.8)
    k_axis.set_ylabel("Rollett K")
    b1_axis.set_ylabel("B1")
    b1_axis.set_xlabel("Frequency (GHz)")
    k_axis.legend(fontsize=7, ncol=5)
    save(figure, path)


def balance_plot(spec, records, path):
    plt = pyplot()
    figure, (amplitude_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=PLOT_SIZE)
    for corner, sweep in records.items():
        frequency = sweep.column("frequency") / 1e9
        amplitude_axis.plot(frequency, sweep.column("balance_db"), label=corner)
        phase_axis.plot(frequency, sweep.column("balance_deg"), label=corner)
    for axis, row in ((amplitude_axis, "amplitude_balance_2g14"), (phase_axis, "phase_balance_2g14")):
        for key in ("min", "max"):
            if key in spec.rows.get(row, {}):
                axis.axhline(spec.rows[row][key], color="r", linestyle="--", linewidth=0.8)
        for carrier in (1.95, 2.14):
            axis.axvline(carrier, color="0.5", linestyle=":")
    amplitude_axis.set_ylabel("out_p over out_n (dB)")
    phase_axis.set_ylabel("Phase, out_p to out_n (deg)")
    phase_axis.set_xlabel("Frequency (GHz)")
    amplitude_axis.legend(fontsize=7, ncol=5)
    save(figure, path)
