from krail.errors import KrailError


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
