import math

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

# fixed metadata, so a redrawn picture differs only where its data differ
METADATA = {"Software": None}


def smith_grid(axes):
    angle = np.linspace(0, 2 * np.pi, 361)
    axes.plot(np.cos(angle), np.sin(angle), color="black", linewidth=1.0)
    axes.plot([-1, 1], [0, 0], color="0.7", linewidth=0.5)

    # constant resistance and reactance
    for resistance in (0.2, 0.5, 1.0, 2.0, 5.0):
        centre, radius = resistance / (1 + resistance), 1 / (1 + resistance)
        axes.plot(centre + radius * np.cos(angle), radius * np.sin(angle), color="0.8", linewidth=0.5)
    for reactance in (0.2, 0.5, 1.0, 2.0, 5.0):
        for sign in (1, -1):
            z = 1j * sign * reactance + np.linspace(0, 50, 2000) ** 2
            gamma = (z - 1) / (z + 1)
            axes.plot(gamma.real, gamma.imag, color="0.8", linewidth=0.5)


def stability_circles(path, circles, points, title):
    figure, axes = plt.subplots(figsize=(6, 6))
    smith_grid(axes)
    angle = np.linspace(0, 2 * np.pi, 721)
    styles = {"source": "tab:blue", "load": "tab:red"}
    for label, kind, centre, radius, dashed in circles:
        curve = centre + radius * np.exp(1j * angle)
        axes.plot(curve.real, curve.imag, color=styles[kind], linestyle="--" if dashed else "-", linewidth=1.2, label=label)
    for label, kind, gamma in points:
        axes.plot(gamma.real, gamma.imag, marker="o", color=styles[kind], linestyle="none", label=label)
    axes.set_xlim(-1.6, 1.6)
    axes.set_ylim(-1.6, 1.6)
    axes.set_aspect("equal")
    axes.set_xticks([])
    axes.set_yticks([])
    axes.set_title(title, fontsize=10)
    axes.legend(loc="lower left", fontsize=7, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata=METADATA)
    plt.close(figure)


def k_against_frequency(path, curves, band, title):
    figure, axes = plt.subplots(figsize=(7, 4))
    for label, frequency, k, dashed in curves:
        axes.semilogx(np.asarray(frequency) / 1e9, k, linestyle="--" if dashed else "-", linewidth=1.2, label=label)
    axes.axhline(1.0, color="black", linewidth=0.8)
    for edge in band:
        axes.axvline(edge / 1e9, color="0.6", linewidth=0.6, linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Rollett K")
    top = max(float(np.max(k)) for _, _, k, _ in curves)
    axes.set_ylim(0, min(math.ceil(top + 0.5), 20))
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata=METADATA)
    plt.close(figure)
