* Row 0 of the array with the same cells first, so that its mismatch draws are those of the analog top
* typed out by bench/macro/netlists.py with the wire loads of cells/top/array.py (do not edit by hand)
.subckt graded_row bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_in pre_b clamp varr vdd vss
xr0c0 bl0 blb0 wl q_0_0 qb_0_0 varr vss bitcell
xr0c1 bl1 blb1 wl q_0_1 qb_0_1 varr vss bitcell
xr0c2 bl2 blb2 wl q_0_2 qb_0_2 varr vss bitcell
xr0c3 bl3 blb3 wl q_0_3 qb_0_3 varr vss bitcell
xr0c4 bl4 blb4 wl q_0_4 qb_0_4 varr vss bitcell
xr0c5 bl5 blb5 wl q_0_5 qb_0_5 varr vss bitcell
xr0c6 bl6 blb6 wl q_0_6 qb_0_6 varr vss bitcell
xr0c7 bl7 blb7 wl q_0_7 qb_0_7 varr vss bitcell
xr0c8 bl8 blb8 wl q_0_8 qb_0_8 varr vss bitcell
xr0c9 bl9 blb9 wl q_0_9 qb_0_9 varr vss bitcell
xr0c10 bl10 blb10 wl q_0_10 qb_0_10 varr vss bitcell
xr0c11 bl11 blb11 wl q_0_11 qb_0_11 varr vss bitcell
xr0c12 bl12 blb12 wl q_0_12 qb_0_12 varr vss bitcell
xr0c13 bl13 blb13 wl q_0_13 qb_0_13 varr vss bitcell
xr0c14 bl14 blb14 wl q_0_14 qb_0_14 varr vss bitcell
xr0c15 bl15 blb15 wl q_0_15 qb_0_15 varr vss bitcell
xpre0 bl0 blb0 pre_b clamp vdd vss precharge
xpre1 bl1 blb1 pre_b clamp vdd vss precharge
xpre2 bl2 blb2 pre_b clamp vdd vss precharge
xpre3 bl3 blb3 pre_b clamp vdd vss precharge
xpre4 bl4 blb4 pre_b clamp vdd vss precharge
xpre5 bl5 blb5 pre_b clamp vdd vss precharge
xpre6 bl6 blb6 pre_b clamp vdd vss precharge
xpre7 bl7 blb7 pre_b clamp vdd vss precharge
xpre8 bl8 blb8 pre_b clamp vdd vss precharge
xpre9 bl9 blb9 pre_b clamp vdd vss precharge
xpre10 bl10 blb10 pre_b clamp vdd vss precharge
xpre11 bl11 blb11 pre_b clamp vdd vss precharge
xpre12 bl12 blb12 pre_b clamp vdd vss precharge
xpre13 bl13 blb13 pre_b clamp vdd vss precharge
xpre14 bl14 blb14 pre_b clamp vdd vss precharge
xpre15 bl15 blb15 pre_b clamp vdd vss precharge
xwl wl_in wl vdd vss wl_driver
cw_bl0 bl0 vss 6.4f
cw_blb0 blb0 vss 6.4f
cw_bl1 bl1 vss 6.4f
cw_blb1 blb1 vss 6.4f
cw_bl2 bl2 vss 6.4f
cw_blb2 blb2 vss 6.4f
cw_bl3 bl3 vss 6.4f
cw_blb3 blb3 vss 6.4f
cw_bl4 bl4 vss 6.4f
cw_blb4 blb4 vss 6.4f
cw_bl5 bl5 vss 6.4f
cw_blb5 blb5 vss 6.4f
cw_bl6 bl6 vss 6.4f
cw_blb6 blb6 vss 6.4f
cw_bl7 bl7 vss 6.4f
cw_blb7 blb7 vss 6.4f
cw_bl8 bl8 vss 6.4f
cw_blb8 blb8 vss 6.4f
cw_bl9 bl9 vss 6.4f
cw_blb9 blb9 vss 6.4f
cw_bl10 bl10 vss 6.4f
cw_blb10 blb10 vss 6.4f
cw_bl11 bl11 vss 6.4f
cw_blb11 blb11 vss 6.4f
cw_bl12 bl12 vss 6.4f
cw_blb12 blb12 vss 6.4f
cw_bl13 bl13 vss 6.4f
cw_blb13 blb13 vss 6.4f
cw_bl14 bl14 vss 6.4f
cw_blb14 blb14 vss 6.4f
cw_bl15 bl15 vss 6.4f
cw_blb15 blb15 vss 6.4f
cw_wl wl vss 9.6f
.ends graded_row
