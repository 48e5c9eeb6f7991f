* alabq filter

.subckt alabq_filter vdd vss inp inn outp outn vocm vicm t0 t1 t2 t3 ibn_bq ibp_nc ibp_cmo ibp_cmi
xbq vdd vss inp inn outp outn vgo vgi ibn_bq t0 t1 t2 t3 alabq_biquad
xnc vdd vss inp inn ibp_nc t0 t1 t2 t3 alabq_ncap
xcmo vdd vss outp outn vocm vgo ibp_cmo alabq_cmfb
xcmi vdd vss inp inn vicm vgi ibp_cmi alabq_cmfb_in

* estimated wire loads between blocks
cwip inp vss 30f
cwin inn vss 30f
cwop outp vss 30f
cwon outn vss 30f
.ends alabq_filter
