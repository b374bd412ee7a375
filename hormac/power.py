"""Average power delivered by the bench's sources over whole periods."""
import numpy as np


def average_power(time, sources, start, period, periods):
    """Mean of the summed v * i of every source over exactly `periods` periods from start. sources is a list of
    (voltage, current delivered into the circuit) array pairs on the time axis."""
    time = np.asarray(time, float)
    if periods < 1 or period <= 0:
        raise ValueError("at least one whole period is needed")
    if not sources:
        raise ValueError("no source to sum")
    stop = start + periods * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError("the averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    axis = np.concatenate([[start], time[inside], [stop]])
    energy = 0.0
    for volts, amperes in sources:
        volts, amperes = np.asarray(volts, float), np.asarray(amperes, float)
        if volts.shape != time.shape or amperes.shape != time.shape:
            raise ValueError("a source's trace is not on the time axis")
        product = np.interp(axis, time, volts * amperes)
        energy += np.sum((product[1:] + product[:-1]) / 2 * np.diff(axis))
    return energy / (stop - start)
