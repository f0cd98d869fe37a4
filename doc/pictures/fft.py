# python3 doc/pictures/fft.py HELD PNG LABEL
# the spectrum of the held values that bench/post/track_hold.py judges, drawn from the
# track_hold_held.txt of one run
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench" / "post"))
import track_hold

held_path, png, label = sys.argv[1:4]
held = track_hold.held_values(held_path)
sfdr_db = track_hold.sfdr(held)[0]
amplitude = track_hold.spectrum(held)
level = 20 * np.log10(np.maximum(amplitude / amplitude[track_hold.CYCLES], 1e-12))

figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
axes.vlines(np.arange(len(level)), -160, level, linewidth=2)
axes.plot(np.arange(len(level)), level, "o", markersize=3)
axes.set_ylim(-160, 10)
axes.set_xlim(-0.5, len(level) - 0.5)
axes.set_xlabel("bin (10 MS/s / 64 = 156.25 kHz)")
axes.set_ylabel("dBc")
axes.set_title(f"held outp - outn, 64 samples, {label}: SFDR {sfdr_db:.1f} dB", fontsize=10)
axes.grid(True, linewidth=0.3)
figure.tight_layout()
figure.savefig(png)
