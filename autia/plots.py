import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE = (6.4, 3.6)  # inches
DPI = 80
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan",
           "ff_hot": "tab:orange"}


def _colour(corner):
    return COLOURS.get(corner, "tab:gray")


def _save(figure, path):
    figure.tight_layout()
    # no date or software stamp, so a run gives the same bytes again
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return path


def transimpedance(path, curves, limit_db):
    """curves: {corner: (freq, |Zt| in Ohm)}."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (freq, zt) in curves.items():
        axis.semilogx(freq, 20 * np.log10(zt), color=_colour(corner), label=corner)
    if limit_db is not None:
        axis.axhline(limit_db, color="gray", linestyle=":", label=f"{limit_db:g} dBOhm")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBOhm)")
    top = max(np.max(20 * np.log10(zt)) for _, zt in curves.values())
    axis.set_ylim(top - 40, top + 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    return _save(figure, path)


def input_impedance(path, curves):
    """curves: {corner: (freq, |Zin| in Ohm, phase in deg)}."""
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner, (freq, zin, degrees) in curves.items():
        magnitude.loglog(freq, zin, color=_colour(corner), label=corner)
        phase.semilogx(freq, degrees, color=_colour(corner))
    magnitude.set_ylabel("|Zin| (Ohm)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.axhline(0, color="gray", linestyle=":")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=8)
    return _save(figure, path)


def input_noise(path, curves, band):
    """curves: {corner: (freq, density in A/sqrt(Hz))}."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (freq, density) in curves.items():
        axis.loglog(freq, density * 1e12, color=_colour(corner), label=corner)
    for edge in band:
        axis.axvline(edge, color="gray", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/sqrt(Hz))")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    return _save(figure, path)


def eye(path, panels, period):
    """panels: [(title, x in s, [trace in V, ...], margin in V), ...]."""
    figure, axes = plt.subplots(1, len(panels), figsize=(3.4 * len(panels), 3.4), sharey=True,
                                squeeze=False)
    for axis, (title, x, traces, margin) in zip(axes[0], panels, strict=True):
        for trace in traces:
            axis.plot(x * 1e9, trace * 1e3, color="tab:blue", linewidth=0.4, alpha=0.25)
        for instant in (0.5 * period, 1.5 * period):
            axis.axvline(instant * 1e9, color="gray", linestyle=":")
        for level in (margin, -margin):
            axis.axhline(level * 1e3, color="tab:red", linewidth=0.8)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (ns)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("outp - outn (mV)")
    return _save(figure, path)


def thd_amplitude(path, sweeps, limit_dbc):
    """sweeps: {corner: (amplitude in uA pp, THD in dBc)}."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (amplitude, thd) in sweeps.items():
        axis.semilogx(amplitude, thd, marker="o", markersize=3, color=_colour(corner), label=corner)
    axis.axhline(limit_dbc, color="tab:red", linestyle="--", label=f"{limit_dbc:g} dBc")
    axis.set_xlabel("input amplitude (uA peak-to-peak)")
    axis.set_ylabel("THD (dBc)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    return _save(figure, path)


def offset(path, groups, limits):
    """groups: {label: (samples in mV, (band low, band high) in mV)}; limits: (low, high) in mV."""
    figure, axis = plt.subplots(figsize=SIZE)
    for index, (samples, band) in enumerate(groups.values()):
        jitter = (np.arange(samples.size) % 9 - 4) * 0.04
        axis.plot(index + jitter, samples, "o", markersize=3, color="tab:blue", alpha=0.6)
        for level in band:
            axis.plot([index - 0.3, index + 0.3], [level, level], color="black", linewidth=1)
    for level in limits:
        if level is not None:
            axis.axhline(level, color="tab:red", linestyle="--")
    axis.set_xticks(range(len(groups)), list(groups), fontsize=8)
    axis.set_ylabel("output offset (mV)")
    axis.grid(True, axis="y", alpha=0.3)
    return _save(figure, path)


def startup(path, panels, window):
    """panels: {title: {start: (time from its reference in s, ibias in A)}}; window in s."""
    figure, axes = plt.subplots(1, len(panels), figsize=(3.4 * len(panels), 3.2), sharey=True,
                                squeeze=False)
    for axis, (title, starts) in zip(axes[0], panels.items(), strict=True):
        for name, (time, ibias) in starts.items():
            axis.plot(time * 1e6, ibias * 1e6, label=name)
        axis.set_xlim(*(edge * 1e6 for edge in window))
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from start (us)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("bias core current (uA)")
    axes[0][0].legend(fontsize=8)
    return _save(figure, path)


def model(path, curves):
    """curves: {corner: (freq, |Zt| of the transistors, |Zt| of the model)}."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (freq, transistors, fitted) in curves.items():
        axis.semilogx(freq, 20 * np.log10(transistors), color=_colour(corner),
                      label=f"{corner} transistors")
        axis.semilogx(freq, 20 * np.log10(fitted), color=_colour(corner), linestyle="--",
                      label=f"{corner} model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBOhm)")
    top = max(np.max(20 * np.log10(t)) for _, t, _ in curves.values())
    axis.set_ylim(top - 40, top + 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    return _save(figure, path)
