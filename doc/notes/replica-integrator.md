# Replica integrator errors

Three faults turned up in the first replica. The pair's output conductance turned the 200 mV
precharge difference into about 30 mV of false signal, which moved with the corner; cascodes on
the pair drains removed it. With the banks' lower plates on vss, the floating plate of an off unit
went negative during integration and turned its switch on at ff_hot; the lower plates now sit on
a diode near 0.6 V. Pfet steering switches stopped conducting at ss_cold once the banks fell
below about 1.2 V; pfet sources carrying half the drain current halve the common-mode fall and
keep them on. Reversing only the output, tried as a check, cancels the step together with the
offset (the end value sat at -194 to -197 mV at every code), so rep_chop reverses both.

The figures come from the replica's own ngspice decks at the three corners, with ideal references through 1 kOhm, made while it was sized on 2026-12-20.
