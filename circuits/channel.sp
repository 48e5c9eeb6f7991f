* alabq channel

.subckt alabq_calpath vdd vss clk rst_n cal_done trim0 trim1 trim2 trim3 ibn_bq ibp_nc ibp_cmo ibp_cmi vicm
xbias vdd vss cal_en bias_ok ibn_bq ibp_nc ibp_cmo ibp_cmi ibp_rep vicm vstp vstn vrefn alabq_bias
xrep vdd vss ibp_rep vstp vstn vrefn cal_en rep_rst rep_int rep_chop trim0 trim1 trim2 trim3 repp repn alabq_replica
xcmp vdd vss repp repn cmp_clk cmp alabq_comparator
xsar vdd vss clk rst_n bias_ok cmp trim0 trim1 trim2 trim3 cal_en rep_rst rep_int rep_chop cmp_clk cal_done alabq_sar

* estimated wire loads: logic to replica and comparator
cwrr rep_rst vss 15f
cwri rep_int vss 15f
cwrc rep_chop vss 15f
cwcc cmp_clk vss 15f
cwcm cmp vss 10f
.ends alabq_calpath

.subckt alabq_channel vdd vss inp inn outp outn vocm clk rst_n cal_done
xcal vdd vss clk rst_n cal_done trim0 trim1 trim2 trim3 ibn_bq ibp_nc ibp_cmo ibp_cmi vicm alabq_calpath
xf vdd vss inp inn outp outn vocm vicm trim0 trim1 trim2 trim3 ibn_bq ibp_nc ibp_cmo ibp_cmi alabq_filter

* estimated wire loads: trim and bias lines across to the filter
cwt0 trim0 vss 60f
cwt1 trim1 vss 60f
cwt2 trim2 vss 60f
cwt3 trim3 vss 60f
cwbq ibn_bq vss 40f
cwnc ibp_nc vss 40f
cwco ibp_cmo vss 40f
cwci ibp_cmi vss 40f
cwic vicm vss 40f
.ends alabq_channel
