def square(levels, step=10e-12, swing=1.2, edge=50e-12):
    """A piecewise-linear waveform through (duration, high) segments, sampled every step."""
    corners, moment = [(0.0, swing if levels[0][1] else 0.0)], 0.0
    for duration, high in levels:
        value = swing if high else 0.0
        if value != corners[-1][1]:
            corners += [(moment, corners[-1][1]), (moment + edge, value)]
        moment += duration
    corners.append((moment, corners[-1][1]))
    return sample_corners(corners, step)


def sample_corners(corners, step):
    """Sample the piecewise-linear waveform through (time, value) corners every step, from 0 to its last corner."""
    time, values, index = [], [], 0
    sample, end = 0.0, corners[-1][0]
    while sample <= end:
        while corners[index + 1][0] < sample:
            index += 1
        (start, low), (stop, high) = corners[index], corners[index + 1]
        values.append(low if stop == start else low + (high - low) * (sample - start) / (stop - start))
        time.append(sample)
        sample += step
    return time, values


def write_columns(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{column[row]:.9e}" for column in columns) for row in range(len(columns[0]))]
    path.write_text("\n".join(rows) + "\n")
