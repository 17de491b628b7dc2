These decks drive RC ladders of 1, 5 and 20 sections, an RC tree with a light and a heavy branch, and a diode clamp with input ramps of 5 ps and 200 ps, and `windowfit bench tran tests/cases/tran` compares each of their `.meas` results with ngspice-45's. They are written by `generate.py`, so change the generator and run `python3 generate.py` instead of editing a deck; `python3 generate.py --check` names every deck that is out of step with it.
