"""Frequency plan and calibration constants shared by the benches."""

FREF = 250e6
RATIOS = tuple(range(10, 21, 2))

# control window, as shares of vdd
WINDOW = (0.36, 0.64)

# reference cycles of each calibration count
BAND_COUNT_CYCLES = 16
WINDOW_COUNT_CYCLES = 128

# trim constant K: code = round(K M / dcount), the reset value of TRIMK
# Centred by the model bench on the geometric middle of the bandwidth limits over corners, N
# and the one-count trim errors (python3 benches/model.py --centre RUN ...).
TRIM_CONSTANT = 165
