import numpy as np


def modulate(u, a1=0.2, a2=0.5, b2=None):
    if b2 is None:
        b2 = a1 * a2
    u = np.asarray(u, dtype=float)
    bits = np.empty(u.size, dtype=int)
    x1 = x2 = 0.0

    for n in range(u.size):
        y = 1 if x2 >= 0 else -1
        x1 += a1 * (u[n] - y)
        x2 += a2 * x1 - b2 * y
        bits[n] = y

    return bits
