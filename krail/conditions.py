from krail.errors import KrailError

VIN_MATCH = 1e-6


def temperatures(spec):
    return (spec.tmin, spec.tnominal, spec.tmax)


def supplies(spec):
    return tuple(volts(v) for v in (spec.vin_min, spec.vin_nominal, spec.vin_max))


def drains(spec):
    return tuple(volts(v) for v in (spec.vout - spec.tolerance, spec.vout, spec.vout + spec.tolerance))


def volts(value):
    return round(value, 6)


def slow_processes(spec):
    # the second letter of a cornerMOSlv section is the pmos
    slow = [process for process in spec.process_corners if process[1] == "s"]
    if not slow:
        raise KrailError(f"no process corner with a slow PMOS among {' '.join(spec.process_corners)}")
    return slow


def describe(case):
    return f"{case['process']}, {case['temp']:g} C, VIN {case['vin']:g} V, drain {case['vd']:.4g} V"


def interpolated(rows, name, vin, key):
    """a figure of the VTC's end-to-end runs of one corner at vin, linear between the two VIN that bracket it"""
    known = sorted((row["vin"], row[key]) for row in rows if row["name"] == name)
    for (low, below), (high, above) in zip(known, known[1:]):
        if low - VIN_MATCH <= vin <= high + VIN_MATCH:
            return below + (above - below) * (vin - low) / (high - low)
    if len(known) == 1 and abs(known[0][0] - vin) <= VIN_MATCH:
        return known[0][1]
    measured = ", ".join(f"{v:g}" for v, _ in known) or "none"
    raise KrailError(f"the VTC's {key} of {name} is measured at VIN {measured} V, not around {vin:g} V")
