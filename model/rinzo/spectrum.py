import math

import numpy as np
from scipy.signal.windows import blackmanharris

from rinzo.loop import Modulator, run

# main lobe half width of the 4-term Blackman-Harris window, in bins
LOBE_BINS = 4


def sndr_db(bits, signal_bin, osr=64):
    """SNDR in dB of a +-1 bitstream with a coherent tone at signal_bin.

    The record is windowed with a 4-term Blackman-Harris window. Noise is
    everything in the band (bins up to N/(2 OSR)) outside the tone's main
    lobe and outside the DC lobe.
    """
    bits = np.asarray(bits, dtype=float)
    count = bits.size
    band = count // (2 * osr)
    if bits.ndim != 1 or not np.all(np.isfinite(bits)):
        raise ValueError("bitstream must be a finite 1-D sequence")
    if not LOBE_BINS < signal_bin <= band - LOBE_BINS:
        raise ValueError(f"signal bin {signal_bin} must lie inside the band (1 to {band})")

    window = blackmanharris(count, sym=False)
    power = np.abs(np.fft.rfft(bits * window)) ** 2

    bins = np.arange(band + 1)
    in_signal = np.abs(bins - signal_bin) <= LOBE_BINS
    in_noise = ~in_signal & (bins > LOBE_BINS)
    return 10.0 * math.log10(power[:band + 1][in_signal].sum() / power[:band + 1][in_noise].sum())


def tone_fs(cycles, signal_bin, amplitude_fs=0.5):
    """Sine at bin signal_bin of a record of cycles samples, in FS (0.5 is -6 dBFS)."""
    return amplitude_fs * np.sin(2.0 * np.pi * signal_bin * np.arange(cycles) / cycles)


def modulator_sndr_db(params=None, cycles=2**16, signal_bin=67, amplitude_fs=0.5):
    """SNDR of the loop for one tone: by default 2^16 cycles, -6 dBFS at bin 67 (10.22 kHz)."""
    params = params or Modulator()
    result = run(tone_fs(cycles, signal_bin, amplitude_fs), params)
    return sndr_db(result.v, signal_bin, params.osr)
