nencell macro: power-up of the graded row with VARR forced
.include "run.spice"
* the staircase's tolerances and integration, because the power-up leaves cells near balance too
.option klu gmin=1e-16 abstol=1e-16 reltol=1e-4 method=gear
.include "row.spice"
x1 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 in_wl_in in_pre_b in_clamp varr vdd 0 graded_row
vdd vdd 0 {vdd}
v_pre_b src_pre_b 0 {vdd}
r_pre_b src_pre_b in_pre_b 1k
v_clamp src_clamp 0 {vdd}
r_clamp src_clamp in_clamp 1k
v_wl_in src_wl_in 0 pwl(0 {vdd} {clear_end} {vdd} {wordline_fall} 0)
r_wl_in src_wl_in in_wl_in 1k
* VARR as the regulator follows the DAC on the 20 MHz clock, then the bypass
.include "varr.spice"
* VARR forced from 100 Ohm, the source of the cell_mc trials
rforce force varr 100
* breakpoints every 1 ns after the bypass closes
.include "fine.spice"
rfine fine 0 1meg
.control
set num_threads=1
tran 10n $sample_time 0 $step_limit
meas tran pu0 find v(x1.q_0_0) at=$sample_time
meas tran pu1 find v(x1.q_0_1) at=$sample_time
meas tran pu2 find v(x1.q_0_2) at=$sample_time
meas tran pu3 find v(x1.q_0_3) at=$sample_time
meas tran pu4 find v(x1.q_0_4) at=$sample_time
meas tran pu5 find v(x1.q_0_5) at=$sample_time
meas tran pu6 find v(x1.q_0_6) at=$sample_time
meas tran pu7 find v(x1.q_0_7) at=$sample_time
meas tran pu8 find v(x1.q_0_8) at=$sample_time
meas tran pu9 find v(x1.q_0_9) at=$sample_time
meas tran pu10 find v(x1.q_0_10) at=$sample_time
meas tran pu11 find v(x1.q_0_11) at=$sample_time
meas tran pu12 find v(x1.q_0_12) at=$sample_time
meas tran pu13 find v(x1.q_0_13) at=$sample_time
meas tran pu14 find v(x1.q_0_14) at=$sample_time
meas tran pu15 find v(x1.q_0_15) at=$sample_time
print @m.x1.xr0c0.xpd_q.msky130_fd_pr__nfet_01v8[delvto]
print @m.x1.xr0c7.xpu_qb.msky130_fd_pr__pfet_01v8[delvto]
print @m.x1.xr0c15.xpg_q.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
