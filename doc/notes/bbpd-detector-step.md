# Detector step with no UP to DN flip

## What failed

The first complete run of the sampler bench at tt (`signoff sim signoff/scofab.toml sampler --corner tt`, schematic) stopped in the detector bisection. At fb minus ref 8.75 ps the detector gave neither an UP nor a DN pulse, so the bench could not say which side of the step the cycle was on.

## Cause

The detector does not flip straight from DN to UP. Between about 7 ps and at least 8.75 ps at tt its grant pair has not resolved when the reset arrives, and its output stage keeps an undecided pair off, so both outputs stay low. Just below that window the DN pulse is still full (about 108 ps wide at 5.6 ps) and collapses within about 1 ps. We took the step as a single flip, which holds only for a detector without such a window.

## Fix

The bench now places te_step where DN pulses stop as fb moves late. A cycle counts as DN when the time integral of dn exceeds 0.1 ps times vdd and exceeds that of up. A cycle with an UP pulse, or with no pulse at all, counts as the other side. This is the edge that te0 has to keep the loop away from, because DN pulses in lock are what the margin guards against. For a detector that flips straight from DN to UP it is the same point. A detector that gives no pulse anywhere in the search range still fails the bisection, because the reading then never changes.

The window itself belongs to the detector and is not hidden by this. Its width is not measured here. The detector's own bench is where it should be found and closed.
