REFERENCE_HZ = 50e6
# as lulring_control's ICP_SCALE: the code is ICP_SCALE N / (8 STEP), rounded
ICP_SCALE = 123
# the scale for each variant of the ring, the controller's parameter as each pll_core is built
ICP_SCALES = {"bare": ICP_SCALE, "regulated": 212}
SEARCH_RATIO = 8
BAND_STEP_CYCLES = 256


def pump_code(step_counts, ratio, scale=ICP_SCALE):
    """The controller's pump code: it follows N over the measured band step, which tracks the
    oscillator gain."""
    if step_counts < 2:
        return (6 * ratio + 5) // 10
    return max(1, min(15, (2 * scale * ratio + 8 * step_counts) // (16 * step_counts)))


def band_count(frequency):
    """Count of the divided-by-8 clock over the cycles of the step measurement."""
    return round(BAND_STEP_CYCLES * frequency / (SEARCH_RATIO * REFERENCE_HZ))


def band_step(low_hz, high_hz):
    """The band step in counts, rounded from the true difference of the two bands' frequencies."""
    return round(BAND_STEP_CYCLES * (high_hz - low_hz) / (SEARCH_RATIO * REFERENCE_HZ))
