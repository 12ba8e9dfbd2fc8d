# Bias flicker noise in the DAC and pump currents

## What failed

The first jitter budget at tt came out near 150 ps rms over 10 kHz to 25 MHz, against the specification's 12 ps (`signoff sim signoff/scofab.toml model --corner tt`, schematic, an estimate). Almost all of it is the DAC and bias line, and most of the rest is the ring's input diode. The ring's own inverters give about 3 ps.

## Cause

The temperature-compensated current vbt is made in scofab_bias by devices of 2/1 um, and part of it is the difference of two mirrored currents. Both raise its relative flicker noise. The DAC then mirrors the 10 uA of vbt into about 100 uA and the pump into about 130 uA, so the same relative noise moves the ring's whole control current and the pump current together. Referred to idac, the bias gives about 3.4e-10 A/sqrt(Hz) at 10 kHz (control noise run of the same budget), which is a frequency noise of about 4 kHz/sqrt(Hz) through Kdac = 12.5 MHz/uA. The ring's input diode (20/0.5) adds about 1.1e-10 A/sqrt(Hz) at the same point.

The proportional path alone leaves a phase error of (df/f)/wc, and the integral path at its finest gear slews at only about 1e10 Hz/s, far below the rate of this wander. The linearised sampler gain therefore falls with the large phase error at the sampler (about 160 ps rms in the budget), and the loop suppresses little of the flicker inside its bandwidth.

## Fix

The fix belongs to the bias and the ring's mirrors and has not been made here. The options are:

- Larger devices in the vbt path of scofab_bias. Flicker current noise falls as 1/(W L), so about 100 times the area of the 2/1 devices would bring the line near 15 ps, and a current reference that does not take a difference of two currents would help further.
- A longer and wider input diode and offset sinks in scofab_vco, for the same reason.
- A low-pass filter on the DAC's unit gate line (vgd) and the pump's vbt line. Its corner must lie well below the loop bandwidth to help, which needs a large RC.

The jitter row stays in the pending list until the budget meets 12 ps at every corner.
