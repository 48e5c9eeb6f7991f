* alabq negative capacitance

.subckt alabq_ncap vdd vss inp inn ibp_nc t0 t1 t2 t3

* tail mirror reference
* 20 uA into one fourteenth of a tail
xnref ibp_nc ibp_nc vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=1

* tails, 280 uA each
* lvt in weak inversion, because the sources sit near 0.2 V at ss_cold
xtp sp ibp_nc vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=280 nf=28 ad=40.6 as=43.5 pd=288.2 ps=308.8 m=1
xtn sn ibp_nc vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=280 nf=28 ad=40.6 as=43.5 pd=288.2 ps=308.8 m=1

* cross-coupled pair, drains on the inputs
* gn near 5.5 mS at 280 uA, under 4 gmd so the inputs keep a positive conductance out of band
* body to source in an isolated p-well, to keep the sources above the tails' Vdsat
xnp inp inn sp sp sky130_fd_pr__nfet_01v8_lvt l=0.25 w=420 nf=42 ad=60.9 as=63.8 pd=432.2 ps=452.8 m=1
xnn inn inp sn sn sky130_fd_pr__nfet_01v8_lvt l=0.25 w=420 nf=42 ad=60.9 as=63.8 pd=432.2 ps=452.8 m=1

* source capacitance Cnc, trimmed with the filter
xcnc sp sn t0 t1 t2 t3 vss cnc0 cnc1 cnc2 cnc3 alabq_trimbank wu=13.23 nfix=8 wlsb=16

.ends alabq_ncap
