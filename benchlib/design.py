"""Loop design figures"""

REF_HZ = 50e6
T_REF = 1.0 / REF_HZ
T_NS = T_REF * 1e9
BETA_P = 0.30
BETA_I = 0.015
HOLD = 0.875
N_LOCK = 16
IP_BITS = 7
II_BITS = 6

# Band code with the current range as its top bit, in the ring's port order
BAND_BITS = 4
RANGE_HIGH = 8
