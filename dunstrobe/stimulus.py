UI = 125e-12
NIBBLE = 4 * UI
EDGE = 20e-12


def pwl(name, node, times, levels, edge=EDGE):
    """A PWL source that holds each level until the next change, with real edges."""
    points = [(0.0, levels[0])]
    for time, level in zip(times[1:], levels[1:]):
        if level != points[-1][1]:
            points.append((time, points[-1][1]))
            points.append((time + edge, level))
    body = " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)
    return f"{name} {node} 0 pwl({body})\n"


def bit_levels(bits, vdd):
    return [vdd if bit else 0.0 for bit in bits]


def serialiser_inputs(bits, start, vdd, invert=True):
    """Flip-flop D waveforms that make tx_mux4 send `bits` from UI `start` on.

    Serial UI n = 4m + i is d_i of nibble m. As ser8to4 launches, d2 and d3 are
    captured on ph0's rising edge at m * NIBBLE, and d0 and d1 on its falling
    edge half a nibble before nibble m. Each D changes 200 ps ahead of its
    capturing edge, well clear of both edges. Returns {i: (times, levels)}."""
    total = start + len(bits)
    nibbles = total // 4 + 2
    stream = [0] * start + list(bits) + [0] * (nibbles * 4 - total)
    waves = {}
    for i in range(4):
        times, levels = [], []
        for m in range(nibbles):
            capture = m * NIBBLE if i >= 2 else m * NIBBLE - NIBBLE / 2
            bit = stream[4 * m + i]
            level = (0.0 if bit else vdd) if invert else (vdd if bit else 0.0)
            times.append(max(capture - 200e-12, 0.0))
            levels.append(level)
        waves[i] = (times, levels)
    return waves
