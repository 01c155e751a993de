"""Stands in for ngspice -b: the first word of the deck's title picks what it does."""
import os
import signal
import sys
import time

title = open(sys.argv[-1]).readline().split()[0]
print("Note: Starting dynamic gmin stepping", file=sys.stderr, flush=True)
if title == "fallback":
    for note in ("Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
                 "Warning: True gmin stepping failed", "Note: Starting source stepping",
                 "Warning: source stepping failed", "Note: Transient op started"):
        print(note, file=sys.stderr, flush=True)
    start = time.process_time()
    while time.process_time() - start < 60:
        pass
    print("Note: Transient op finished successfully", file=sys.stderr, flush=True)
if title == "slow":
    while True:
        pass
print("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", flush=True)
print("f_ghz = 2.48", flush=True)
if title == "exit":
    sys.exit(3)
if title == "signal":
    os.kill(os.getpid(), signal.SIGSEGV)
