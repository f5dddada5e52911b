"""Level shifter sizes"""

# Pull-downs overpower the long cross-coupled loads at the slow corner. Every device is
# 0.5 um long, because minimum-length logic leaks nanoamperes each at ff, 70 C.
PULL_DOWN = (1.0, 0.5)
LOAD = (0.42, 0.5)
SHIFTERS = ["pdl", "holdl", "clkl", "bit"]


def size(tables):
    devices = {}
    for shifter in SHIFTERS:
        devices[f"x{shifter}_n1"] = PULL_DOWN
        devices[f"x{shifter}_n2"] = PULL_DOWN
        devices[f"x{shifter}_p1"] = LOAD
        devices[f"x{shifter}_p2"] = LOAD
    return devices
