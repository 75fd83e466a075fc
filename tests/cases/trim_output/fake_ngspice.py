"""Stands in for ngspice in pipe mode: echoes markers, and answers each resume with a recorded file."""
import os
import sys

answer = os.environ["FAKE_NGSPICE_ANSWER"]
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "resume":
        if answer == "exit":
            sys.exit(3)
        with open(answer) as handle:
            sys.stdout.write(handle.read())
        sys.stdout.flush()
    elif words[0] == "quit":
        break
