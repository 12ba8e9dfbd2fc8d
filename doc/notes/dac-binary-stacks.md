# DAC: binary stacks short of their weight

## What failed

In the first nominal code sweep at tt (development deck, schematic) every one of the 31 carry steps was 1.29 LSB, so the DNL was +0.29 LSB at each carry. The bit weights were 0.944, 1.896 and 3.861 LSB for bits 0, 1 and 2, against 1, 2 and 4.

## Cause

Bits 2 to 0 are 2, 4 and 8 unit devices (w=1.5 l=10) in series, all in the vdd well. A stack of n such devices passes 3.5 to 5.6 % less than 1/n of one device, and this holds at ss and ff within 1 %. The bottom device of the stack sets the shortfall, because it is the one in saturation with its source below vdd.

## Fix

We measured stacks with each device's well tied either to vdd or to its own source. The arrangements nearest 1/n are:

| bit | stack | wells tied to the source | weight at tt |
|---|---|---|---|
| 2 | 4 in series of 2 in parallel | second and third | 3.95 LSB |
| 1 | 4 in series | second and third | 1.97 LSB |
| 0 | 8 in series | second to sixth | 0.99 LSB |

The carry steps are now 1.06 LSB in the development deck, and the DNL at tt is within -0.02 to +0.10 LSB in the dac bench. The wells that are tied to sources need their own n-well in layout.
