"""Sources and loads that the benches share: the reference generator and the ADC clock input."""

REF_FREQUENCY = 122.5e6
REF_PERIOD = 1 / REF_FREQUENCY
REF_START = 20e-9
REF_EDGE = 100e-12
REF_SWING = 1.0

ADC_LOAD = """Cadc_p outp 0 100f $ ADC clock input, each side
Cadc_n outn 0 100f $ ADC clock input, each side"""


def reference(delay=0.0, start=REF_START, period=REF_PERIOD, node="refin", low_share=0.5):
    """A 1 Vpp square through 50 ohm with 100 ps edges, resting at its mean until START + DELAY.

    LOW_SHARE is the part of each period spent low (the SSPD tracks while the reference is low)."""
    t0, high, rise, top = start + delay, period * (1 - low_share), REF_EDGE, REF_SWING / 2
    points = [(0, 0), (t0, 0), (t0 + rise / 2, top), (t0 + high - rise / 2, top), (t0 + high + rise / 2, -top),
              (t0 + period - rise / 2, -top), (t0 + period + rise / 2, top)]
    wave = " ".join(f"{time:.6e} {volts:g}" for time, volts in points)
    return (f"vrefsrc refsrc 0 pwl({wave}) r={t0 + rise / 2:.6e}\n"
            f"rrefsrc refsrc {node} 50 $ source impedance of the reference")
