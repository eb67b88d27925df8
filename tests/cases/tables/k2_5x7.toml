# Hand-made test table for the NLDM lookup, not taken from any library.
# Delay in ns against input transition (index_1, ns) and load (index_2, pF), from
# 0.027 + 0.21 t + (2.3 + 1.7 t) C + 0.06 sqrt(t C) rounded to 0.1 ps.

index_1 = [0.01, 0.04, 0.12, 0.45, 1.5]
index_2 = [0.0005, 0.0045, 0.015, 0.05, 0.13, 0.35, 0.9]
values = [
    [0.0304, 0.0399, 0.0646, 0.1463, 0.3325, 0.8436, 2.1201],
    [0.0369, 0.0469, 0.0724, 0.1565, 0.3476, 0.8713, 2.1780],
    [0.0539, 0.0649, 0.0923, 0.1820, 0.3852, 0.9409, 2.3255],
    [0.1239, 0.1380, 0.1724, 0.2838, 0.5345, 1.2181, 2.9182],
    [0.3461, 0.3688, 0.4238, 0.6009, 0.9990, 2.0830, 4.7767],
]
