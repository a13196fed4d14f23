"""Stand-in for `ngspice -b DECK` in the tracking tests: prints a draw's figures as ngspice's
print would, from the seed in the header the deck includes. a = +1 for odd seeds, -1 for even;
b = +1, +1, -1, -1 repeating (orthogonal to a):
v_pre_v = 0.95 + 0.008 a + 0.006 b, v_settled_v = 0.94 + 0.006 a + 0.006 b,
v_trip_v = 0.80 + 0.005 b, v_supply_v = 1.8,
MP3's threshold |vth_xmp3_sense| = 0.75 - 0.002 a (0.75 + 0.002 a with TRACKING_FAKE_ANTI=1),
printed negative with TRACKING_FAKE_VTH_SIGN=-1, and vth_xmn7_yreset = 0.5 + 0.002 b.
With TRACKING_FAKE_FAIL=N, seed N prints a failed measure instead of v_trip_v."""
import os
import re
import sys

deck = open(sys.argv[-1]).read()
header = re.search(r"^\.include (\S*header\.spice)$", deck, re.M).group(1)
seed = int(re.search(r"^\.option seed=(\d+)", open(header).read(), re.M).group(1))
a = 1 if seed % 2 else -1
b = 1 if ((seed - 1) // 2) % 2 == 0 else -1
anti = -1 if os.environ.get("TRACKING_FAKE_ANTI") == "1" else 1
sign = -1 if os.environ.get("TRACKING_FAKE_VTH_SIGN") == "-1" else 1
print("Circuit: * fake draw, seed %d" % seed)
print("v_pre_v = %.10e" % (0.95 + 0.008 * a + 0.006 * b))
print("v_settled_v = %.10e" % (0.94 + 0.006 * a + 0.006 * b))
if os.environ.get("TRACKING_FAKE_FAIL") == str(seed):
    print("Error: measure  vtrip  when(WHEN) : out of interval")
else:
    print("v_trip_v = %.10e" % (0.80 + 0.005 * b))
print("v_supply_v = %.10e" % 1.8)
print("vth_xmp3_sense = %.10e" % (sign * (0.75 - anti * 0.002 * a)))
print("vth_xmn7_yreset = %.10e" % (0.5 + 0.002 * b))
