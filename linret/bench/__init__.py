"""Bench runs of linret's studies: ngspice decks of benches/ on one cell at one corner."""
