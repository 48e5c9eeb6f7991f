* alabq negative capacitance

.subckt alabq_ncap vdd vss inp inn ibp_nc t0 t1 t2 t3

* tail mirror reference
* 20 uA into one eighteenth of a tail
xnref ibp_nc ibp_nc vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=1

* tails, 360 uA each
* lvt in weak inversion, because the sources sit near 0.2 V at ss_cold
xtp sp ibp_nc vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=360 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391 m=1
xtn sn ibp_nc vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=360 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391 m=1

* cross-coupled pair, drains on the inputs
* gn near 7.5 mS at tt, under 4 gmd (8.3 mS). Its pole gn/2Cnc, near 110 MHz, lets the
* shunt capacitance rise towards f0, which steepens the roll-off.
* body to source in an isolated p-well, to keep the sources above the tails' Vdsat
xnp inp inn sp sp sky130_fd_pr__nfet_01v8_lvt l=0.25 w=540 nf=54 ad=78.3 as=81.2 pd=555.7 ps=576.2 m=1
xnn inn inp sn sn sky130_fd_pr__nfet_01v8_lvt l=0.25 w=540 nf=54 ad=78.3 as=81.2 pd=555.7 ps=576.2 m=1

* source capacitance Cnc, trimmed with the filter
* Twenty small fixed units, against four in the filter's banks, make Cnc change less with
* code than C' and Cin. The pair is then relatively strong at the low codes of the slow
* corners, which need it for attenuation at 600 MHz, and weaker at the high codes of the
* fast corners, where Q is highest.
* Cnc is two half banks in anti-parallel, so that sp and sn each carry half the lower
* plates. Each unit holds half the capacitance of the 10.19 um unit of a single bank
* (7.195 um, with its perimeter term), and each switch is half as wide, so the total Cnc
* and its trim law are those of one bank of 10.19 um units with 16 um switches.
xcncp sp sn t0 t1 t2 t3 vss cncp0 cncp1 cncp2 cncp3 alabq_trimbank wu=7.195 nfix=20 wlsb=8
xcncn sn sp t0 t1 t2 t3 vss cncn0 cncn1 cncn2 cncn3 alabq_trimbank wu=7.195 nfix=20 wlsb=8

.ends alabq_ncap
