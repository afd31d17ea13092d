* regulator accuracy over codes 63 down to 10
.include ../cells/top/array.spice
.option klu

.param tstart=6u t1=16u step=2.5u tr=5n

* supplies and references
vdd vdd 0 {vdd}
vvref vref_s 0 {vref}
rvref vref_s vref 100
iibias vdd ibias {ibias}

* code counts down from 63 by one every step after t1, so each bit is a square wave
vc0 c0_s 0 pulse({vdd} 0 {t1} {tr} {tr} {step-tr} {2*step})
vc1 c1_s 0 pulse({vdd} 0 {t1+step} {tr} {tr} {2*step-tr} {4*step})
vc2 c2_s 0 pulse({vdd} 0 {t1+3*step} {tr} {tr} {4*step-tr} {8*step})
vc3 c3_s 0 pulse({vdd} 0 {t1+7*step} {tr} {tr} {8*step-tr} {16*step})
vc4 c4_s 0 pulse({vdd} 0 {t1+15*step} {tr} {tr} {16*step-tr} {32*step})
vc5 c5_s 0 pulse({vdd} 0 {t1+31*step} {tr} {tr} {32*step-tr} {64*step})
rc0 c0_s c0 1k
rc1 c1_s c1 1k
rc2 c2_s c2 1k
rc3 c3_s c3 1k
rc4 c4_s c4 1k
rc5 c5_s c5 1k

* parked at code 63 with VARR at VDD, then regulating from tstart on
ven en_s 0 {vdd}
ren en_s en 1k
vbyp byp_s 0 pwl(0 0 {tstart} 0 {tstart+tr} {vdd})
rbyp byp_s byp_b 1k
vbleed bleed_s 0 pwl(0 0 {tstart} 0 {tstart+tr} {vdd})
rbleed bleed_s bleed_en 1k
vpark park_s 0 pwl(0 {vdd} {tstart} {vdd} {tstart+tr} 0)
rpark park_s park 1k

* DAC and regulator
xdac vref en c0 c1 c2 c3 c4 c5 vdac vdd 0 dac
xreg vdac varr vsense ibias en byp_b bleed_en park vdd 0 regulator
cvdac vdac 0 5f

* force and sense lines to the array, metal 3
rforce varr varr_array 2
cforce varr 0 20f
rsense vsense_array vsense 20

* array with its bitlines clamped and wordlines low, as in a hold
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 varr_array vsense_array 0 array

* clamps and wordline drivers of the hold
xpre0 bl0 blb0 pre_b clamp vdd 0 precharge
xpre1 bl1 blb1 pre_b clamp vdd 0 precharge
xpre2 bl2 blb2 pre_b clamp vdd 0 precharge
xpre3 bl3 blb3 pre_b clamp vdd 0 precharge
xpre4 bl4 blb4 pre_b clamp vdd 0 precharge
xpre5 bl5 blb5 pre_b clamp vdd 0 precharge
xpre6 bl6 blb6 pre_b clamp vdd 0 precharge
xpre7 bl7 blb7 pre_b clamp vdd 0 precharge
xpre8 bl8 blb8 pre_b clamp vdd 0 precharge
xpre9 bl9 blb9 pre_b clamp vdd 0 precharge
xpre10 bl10 blb10 pre_b clamp vdd 0 precharge
xpre11 bl11 blb11 pre_b clamp vdd 0 precharge
xpre12 bl12 blb12 pre_b clamp vdd 0 precharge
xpre13 bl13 blb13 pre_b clamp vdd 0 precharge
xpre14 bl14 blb14 pre_b clamp vdd 0 precharge
xpre15 bl15 blb15 pre_b clamp vdd 0 precharge
vpre pre_s 0 {vdd}
rpre pre_s pre_b 1k
vclamp clamp_s 0 {vdd}
rclamp clamp_s clamp 1k
xwl0 wl_off wl0 vdd 0 wl_driver
xwl1 wl_off wl1 vdd 0 wl_driver
xwl2 wl_off wl2 vdd 0 wl_driver
xwl3 wl_off wl3 vdd 0 wl_driver
xwl4 wl_off wl4 vdd 0 wl_driver
xwl5 wl_off wl5 vdd 0 wl_driver
xwl6 wl_off wl6 vdd 0 wl_driver
xwl7 wl_off wl7 vdd 0 wl_driver
xwl8 wl_off wl8 vdd 0 wl_driver
xwl9 wl_off wl9 vdd 0 wl_driver
xwl10 wl_off wl10 vdd 0 wl_driver
xwl11 wl_off wl11 vdd 0 wl_driver
xwl12 wl_off wl12 vdd 0 wl_driver
xwl13 wl_off wl13 vdd 0 wl_driver
xwl14 wl_off wl14 vdd 0 wl_driver
xwl15 wl_off wl15 vdd 0 wl_driver
vwl wl_s 0 0
rwl wl_s wl_off 1k

* The array is written at VDD and VARR then steps down through the codes, as in grading. A DC
* operating point at each code costs minutes here, because Newton stalls wherever a cell's state
* folds near its retention voltage, so we read each code at the end of a 2.5 us step instead.
* Steps of up to 500 ns and 5 ns code edges read the same figures as 50 ns steps and 200 ps edges
* within half of reltol x VARR, at well under half the CPU. The first code gets 10 us, since it
* starts from VARR at VDD, and halving the 2.5 us step moved code 10 at ss by 0.28 mV.
.ic v(xarr.q_0_0)={vdd} v(xarr.qb_0_0)={0} v(xarr.q_0_1)={0} v(xarr.qb_0_1)={vdd} v(xarr.q_0_2)={vdd} v(xarr.qb_0_2)={0} v(xarr.q_0_3)={0} v(xarr.qb_0_3)={vdd} v(xarr.q_0_4)={vdd} v(xarr.qb_0_4)={0} v(xarr.q_0_5)={0} v(xarr.qb_0_5)={vdd} v(xarr.q_0_6)={vdd} v(xarr.qb_0_6)={0} v(xarr.q_0_7)={0} v(xarr.qb_0_7)={vdd} v(xarr.q_0_8)={vdd} v(xarr.qb_0_8)={0} v(xarr.q_0_9)={0} v(xarr.qb_0_9)={vdd} v(xarr.q_0_10)={vdd} v(xarr.qb_0_10)={0} v(xarr.q_0_11)={0} v(xarr.qb_0_11)={vdd} v(xarr.q_0_12)={vdd} v(xarr.qb_0_12)={0} v(xarr.q_0_13)={0} v(xarr.qb_0_13)={vdd} v(xarr.q_0_14)={vdd} v(xarr.qb_0_14)={0} v(xarr.q_0_15)={0} v(xarr.qb_0_15)={vdd}
.ic v(xarr.q_1_0)={0} v(xarr.qb_1_0)={vdd} v(xarr.q_1_1)={vdd} v(xarr.qb_1_1)={0} v(xarr.q_1_2)={0} v(xarr.qb_1_2)={vdd} v(xarr.q_1_3)={vdd} v(xarr.qb_1_3)={0} v(xarr.q_1_4)={0} v(xarr.qb_1_4)={vdd} v(xarr.q_1_5)={vdd} v(xarr.qb_1_5)={0} v(xarr.q_1_6)={0} v(xarr.qb_1_6)={vdd} v(xarr.q_1_7)={vdd} v(xarr.qb_1_7)={0} v(xarr.q_1_8)={0} v(xarr.qb_1_8)={vdd} v(xarr.q_1_9)={vdd} v(xarr.qb_1_9)={0} v(xarr.q_1_10)={0} v(xarr.qb_1_10)={vdd} v(xarr.q_1_11)={vdd} v(xarr.qb_1_11)={0} v(xarr.q_1_12)={0} v(xarr.qb_1_12)={vdd} v(xarr.q_1_13)={vdd} v(xarr.qb_1_13)={0} v(xarr.q_1_14)={0} v(xarr.qb_1_14)={vdd} v(xarr.q_1_15)={vdd} v(xarr.qb_1_15)={0}
.ic v(xarr.q_2_0)={vdd} v(xarr.qb_2_0)={0} v(xarr.q_2_1)={0} v(xarr.qb_2_1)={vdd} v(xarr.q_2_2)={vdd} v(xarr.qb_2_2)={0} v(xarr.q_2_3)={0} v(xarr.qb_2_3)={vdd} v(xarr.q_2_4)={vdd} v(xarr.qb_2_4)={0} v(xarr.q_2_5)={0} v(xarr.qb_2_5)={vdd} v(xarr.q_2_6)={vdd} v(xarr.qb_2_6)={0} v(xarr.q_2_7)={0} v(xarr.qb_2_7)={vdd} v(xarr.q_2_8)={vdd} v(xarr.qb_2_8)={0} v(xarr.q_2_9)={0} v(xarr.qb_2_9)={vdd} v(xarr.q_2_10)={vdd} v(xarr.qb_2_10)={0} v(xarr.q_2_11)={0} v(xarr.qb_2_11)={vdd} v(xarr.q_2_12)={vdd} v(xarr.qb_2_12)={0} v(xarr.q_2_13)={0} v(xarr.qb_2_13)={vdd} v(xarr.q_2_14)={vdd} v(xarr.qb_2_14)={0} v(xarr.q_2_15)={0} v(xarr.qb_2_15)={vdd}
.ic v(xarr.q_3_0)={0} v(xarr.qb_3_0)={vdd} v(xarr.q_3_1)={vdd} v(xarr.qb_3_1)={0} v(xarr.q_3_2)={0} v(xarr.qb_3_2)={vdd} v(xarr.q_3_3)={vdd} v(xarr.qb_3_3)={0} v(xarr.q_3_4)={0} v(xarr.qb_3_4)={vdd} v(xarr.q_3_5)={vdd} v(xarr.qb_3_5)={0} v(xarr.q_3_6)={0} v(xarr.qb_3_6)={vdd} v(xarr.q_3_7)={vdd} v(xarr.qb_3_7)={0} v(xarr.q_3_8)={0} v(xarr.qb_3_8)={vdd} v(xarr.q_3_9)={vdd} v(xarr.qb_3_9)={0} v(xarr.q_3_10)={0} v(xarr.qb_3_10)={vdd} v(xarr.q_3_11)={vdd} v(xarr.qb_3_11)={0} v(xarr.q_3_12)={0} v(xarr.qb_3_12)={vdd} v(xarr.q_3_13)={vdd} v(xarr.qb_3_13)={0} v(xarr.q_3_14)={0} v(xarr.qb_3_14)={vdd} v(xarr.q_3_15)={vdd} v(xarr.qb_3_15)={0}
.ic v(xarr.q_4_0)={vdd} v(xarr.qb_4_0)={0} v(xarr.q_4_1)={0} v(xarr.qb_4_1)={vdd} v(xarr.q_4_2)={vdd} v(xarr.qb_4_2)={0} v(xarr.q_4_3)={0} v(xarr.qb_4_3)={vdd} v(xarr.q_4_4)={vdd} v(xarr.qb_4_4)={0} v(xarr.q_4_5)={0} v(xarr.qb_4_5)={vdd} v(xarr.q_4_6)={vdd} v(xarr.qb_4_6)={0} v(xarr.q_4_7)={0} v(xarr.qb_4_7)={vdd} v(xarr.q_4_8)={vdd} v(xarr.qb_4_8)={0} v(xarr.q_4_9)={0} v(xarr.qb_4_9)={vdd} v(xarr.q_4_10)={vdd} v(xarr.qb_4_10)={0} v(xarr.q_4_11)={0} v(xarr.qb_4_11)={vdd} v(xarr.q_4_12)={vdd} v(xarr.qb_4_12)={0} v(xarr.q_4_13)={0} v(xarr.qb_4_13)={vdd} v(xarr.q_4_14)={vdd} v(xarr.qb_4_14)={0} v(xarr.q_4_15)={0} v(xarr.qb_4_15)={vdd}
.ic v(xarr.q_5_0)={0} v(xarr.qb_5_0)={vdd} v(xarr.q_5_1)={vdd} v(xarr.qb_5_1)={0} v(xarr.q_5_2)={0} v(xarr.qb_5_2)={vdd} v(xarr.q_5_3)={vdd} v(xarr.qb_5_3)={0} v(xarr.q_5_4)={0} v(xarr.qb_5_4)={vdd} v(xarr.q_5_5)={vdd} v(xarr.qb_5_5)={0} v(xarr.q_5_6)={0} v(xarr.qb_5_6)={vdd} v(xarr.q_5_7)={vdd} v(xarr.qb_5_7)={0} v(xarr.q_5_8)={0} v(xarr.qb_5_8)={vdd} v(xarr.q_5_9)={vdd} v(xarr.qb_5_9)={0} v(xarr.q_5_10)={0} v(xarr.qb_5_10)={vdd} v(xarr.q_5_11)={vdd} v(xarr.qb_5_11)={0} v(xarr.q_5_12)={0} v(xarr.qb_5_12)={vdd} v(xarr.q_5_13)={vdd} v(xarr.qb_5_13)={0} v(xarr.q_5_14)={0} v(xarr.qb_5_14)={vdd} v(xarr.q_5_15)={vdd} v(xarr.qb_5_15)={0}
.ic v(xarr.q_6_0)={vdd} v(xarr.qb_6_0)={0} v(xarr.q_6_1)={0} v(xarr.qb_6_1)={vdd} v(xarr.q_6_2)={vdd} v(xarr.qb_6_2)={0} v(xarr.q_6_3)={0} v(xarr.qb_6_3)={vdd} v(xarr.q_6_4)={vdd} v(xarr.qb_6_4)={0} v(xarr.q_6_5)={0} v(xarr.qb_6_5)={vdd} v(xarr.q_6_6)={vdd} v(xarr.qb_6_6)={0} v(xarr.q_6_7)={0} v(xarr.qb_6_7)={vdd} v(xarr.q_6_8)={vdd} v(xarr.qb_6_8)={0} v(xarr.q_6_9)={0} v(xarr.qb_6_9)={vdd} v(xarr.q_6_10)={vdd} v(xarr.qb_6_10)={0} v(xarr.q_6_11)={0} v(xarr.qb_6_11)={vdd} v(xarr.q_6_12)={vdd} v(xarr.qb_6_12)={0} v(xarr.q_6_13)={0} v(xarr.qb_6_13)={vdd} v(xarr.q_6_14)={vdd} v(xarr.qb_6_14)={0} v(xarr.q_6_15)={0} v(xarr.qb_6_15)={vdd}
.ic v(xarr.q_7_0)={0} v(xarr.qb_7_0)={vdd} v(xarr.q_7_1)={vdd} v(xarr.qb_7_1)={0} v(xarr.q_7_2)={0} v(xarr.qb_7_2)={vdd} v(xarr.q_7_3)={vdd} v(xarr.qb_7_3)={0} v(xarr.q_7_4)={0} v(xarr.qb_7_4)={vdd} v(xarr.q_7_5)={vdd} v(xarr.qb_7_5)={0} v(xarr.q_7_6)={0} v(xarr.qb_7_6)={vdd} v(xarr.q_7_7)={vdd} v(xarr.qb_7_7)={0} v(xarr.q_7_8)={0} v(xarr.qb_7_8)={vdd} v(xarr.q_7_9)={vdd} v(xarr.qb_7_9)={0} v(xarr.q_7_10)={0} v(xarr.qb_7_10)={vdd} v(xarr.q_7_11)={vdd} v(xarr.qb_7_11)={0} v(xarr.q_7_12)={0} v(xarr.qb_7_12)={vdd} v(xarr.q_7_13)={vdd} v(xarr.qb_7_13)={0} v(xarr.q_7_14)={0} v(xarr.qb_7_14)={vdd} v(xarr.q_7_15)={vdd} v(xarr.qb_7_15)={0}
.ic v(xarr.q_8_0)={vdd} v(xarr.qb_8_0)={0} v(xarr.q_8_1)={0} v(xarr.qb_8_1)={vdd} v(xarr.q_8_2)={vdd} v(xarr.qb_8_2)={0} v(xarr.q_8_3)={0} v(xarr.qb_8_3)={vdd} v(xarr.q_8_4)={vdd} v(xarr.qb_8_4)={0} v(xarr.q_8_5)={0} v(xarr.qb_8_5)={vdd} v(xarr.q_8_6)={vdd} v(xarr.qb_8_6)={0} v(xarr.q_8_7)={0} v(xarr.qb_8_7)={vdd} v(xarr.q_8_8)={vdd} v(xarr.qb_8_8)={0} v(xarr.q_8_9)={0} v(xarr.qb_8_9)={vdd} v(xarr.q_8_10)={vdd} v(xarr.qb_8_10)={0} v(xarr.q_8_11)={0} v(xarr.qb_8_11)={vdd} v(xarr.q_8_12)={vdd} v(xarr.qb_8_12)={0} v(xarr.q_8_13)={0} v(xarr.qb_8_13)={vdd} v(xarr.q_8_14)={vdd} v(xarr.qb_8_14)={0} v(xarr.q_8_15)={0} v(xarr.qb_8_15)={vdd}
.ic v(xarr.q_9_0)={0} v(xarr.qb_9_0)={vdd} v(xarr.q_9_1)={vdd} v(xarr.qb_9_1)={0} v(xarr.q_9_2)={0} v(xarr.qb_9_2)={vdd} v(xarr.q_9_3)={vdd} v(xarr.qb_9_3)={0} v(xarr.q_9_4)={0} v(xarr.qb_9_4)={vdd} v(xarr.q_9_5)={vdd} v(xarr.qb_9_5)={0} v(xarr.q_9_6)={0} v(xarr.qb_9_6)={vdd} v(xarr.q_9_7)={vdd} v(xarr.qb_9_7)={0} v(xarr.q_9_8)={0} v(xarr.qb_9_8)={vdd} v(xarr.q_9_9)={vdd} v(xarr.qb_9_9)={0} v(xarr.q_9_10)={0} v(xarr.qb_9_10)={vdd} v(xarr.q_9_11)={vdd} v(xarr.qb_9_11)={0} v(xarr.q_9_12)={0} v(xarr.qb_9_12)={vdd} v(xarr.q_9_13)={vdd} v(xarr.qb_9_13)={0} v(xarr.q_9_14)={0} v(xarr.qb_9_14)={vdd} v(xarr.q_9_15)={vdd} v(xarr.qb_9_15)={0}
.ic v(xarr.q_10_0)={vdd} v(xarr.qb_10_0)={0} v(xarr.q_10_1)={0} v(xarr.qb_10_1)={vdd} v(xarr.q_10_2)={vdd} v(xarr.qb_10_2)={0} v(xarr.q_10_3)={0} v(xarr.qb_10_3)={vdd} v(xarr.q_10_4)={vdd} v(xarr.qb_10_4)={0} v(xarr.q_10_5)={0} v(xarr.qb_10_5)={vdd} v(xarr.q_10_6)={vdd} v(xarr.qb_10_6)={0} v(xarr.q_10_7)={0} v(xarr.qb_10_7)={vdd} v(xarr.q_10_8)={vdd} v(xarr.qb_10_8)={0} v(xarr.q_10_9)={0} v(xarr.qb_10_9)={vdd} v(xarr.q_10_10)={vdd} v(xarr.qb_10_10)={0} v(xarr.q_10_11)={0} v(xarr.qb_10_11)={vdd} v(xarr.q_10_12)={vdd} v(xarr.qb_10_12)={0} v(xarr.q_10_13)={0} v(xarr.qb_10_13)={vdd} v(xarr.q_10_14)={vdd} v(xarr.qb_10_14)={0} v(xarr.q_10_15)={0} v(xarr.qb_10_15)={vdd}
.ic v(xarr.q_11_0)={0} v(xarr.qb_11_0)={vdd} v(xarr.q_11_1)={vdd} v(xarr.qb_11_1)={0} v(xarr.q_11_2)={0} v(xarr.qb_11_2)={vdd} v(xarr.q_11_3)={vdd} v(xarr.qb_11_3)={0} v(xarr.q_11_4)={0} v(xarr.qb_11_4)={vdd} v(xarr.q_11_5)={vdd} v(xarr.qb_11_5)={0} v(xarr.q_11_6)={0} v(xarr.qb_11_6)={vdd} v(xarr.q_11_7)={vdd} v(xarr.qb_11_7)={0} v(xarr.q_11_8)={0} v(xarr.qb_11_8)={vdd} v(xarr.q_11_9)={vdd} v(xarr.qb_11_9)={0} v(xarr.q_11_10)={0} v(xarr.qb_11_10)={vdd} v(xarr.q_11_11)={vdd} v(xarr.qb_11_11)={0} v(xarr.q_11_12)={0} v(xarr.qb_11_12)={vdd} v(xarr.q_11_13)={vdd} v(xarr.qb_11_13)={0} v(xarr.q_11_14)={0} v(xarr.qb_11_14)={vdd} v(xarr.q_11_15)={vdd} v(xarr.qb_11_15)={0}
.ic v(xarr.q_12_0)={vdd} v(xarr.qb_12_0)={0} v(xarr.q_12_1)={0} v(xarr.qb_12_1)={vdd} v(xarr.q_12_2)={vdd} v(xarr.qb_12_2)={0} v(xarr.q_12_3)={0} v(xarr.qb_12_3)={vdd} v(xarr.q_12_4)={vdd} v(xarr.qb_12_4)={0} v(xarr.q_12_5)={0} v(xarr.qb_12_5)={vdd} v(xarr.q_12_6)={vdd} v(xarr.qb_12_6)={0} v(xarr.q_12_7)={0} v(xarr.qb_12_7)={vdd} v(xarr.q_12_8)={vdd} v(xarr.qb_12_8)={0} v(xarr.q_12_9)={0} v(xarr.qb_12_9)={vdd} v(xarr.q_12_10)={vdd} v(xarr.qb_12_10)={0} v(xarr.q_12_11)={0} v(xarr.qb_12_11)={vdd} v(xarr.q_12_12)={vdd} v(xarr.qb_12_12)={0} v(xarr.q_12_13)={0} v(xarr.qb_12_13)={vdd} v(xarr.q_12_14)={vdd} v(xarr.qb_12_14)={0} v(xarr.q_12_15)={0} v(xarr.qb_12_15)={vdd}
.ic v(xarr.q_13_0)={0} v(xarr.qb_13_0)={vdd} v(xarr.q_13_1)={vdd} v(xarr.qb_13_1)={0} v(xarr.q_13_2)={0} v(xarr.qb_13_2)={vdd} v(xarr.q_13_3)={vdd} v(xarr.qb_13_3)={0} v(xarr.q_13_4)={0} v(xarr.qb_13_4)={vdd} v(xarr.q_13_5)={vdd} v(xarr.qb_13_5)={0} v(xarr.q_13_6)={0} v(xarr.qb_13_6)={vdd} v(xarr.q_13_7)={vdd} v(xarr.qb_13_7)={0} v(xarr.q_13_8)={0} v(xarr.qb_13_8)={vdd} v(xarr.q_13_9)={vdd} v(xarr.qb_13_9)={0} v(xarr.q_13_10)={0} v(xarr.qb_13_10)={vdd} v(xarr.q_13_11)={vdd} v(xarr.qb_13_11)={0} v(xarr.q_13_12)={0} v(xarr.qb_13_12)={vdd} v(xarr.q_13_13)={vdd} v(xarr.qb_13_13)={0} v(xarr.q_13_14)={0} v(xarr.qb_13_14)={vdd} v(xarr.q_13_15)={vdd} v(xarr.qb_13_15)={0}
.ic v(xarr.q_14_0)={vdd} v(xarr.qb_14_0)={0} v(xarr.q_14_1)={0} v(xarr.qb_14_1)={vdd} v(xarr.q_14_2)={vdd} v(xarr.qb_14_2)={0} v(xarr.q_14_3)={0} v(xarr.qb_14_3)={vdd} v(xarr.q_14_4)={vdd} v(xarr.qb_14_4)={0} v(xarr.q_14_5)={0} v(xarr.qb_14_5)={vdd} v(xarr.q_14_6)={vdd} v(xarr.qb_14_6)={0} v(xarr.q_14_7)={0} v(xarr.qb_14_7)={vdd} v(xarr.q_14_8)={vdd} v(xarr.qb_14_8)={0} v(xarr.q_14_9)={0} v(xarr.qb_14_9)={vdd} v(xarr.q_14_10)={vdd} v(xarr.qb_14_10)={0} v(xarr.q_14_11)={0} v(xarr.qb_14_11)={vdd} v(xarr.q_14_12)={vdd} v(xarr.qb_14_12)={0} v(xarr.q_14_13)={0} v(xarr.qb_14_13)={vdd} v(xarr.q_14_14)={vdd} v(xarr.qb_14_14)={0} v(xarr.q_14_15)={0} v(xarr.qb_14_15)={vdd}
.ic v(xarr.q_15_0)={0} v(xarr.qb_15_0)={vdd} v(xarr.q_15_1)={vdd} v(xarr.qb_15_1)={0} v(xarr.q_15_2)={0} v(xarr.qb_15_2)={vdd} v(xarr.q_15_3)={vdd} v(xarr.qb_15_3)={0} v(xarr.q_15_4)={0} v(xarr.qb_15_4)={vdd} v(xarr.q_15_5)={vdd} v(xarr.qb_15_5)={0} v(xarr.q_15_6)={0} v(xarr.qb_15_6)={vdd} v(xarr.q_15_7)={vdd} v(xarr.qb_15_7)={0} v(xarr.q_15_8)={0} v(xarr.qb_15_8)={vdd} v(xarr.q_15_9)={vdd} v(xarr.qb_15_9)={0} v(xarr.q_15_10)={0} v(xarr.qb_15_10)={vdd} v(xarr.q_15_11)={vdd} v(xarr.qb_15_11)={0} v(xarr.q_15_12)={0} v(xarr.qb_15_12)={vdd} v(xarr.q_15_13)={vdd} v(xarr.qb_15_13)={0} v(xarr.q_15_14)={0} v(xarr.qb_15_14)={vdd} v(xarr.q_15_15)={vdd} v(xarr.qb_15_15)={0}


.control
set num_threads=1
save v(vsense_array) v(vdd) v(xreg.tail)
tran 2n 148.5u 0 500n uic

let index = 0
while index lt 54
  let code = 63 - index
  let sample_time = 16u + index*2.5u - 10n
  meas tran varr_code find v(vsense_array) at=$&sample_time
  let error_mv = (varr_code - code*6.25m)*1e3
  echo "code $&code"
  echo "error_mv = $&error_mv"
  if index eq 0
    meas tran tail_at_63 find v(xreg.tail) at=$&sample_time
    meas tran vdd_at_63 find v(vdd) at=$&sample_time
    let tail_vsd_mv = (vdd_at_63 - tail_at_63)*1e3
    echo "tail_vsd_mv = $&tail_vsd_mv"
  end
  let index = index + 1
end
rusage time
.endc
.end
