# Frequency aid overshoot at gear 2²

The first frequency aid stepped the integral path in every cycle of a count window that followed a missed window. The control testbench's wake after an 8% drift (`python3 -m pytest -q tests/test_logic.py`, RTL in Icarus, testbench stimulus with a 2% pull-in) overshot from code 450 past its target near 610 to 770 before it relocked, and took 3848 reference cycles.

## Cause

The counter gives one reading every 64 cycles, and the step continued for the whole of the next window whatever the size of the error. At gear 2⁰ that is 64 LSB (about 3%) on one reading. At the wake's 2² it is 256 LSB, about 12%, which is past the roughly 10% that the proportional path holds without slipping, so the loop can be pushed from one side of the pull-in range to the other.

## Fix

A missed window now starts an aided run whose length follows the error: 32 cycles for each count of error at gear 2⁰ and 8 at 2², since one DAC LSB is about 1/32 of a count. The next window opens only after the run, so every reading is of a settled frequency. The same wake relocked in 309 cycles at code 620 with no overshoot, and the 3% wake in 331 cycles instead of 2246. The constant of 32 cycles a count follows from the band plan's ±25% span and is a parameter (AID_CYCLES) for the model bench to confirm.
