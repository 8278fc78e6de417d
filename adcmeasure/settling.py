"""Residue settling and interstage gain."""


def value_at(times, values, t):
    """Linear interpolation inside the record; outside it fails."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("need matching time and value records of two points or more")
    if not times[0] <= t <= times[-1]:
        raise ValueError(f"{t:g} s lies outside the record {times[0]:g} to {times[-1]:g} s")
    for i in range(1, len(times)):
        if times[i] < times[i - 1]:
            raise ValueError("time record is not monotonic")
        if times[i] >= t:
            span = times[i] - times[i - 1]
            if span == 0:
                return values[i]
            share = (t - times[i - 1]) / span
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def settle_error_mv(times, values, t_end, final):
    """Residue at the end of the amplify phase against its final value, in mV."""
    return 1000.0 * abs(value_at(times, values, t_end) - final)


def interstage_gain(v_in_a, v_out_a, v_in_b, v_out_b):
    """Static gain as the slope between two residues with the same decision,
    so the OTA offset and the DAC term drop out."""
    if v_in_a == v_in_b:
        raise ValueError("two equal inputs give no gain")
    return (v_out_b - v_out_a) / (v_in_b - v_in_a)


def gain_error_pct(cs, cf):
    """Error of the flip-around gain (Cs + Cf)/Cf against 2, in percent."""
    if not (cs > 0 and cf > 0):
        raise ValueError(f"capacitances must be positive: Cs {cs}, Cf {cf}")
    return 100.0 * ((cs + cf) / cf / 2.0 - 1.0)
