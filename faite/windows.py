"""Window lengths and a day's accumulated sum"""

CLK_HZ = 32768.0
DAY_S = 86400.0
COUNT_LIMIT = 65535
ACC_LIMIT = 2 ** 64 - 1


def window_s(window_select):
    if window_select not in range(8):
        raise ValueError(f"window_select {window_select} is not 0 to 7")
    return 2 ** (7 + window_select) / CLK_HZ


def window_count(f_hz, window_select):
    return f_hz * window_s(window_select)


def day_sum(f_hz, n, window_select):
    """acc after a day at a constant ring frequency."""
    if n not in (1, 2, 4):
        raise ValueError(f"n = {n} is not 1, 2 or 4")
    if f_hz <= 0:
        raise ValueError("the ring frequency must be positive")
    windows = DAY_S / window_s(window_select)
    return windows * window_count(f_hz, window_select) ** n
