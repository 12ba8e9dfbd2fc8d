# te0 set by the clock path load

## What failed

te0 missed its 20 to 55 ps window twice at tt on the schematic:

| version | te_dec at tt | te0 at tt | run |
|---|---|---|---|
| skew of one NAND2 with an input tied high, inverter inputs | about 10 ps | not measured | sampler bench at tt, stopped in the detector bisection |
| reset gate and arm copies as skew, width 1 input stages, reset gate copy as a dummy load on fbs1 | 24.9 ps | 17.7 ps | `signoff sim signoff/scofab.toml sampler --corner tt` |

## Cause

The decision point is the ref path delay minus the clock path delay plus the StrongARM's aperture, which is about 40 ps after the clock edge at tt. The NAND2 skew of the first version was one gate against one clock inverter, so te_dec was little more than the aperture less an inverter.

In the second version the width 1 input stage on fb drove both the clock inverter (pfet 4, nfet 2) and the dummy. That was more load than the reset gate copy puts on the ref stage, so the dummy delayed the clock edge by about 17 ps and pulled te_dec down by the same amount. te0 is measured from the detector's step at 7.2 ps, so it fell below 20 ps.

The clock driver's size also matters a great deal. In development runs of the bench deck at tt (schematic, without the dummy, with an arm copy of nfet 1), te_dec was 48.6 ps with a driver of pfet 4 and nfet 2, 43.9 ps with pfet 2 and nfet 1, and 20.5 ps with pfet 1 and nfet 0.5. A slow clock edge moves the StrongARM's aperture.

## Fix

We first removed the dummy, which gave te_dec 42.4 ps and te0 35.3 ps in a new run of the same command at tt. The input stages were later widened for matching (see the note on the sampler offset), which made the fb stage strong enough to carry the dummy again. With the dummy, a clock driver of pfet 3 and nfet 1.5 and a StrongARM tail of 10, te_dec is now near 40 ps at tt. ref and fb enter through identical stages, so the two pins carry equal loads in every version.
