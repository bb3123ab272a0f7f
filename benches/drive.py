# the logic's reset value of the default Step register
DEFAULT_STEP = 9

# bits of the control words, in the dco's port order
COARSE = [f"coarse_t{i}" for i in range(31)]
FINE = [f"fine{i}" for i in range(5)]
NSEL = [f"n_sel{i}" for i in range(5)]


def word(band, fine, step=DEFAULT_STEP):
    return band * (32 - step) + fine


def bits(band, fine):
    levels = {name: i < band for i, name in enumerate(COARSE)}
    levels |= {name: bool(fine >> i & 1) for i, name in enumerate(FINE)}
    return levels


def driver(name, node, points):
    """A control bit as a logic gate would drive it: real edges through an output resistance and the bus wire."""
    pwl = " ".join(f"{t:.6g} {v}" for t, v in points)
    return (f"v{name} {name}_src 0 pwl({pwl})\n"
            f"r{name} {name}_src {node} {{2k*rscale}}\n"
            f"c{name} {node} 0 {{0.5f*cscale*wscale}}\n")


def level_points(schedule, edge=20e-12):
    """schedule: [(time, high)] from t = 0; a PWL of full-swing levels with 20 ps edges."""
    points, last = [], None
    for time, high in schedule:
        value = "{vdd}" if high else "0"
        if last is None:
            points.append((0.0, value))
        elif high != last:
            points += [(time, "{vdd}" if last else "0"), (time + edge, value)]
        last = high
    return points


