"""Frequency plan and calibration constants shared by the benches."""

FREF = 250e6
RATIOS = tuple(range(10, 21, 2))

# control window, as shares of vdd
WINDOW = (0.36, 0.64)

# reference cycles of each calibration count
BAND_COUNT_CYCLES = 16
WINDOW_COUNT_CYCLES = 128

# trim constant K: code = round(K M / dcount), the reset value of TRIMK
# Chosen from the model bench at the three corners and at ss and -40 C, where the ring's gain
# bends most: 151 to 153 give the same codes, with the greatest bandwidth 12.8 MHz at the cold
# crossing and the least 9.7 MHz at the corners. The centring on the limits' geometric middle
# alone (python3 benches/model.py --centre RUN ...) gives 149 over the same runs.
TRIM_CONSTANT = 152
