import numpy as np

PS = 1e-12
NS = 1e-9
VDD = 1.8


def clock(time, delay, period=1 * NS, edge=40 * PS):
    """A 50% clock whose rising 50% crossings fall at delay + n periods."""
    phase = (time - delay) % period
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - period / 2 + edge / 2) / edge, 0, 1)
    wrapped = np.clip((phase - period + edge / 2) / edge, 0, 1)
    return VDD * (rise - fall + wrapped)
