* alabq regulated common-gate biquad

.subckt alabq_biquad vdd vss inp inn outp outn vgo vgi ibn_bq t0 t1 t2 t3

* diode source mirror
* 20 uA reference, four 7.5/1 units; L = 1 keeps the mirror's noise and mismatch low
xpref ibn_bq ibn_bq vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 m=1

* diode sources, 100 uA each
* 20 units for 5 x the reference; about 0.15 V of Vdsat leaves margin at ss_cold
xpdp gp ibn_bq vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=150 nf=20 ad=21.75 as=23.925 pd=155.8 ps=171.38 m=1
xpdn gn ibn_bq vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=150 nf=20 ad=21.75 as=23.925 pd=155.8 ps=171.38 m=1

* cross-coupled diodes, source on the opposite input
* 80 against 600 um at the common-gate density, so 750 uA flows in each common-gate device
* and gmd is near gm / 6.6; body to source in an isolated p-well
xdp gp gp inn inn sky130_fd_pr__nfet_01v8_lvt l=0.25 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=1
xdn gn gn inp inp sky130_fd_pr__nfet_01v8_lvt l=0.25 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=1

* common-gate devices
* 1.25 uA/um in moderate inversion (gm near 13.6 mS at tt). Width costs gate-drain
* capacitance on gp, which the slow corners pay for in attenuation at 600 MHz, so the
* device is no wider than the diode source's headroom at ss_cold needs.
xcgp outp gp inp inp sky130_fd_pr__nfet_01v8_lvt l=0.25 w=600 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 m=1
xcgn outn gn inn inn sky130_fd_pr__nfet_01v8_lvt l=0.25 w=600 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 m=1

* feedforward capacitance C' from gate to source
* the common-gate Cgs, about 1.3 pF, is part of C'
* Four fixed units and a unit near 1.5 times the original LSB widen the range enough that
* no corner, crossed ones included, calibrates at code 0 or 15.
xcfp gp inp t0 t1 t2 t3 vss cfp0 cfp1 cfp2 cfp3 alabq_trimbank wu=15.35 nfix=4 wlsb=21
xcfn gn inn t0 t1 t2 t3 vss cfn0 cfn1 cfn2 cfn3 alabq_trimbank wu=15.35 nfix=4 wlsb=21

* input capacitance Cin
* the junctions and the negative-capacitance pair add about 1.5 pF per input
xcip inp vss t0 t1 t2 t3 vss cip0 cip1 cip2 cip3 alabq_trimbank wu=19.14 nfix=4 wlsb=36
xcin inn vss t0 t1 t2 t3 vss cin0 cin1 cin2 cin3 alabq_trimbank wu=19.14 nfix=4 wlsb=36

* input sinks, twelve times the input common-mode amplifier's 36 uA diode (same L)
* near 490 uA at about 0.5 V overdrive; L = 3 keeps their gm, and so their noise, low
xisp inp vgi vss vss sky130_fd_pr__nfet_01v8 l=3 w=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 m=1
xisn inn vgi vss vss sky130_fd_pr__nfet_01v8 l=3 w=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 m=1

* output source reference: 48.6 uA fixed, less 30 uA from the output loop
* the fixed part comes from the diode source reference through an nfet diode
xpfx fx ibn_bq vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=73 nf=8 ad=10.59 as=13.23 pd=75.32 ps=94.15 m=1
xnfx fx fx vss vss sky130_fd_pr__nfet_01v8 l=1 w=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 m=1
xnx vgx fx vss vss sky130_fd_pr__nfet_01v8 l=1 w=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 m=1

* loop part, folded up through a pfet mirror
* two 3 um fingers, so the sink keeps its Vds - Vdsat at ss, 1.62 V, 85 C with low resistors,
* where the loop holds the outputs at vocm and asks the most current of it
xnc pb vgo vss vss sky130_fd_pr__nfet_01v8 l=3 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=1
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=1
xpbo vgx pb vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=1

* output source diode, 1/35 of each output source, degeneration scaled to match
* 18.6 uA; its 4.5 pF load of source gates is the output loop's dominant pole
xpdo vgx vgx sox vdd sky130_fd_pr__pfet_01v8 l=0.5 w=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 m=1
xrdo vdd sox vss sky130_fd_pr__res_high_po w=1.41 l=65 m=1

* output sources, 650 uA each
* about 0.28 V across the degeneration sets their noise; wide, so Vsg stays near Vt at ss_cold
* two copies of 525 um, the widest that has a model bin
xpop outp vgx sop vdd sky130_fd_pr__pfet_01v8 l=0.5 w=525 nf=50 ad=76.13 as=79.17 pd=539.5 ps=561.1 m=2
xpon outn vgx son vdd sky130_fd_pr__pfet_01v8 l=0.5 w=525 nf=50 ad=76.13 as=79.17 pd=539.5 ps=561.1 m=2
xrdp vdd sop vss sky130_fd_pr__res_high_po w=1.41 l=65 m=35
xrdn vdd son vss sky130_fd_pr__res_high_po w=1.41 l=65 m=35

.ends alabq_biquad
