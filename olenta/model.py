from dataclasses import dataclass
from functools import partial

import numpy as np

VREF = 0.9        # V differential, VREFP - VREFN
FS = 1e6
OSR = 500
MID_CODE = 32


@dataclass
class Parameters:
    a1: float = 0.2                 # Cs1 / Ci1
    a2: float = 0.5                 # Cs2 / Ci2
    b2: float = 0.1                 # Cd2 / Ci2
    gain1: float = 2000.0           # OTA1 DC gain at zero output, V/V
    gain2: float = 1500.0           # OTA2 DC gain, V/V
    tau1_ns: float = 11.5           # P2 loop of the first integrator, 1 / (2 pi f_unity)
    slew1_v_us: float = 17.0        # differential, tail current over the P2 load
    settle1_ns: float = 480.0       # time that P2 leaves for O1 to settle
    noise_uv: float = 7.0           # in-band input noise, 10 Hz to 1 kHz
    offset_mv: float = 0.0          # input offset at the mid code, before trim
    cal_offset_mv: float = 0.0      # the same with CAL_SHORT high
    trim_mv: tuple = (0.45, 0.9, 1.8, 3.6, 7.2, 14.4)   # signed shift of TRIM bits 0 to 5
    swing1_v: tuple = (-1.0, 1.0)   # lowest and highest differential O1 that OTA1 reaches
    droop1: tuple = ((0.0,), (1.0,))   # OTA1 gain against differential output, relative to zero

    @property
    def mode_gap_mv(self):
        return self.offset_mv - self.cal_offset_mv

    def shift_mv(self, code):
        code = np.asarray(code, dtype=int)
        shift = np.zeros(code.shape)
        for bit, weight in enumerate(self.trim_mv):
            shift = shift + (((code >> bit) & 1) - ((MID_CODE >> bit) & 1)) * weight
        return shift


class Modulator:
    def __init__(self, parameters, offsets_mv=0.0, seed=1):
        self.p = parameters
        self.offsets = np.atleast_1d(np.asarray(offsets_mv, dtype=float)) * 1e-3
        self.lanes = self.offsets.size
        self.random = np.random.default_rng(seed)
        self.sigma = parameters.noise_uv * 1e-6 * np.sqrt(OSR)
        self.shifts = 1e-3 * parameters.shift_mv(np.arange(64))

        # Step constants are 0-d arrays, which numpy applies faster than Python floats
        term = partial(np.array, dtype=float)

        # Finite-gain SC integrator: pole and gain of Cs / Ci against OTA gain A
        a2, b2 = parameters.a2, parameters.b2
        self.pole2 = term((1 + 1 / parameters.gain2) / (1 + (1 + a2 + b2) / parameters.gain2))
        self.gain2 = term(1 / (1 + (1 + a2 + b2) / parameters.gain2))

        # Settling error kept on Ci1: the share of S1 charge that Cs1 holds when P2 opens
        self.loss1 = term(parameters.a1 / (1 + parameters.a1))
        self.tau = term(parameters.tau1_ns * 1e-9)
        self.slew = term(parameters.slew1_v_us * 1e6)
        self.settle = term(parameters.settle1_ns * 1e-9)
        self.low, self.high = parameters.swing1_v
        self.droop_v = np.asarray(parameters.droop1[0], dtype=float)
        self.droop = np.asarray(parameters.droop1[1], dtype=float)

        # Step terms worked out once
        self.a1, self.a2, self.vref = term(parameters.a1), term(a2), term(VREF)
        self.kept = term(1 - np.exp(-self.settle / self.tau))
        self.slew_reach = term(self.slew * self.tau)
        self.slew_most = term(self.slew * self.settle)
        self.feedback2 = term(b2 * VREF)
        self.flat_gain = None
        if self.droop_v.size == 1:
            # np.interp gives the one droop value for every heading
            gain = np.maximum(parameters.gain1 * self.droop[0], 1.0)
            self.flat_gain = (term(1 + 1 / gain), term(1 + (1 + parameters.a1) / gain))

        self.reset()

    def reset(self):
        self.q1 = np.zeros(self.lanes)
        self.x2 = np.zeros(self.lanes)

    def settle_o1(self, target):
        # O1 returns near zero in P1, so each P2 slews and settles from zero to the whole x1.
        # Slew then exponential tail, after Malcovati et al., "Behavioral modeling of
        # switched-capacitor sigma-delta modulators", IEEE TCAS-I, 2003.
        step = np.abs(target)
        sign = np.sign(target)
        linear = step * self.kept
        slew_time = step / self.slew - self.tau
        tail = step - self.slew_reach * np.exp((slew_time - self.settle) / self.tau)
        slewing = np.where(slew_time >= self.settle, self.slew_most, tail)
        return sign * np.where(step <= self.slew_reach, linear, slewing)

    def step(self, u_v, trim=MID_CODE):
        vin = u_v + self.offsets + self.shifts[trim]
        return self.advance(vin + self.sigma * self.random.standard_normal(self.lanes))

    def advance(self, vin):
        # One clock from the input of the first integrator, noise included
        y = np.where(self.x2 >= 0, 1, -1)

        # P2: first integrator, with the OTA gain taken where the output is heading
        charge = self.a1 * (vin - y * self.vref)
        if self.flat_gain is None:
            heading = np.clip(self.q1 + charge, self.low, self.high)
            gain = np.maximum(self.p.gain1 * np.interp(heading, self.droop_v, self.droop), 1.0)
            self.q1 = ((1 + 1 / gain) * self.q1 + charge) / (1 + (1 + self.p.a1) / gain)
        else:
            pole, scale = self.flat_gain
            self.q1 = (pole * self.q1 + charge) / scale
        o1 = np.clip(self.settle_o1(self.q1), self.low, self.high)
        self.q1 = self.q1 - self.loss1 * (self.q1 - o1)

        # next P1: second integrator
        self.x2 = self.pole2 * self.x2 + self.gain2 * (self.a2 * o1 - y * self.feedback2)
        return y

    def run(self, u_v, trim=MID_CODE):
        u_v = np.asarray(u_v, dtype=float)
        bits = np.empty((u_v.size, self.lanes), dtype=int)
        for n in range(u_v.size):
            bits[n] = self.step(u_v[n], trim)
        return bits
