# Symmetric redraw of the core

The redrawn core places the banks in two outer columns, the p-side banks mirrored on the left,
and the devices on the axis between two mirrored channels of met3 trunks. Every p/n net keeps to
its own side. Where a cross-coupled pair forces a net across the axis (the A B / B A wells, the
half banks of Cnc), the net runs on full-width straps whose order reads the same with p and n
exchanged, so each side sees the same crossing. A strict mirror with p and n exchanged cannot
hold there, because two mirror-image wires that both cross the axis meet on it.

## Trim trunks on one side only

The first drawing passed DRC and failed LVS of alabq_ncap with every trim gate of the right
bank open. Cause: the trim lines reach only the banks, so the left and right t0 to t3 trunks had
no line in common. Fix: the two trunks of each trim line are joined by a met4 bridge along the
lower edge, and the trunks are extended to meet it (the first bridge landed past the end of a
short trunk and failed via3 enclosure).

## Wiring resistance

`signoff extract` on copies of the block configurations with parasitics = "rc", then a nodal
solve from the port to every device's or bank's terminals on the net, joined (2026-12-21):

| Net, terminals | Landed core (ohm) | Redrawn (ohm) |
|---|---|---|
| inp, Cin top plates | 18.8 | 0.79 |
| inn, Cin top plates | 16.4 | 0.79 |
| inp, C' lower plates | 14.1 | 1.56 |
| inp, common-gate sources | 10.0 | 2.94 |
| inp, worst diffusion terminal (sink drains) | 15.2 | 12.3 |
| outp, worst (output source drains, CG drains) | 5.7 | 2.6 |

Gate and well terminals are left out: the poly and its contacts (152 ohm a cut) and the p-tap
contacts of the isolated wells dominate them in any drawing. The sinks sit at the far end of the
centre column, which leaves 12 ohm in series with a 490 uA current source, where it does not
load the signal.
