# Output loop out of headroom at low supply

The headroom bench of the landed filter probed seven devices and missed the output common-mode
loop. Probing every device whose saturation the function needs showed the loop's sink xnc at
15 mV of Vds - Vdsat at ss_cold, and at ff, 1.62 V, 85 C xnc at -117 mV and both amplifiers'
fold pfets at -48 and -65 mV. There the loop ran out of range and the outputs sat 32 mV above
vocm. The fixed mirror xnx had 11.6 mV at the same corner.

Cause: the pfet diode xpb and its mirror xpbo were 10 um wide, so at 1.62 V their Vsg left
little room above the sink. The fold pfets in the amplifier had the same problem, and the fixed
mirror ran at a high overdrive.

Fix: xpb and xpbo four times wider, the amplifier's fold pfets (xpf, xpfo) three times wider and
xnfx and xnx three times wider, every ratio kept. At ff, 1.62 V, 85 C the least margin became
about 45 mV and the outputs sit within 11 mV of vocm.

The margins come from the headroom bench (benches/headroom.sp) run with `signoff sim` at tt,
ss_cold and ff, 1.62 V, 85 C on 2026-12-20 while the fix was made. The sign-off figures are in the
README.
