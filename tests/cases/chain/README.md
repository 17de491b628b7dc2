These decks drive chains of sky130_fd_sc_hd inv_1 and inv_4 with fanout loads of both sizes and fast and slow input ramps, one folder for each corner, and `windowfit bench chain tests/cases/chain --corner CORNER` compares each stage's own delay and slew in windowfit, on the corner's device tables, with ngspice-45 on the kit's models. They are written by `generate.py`, so change the generator and run `python3 generate.py` instead of editing a deck; `python3 generate.py --check` names every deck that is out of step with it.
