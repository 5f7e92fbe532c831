#!/usr/bin/env python3
# Stand-in for ngspice in the bench runners' tests: answers a deck with the
# lines that FAKE_NGSPICE names for its title's first word.
import json
import os
import re
import sys

deck = open(sys.argv[-1]).read()
answers = json.loads(os.environ["FAKE_NGSPICE"])
title = deck.splitlines()[0].split()[1]
reply = answers.get(title)
if reply is None:
    sys.exit(1)
if isinstance(reply, dict):
    # window decks: a swing for each code the deck holds
    for code in re.findall(r"alterparam code=(\d+)", deck):
        if code in reply:
            print(f"swing_{code}            =  {reply[code]} at=  1.19e-05")
            print(f"hold_{code} = 1.2e-05")
elif reply.startswith("measures="):
    # delay decks: every measure of the deck at one value
    for name in re.findall(r"^\.measure tran (\S+)", deck, re.MULTILINE):
        print(f"{name.lower()} = {reply.split('=')[1]}")
else:
    print(reply)
