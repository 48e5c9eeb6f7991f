* alabq trim bank

.subckt alabq_trimbank top bot t0 t1 t2 t3 vss x0 x1 x2 x3 wu=12.5 nfix=8 wlsb=14
* Every capacitor is a copy of one square MIM unit of side wu (um), so the bank
* draws as an array: nfix fixed units plus 1, 2, 4 and 8 switched ones. The
* lower plates x0 to x3 are ports only so that a schematic user can load them.

* fixed units
xcf top bot sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} m={nfix}

* switched units, upper plate on top
xc0 top x0 sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} m=1
xc1 top x1 sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} m=2
xc2 top x2 sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} m=4
xc3 top x3 sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu} m=8

* switches on the lower plate
* wlsb is set so that each unit's Ron C stays near 30 ps at 1.05 V gate drive, so the bank adds
* little loss at 600 MHz. Narrower switches lost attenuation, and wider ones loaded the
* gate node through their junctions. Width scales with the bit weight.
xs0 x0 t0 bot vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={wlsb} nf=1 ad={0.29*wlsb} as={0.29*wlsb} pd={2*wlsb+0.58} ps={2*wlsb+0.58} nrd={0.29/wlsb} nrs={0.29/wlsb} m=1
xs1 x1 t1 bot vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={2*wlsb} nf=2 ad={0.29*wlsb} as={0.58*wlsb} pd={wlsb+0.58} ps={2*wlsb+1.16} nrd={0.29/wlsb} nrs={0.29/wlsb} m=1
xs2 x2 t2 bot vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={4*wlsb} nf=4 ad={0.58*wlsb} as={0.87*wlsb} pd={2*wlsb+1.16} ps={3*wlsb+1.74} nrd={0.29/wlsb} nrs={0.29/wlsb} m=1
xs3 x3 t3 bot vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={8*wlsb} nf=8 ad={1.16*wlsb} as={1.45*wlsb} pd={4*wlsb+2.32} ps={5*wlsb+2.9} nrd={0.29/wlsb} nrs={0.29/wlsb} m=1
.ends alabq_trimbank
