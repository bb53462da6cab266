import numpy as np


def window(time, values, start, stop):
    """The samples of a waveform over [start, stop], with the ends interpolated."""
    inside = (time > start) & (time < stop)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)])))


def mean(time, values, start, stop):
    """The mean of a waveform over [start, stop], the end pieces between samples included."""
    t, v = window(time, values, start, stop)
    return np.trapezoid(v, t) / (stop - start)
