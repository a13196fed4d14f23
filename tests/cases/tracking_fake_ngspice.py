"""Stand-in for `ngspice -b DECK` in the tracking tests: prints a draw's figures as ngspice's
print would, from the seed in the header the deck includes. a = +1 for odd seeds, -1 for even:
v_pre_v = 0.95 + 0.010 a, v_trip_v = 0.80 + 0.005 a, and the one sense device's threshold
vth_xmn7_yreset = 0.5 + 0.002 a + 0.001 b, with b = +1, +1, -1, -1 repeating (orthogonal to a).
With TRACKING_FAKE_FAIL=N, seed N prints a failed measure instead of v_trip_v."""
import os
import re
import sys

deck = open(sys.argv[-1]).read()
header = re.search(r"^\.include (\S*header\.spice)$", deck, re.M).group(1)
seed = int(re.search(r"^\.option seed=(\d+)", open(header).read(), re.M).group(1))
a = 1 if seed % 2 else -1
b = 1 if ((seed - 1) // 2) % 2 == 0 else -1
print("Circuit: * fake draw, seed %d" % seed)
print("v_pre_v = %.10e" % (0.95 + 0.010 * a))
if os.environ.get("TRACKING_FAKE_FAIL") == str(seed):
    print("Error: measure  vtrip  when(WHEN) : out of interval")
else:
    print("v_trip_v = %.10e" % (0.80 + 0.005 * a))
print("vth_xmn7_yreset = %.10e" % (0.5 + 0.002 * a + 0.001 * b))
