"""Stand-in for `ngspice -b DECK` in the phases tests: for the load deck it prints the file that
PHASES_FAKE_LOAD names; for the phases deck it prints PHASES_FAKE_RUN's file and writes no waves."""
import os
import sys

deck = open(sys.argv[-1]).read()
name = "PHASES_FAKE_LOAD" if deck.startswith("phases_load") else "PHASES_FAKE_RUN"
sys.stdout.write(open(os.environ[name]).read())
