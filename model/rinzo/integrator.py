"""Switched-capacitor integrator with op-amp non-idealities.

The update follows Ma and Wu, "Z-domain Analysis about the Impact of Op-Amp
FDCG, NLDCG, GBW and SR on Performance of Switched-Capacitor Integrator":
charge conservation with finite gain (section 2), gain that depends on the
output (section 3) and exponential settling with slewing (section 4).
Voltages are differential, in volts.
"""

import math
from dataclasses import dataclass

INF = math.inf


def leak_coefficients(ks, gain):
    """Integration gain g and decay coefficient alpha of H(z) = g z^-1 / (1 - alpha z^-1).

    These are the first-order forms of Ma and Wu, section 2 (equation 8):
    g = ks (1 - (1 + ks)/A) and alpha = 1 - ks/A, with ks = Cs/Ci.
    """
    if not gain > 0:
        raise ValueError(f"op-amp gain must be positive, got {gain}")
    return ks * (1.0 - (1.0 + ks) / gain), 1.0 - ks / gain


def output_gain(a0, gamma1_per_v, gamma2_per_v2, vo_v):
    """Op-amp DC gain at output vo_v: A0 (1 + gamma1 |vo| + gamma2 vo^2), Ma and Wu, section 3."""
    return a0 * (1.0 + gamma1_per_v * abs(vo_v) + gamma2_per_v2 * vo_v * vo_v)


def settled_step(step_v, tau_ns, sr_v_per_ns, t2_ns):
    """Output change reached at the end of phase 2 for a full step of step_v.

    Linear settling gives step (1 - exp(-T2/tau)), Ma and Wu, section 4.
    When the initial slope |step|/tau exceeds SR, the output slews at SR
    until the remaining step equals SR tau (at t0 = |step|/SR - tau) and
    settles exponentially after that. If t0 is beyond T2 the output
    slews for the whole phase and moves SR T2. The end of slewing printed
    in section 4.6 of Ma and Wu is not dimensionally consistent, so this
    standard piecewise form is used instead.
    """
    size = abs(step_v)
    if sr_v_per_ns == INF or size <= sr_v_per_ns * tau_ns:
        if tau_ns == 0:
            return step_v
        return step_v * (1.0 - math.exp(-t2_ns / tau_ns))

    sign = 1.0 if step_v > 0 else -1.0
    t0_ns = size / sr_v_per_ns - tau_ns
    if t0_ns >= t2_ns:
        return sign * sr_v_per_ns * t2_ns
    if tau_ns == 0:
        return step_v
    remaining = sr_v_per_ns * tau_ns * math.exp(-(t2_ns - t0_ns) / tau_ns)
    return sign * (size - remaining)


@dataclass(frozen=True)
class Integrator:
    """Fitted parameters of one integrator. The defaults are an ideal integrator.

    gamma1_per_v and gamma2_per_v2 are negative when the gain falls with
    swing. sr_v_per_us is the differential output slew rate, beta the
    feedback factor in phase 2 and swing_v the differential peak at which
    the output is clipped. offset_v is input-referred and is added to
    every sampled input.
    """

    a0: float = INF
    gamma1_per_v: float = 0.0
    gamma2_per_v2: float = 0.0
    gbw_hz: float = INF
    beta: float = 1.0
    sr_v_per_us: float = INF
    t2_ns: float = 47.0
    swing_v: float = INF
    offset_v: float = 0.0

    def __post_init__(self):
        for name in ("a0", "gbw_hz", "beta", "sr_v_per_us", "t2_ns", "swing_v"):
            value = getattr(self, name)
            if math.isnan(value) or value <= 0:
                raise ValueError(f"{name} must be positive, got {value}")
        for name in ("gamma1_per_v", "gamma2_per_v2", "offset_v"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be finite, got {getattr(self, name)}")

    @property
    def tau_ns(self):
        """Closed-loop time constant 1/(2 pi beta GBW) in ns."""
        return 1e9 / (2.0 * math.pi * self.beta * self.gbw_hz)

    @property
    def ideal(self):
        return (self.a0 == INF and self.gamma1_per_v == 0 and self.gamma2_per_v2 == 0
                and self.gbw_hz == INF and self.sr_v_per_us == INF
                and self.swing_v == INF and self.offset_v == 0)

    def advance(self, vo_v, increment_v, ks):
        """Output at the end of the next phase 2.

        vo_v is the present output and increment_v the change an ideal
        integrator would make (the sum of Cs_i/Ci times each sampled input).
        ks is the total sampling capacitance over Ci in phase 2.
        """
        increment_v += ks * self.offset_v

        # gain at the output an ideal integrator would reach, as in section 3
        gain = output_gain(self.a0, self.gamma1_per_v, self.gamma2_per_v2, vo_v + increment_v)
        g, alpha = leak_coefficients(ks, gain)
        step_v = g / ks * increment_v

        step_v = settled_step(step_v, self.tau_ns, self.sr_v_per_us * 1e-3, self.t2_ns)

        vo_v = alpha * vo_v + step_v
        return min(max(vo_v, -self.swing_v), self.swing_v)
