* alabq negative capacitance

.subckt alabq_ncap vdd vss inp inn ibp_nc t0 t1 t2 t3

* tail mirror reference
* 20 uA into one sixteenth of a tail
xnref ibp_nc ibp_nc vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=1

* tails, 320 uA each
* lvt in weak inversion, because the sources sit near 0.2 V at ss_cold
xtp sp ibp_nc vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=320 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 m=1
xtn sn ibp_nc vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=320 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 m=1

* cross-coupled pair, drains on the inputs
* gn near 6.7 mS at 320 uA (tt), a little above 4 gmd. Its pole gn/2Cnc, near 90 MHz, lets
* the shunt capacitance rise towards f0, which steepens the roll-off. The other conductances
* at the inputs keep the least input conductance positive with the source removed.
* body to source in an isolated p-well, to keep the sources above the tails' Vdsat
xnp inp inn sp sp sky130_fd_pr__nfet_01v8_lvt l=0.25 w=480 nf=48 ad=69.6 as=72.5 pd=493.9 ps=514.5 m=1
xnn inn inp sn sn sky130_fd_pr__nfet_01v8_lvt l=0.25 w=480 nf=48 ad=69.6 as=72.5 pd=493.9 ps=514.5 m=1

* source capacitance Cnc, trimmed with the filter
* Nine fixed units, more than the other banks, keep the pair strong at low codes, where the
* slow corners need it for attenuation at 600 MHz.
xcnc sp sn t0 t1 t2 t3 vss cnc0 cnc1 cnc2 cnc3 alabq_trimbank wu=13.23 nfix=9 wlsb=16

.ends alabq_ncap
