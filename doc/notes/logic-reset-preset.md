# Integral preset unknown on the first edge of reset

The first reset test of scofab_ctrl (`signoff sim signoff/scofab.toml logic --corner tt --out build/logic`, RTL in Icarus) found all 36 DAC lines unknown one reference cycle after reset, while every other output was known.

## Cause

The integral path loads its preset on any edge where its load input is high, and that input is the OR of rst, the sequencer's load and the search's load. Under rst the OR is high at the first edge, but the preset itself came from a multiplexer selected by the search's load, which is a flop and is still unknown at that edge. The accumulator was therefore loaded with an unknown code, and the DAC lines followed it until the next load.

## Fix

The multiplexer now selects code 512 whenever rst is high, so the first edge of reset loads a known code. The reset test reads `reset_unknowns = 0`, and the failing log is kept as tests/cases/logic/reset_preset_unknown.log, where it reads 36.
