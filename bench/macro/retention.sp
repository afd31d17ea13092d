nencell macro: DC retention of the graded row with VARR swept
.include "run.spice"
* At the hold's tolerances a point of the sweep can fail to converge from the one before, and ngspice then
* starts it afresh and may land on the other state, so the sweep keeps the default abstol and reltol.
.option klu gmin=1e-16
.include "row.spice"
x1 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 in_wl_in in_pre_b in_clamp varr vdd 0 graded_row
vdd vdd 0 {vdd}
v_pre_b src_pre_b 0 {vdd}
r_pre_b src_pre_b in_pre_b 1k
v_clamp src_clamp 0 {vdd}
r_clamp src_clamp in_clamp 1k
* the hold: wordline off, clamps on, bitlines low through the write path
v_wl_in src_wl_in 0 0
r_wl_in src_wl_in in_wl_in 1k
v_write write 0 0
v_write_b write_b 0 0
r_write0 write bl0 1k
r_write1 write bl1 1k
r_write2 write bl2 1k
r_write3 write bl3 1k
r_write4 write bl4 1k
r_write5 write bl5 1k
r_write6 write bl6 1k
r_write7 write bl7 1k
r_write8 write bl8 1k
r_write9 write bl9 1k
r_write10 write bl10 1k
r_write11 write bl11 1k
r_write12 write bl12 1k
r_write13 write bl13 1k
r_write14 write bl14 1k
r_write15 write bl15 1k
r_write_b0 write_b blb0 1k
r_write_b1 write_b blb1 1k
r_write_b2 write_b blb2 1k
r_write_b3 write_b blb3 1k
r_write_b4 write_b blb4 1k
r_write_b5 write_b blb5 1k
r_write_b6 write_b blb6 1k
r_write_b7 write_b blb7 1k
r_write_b8 write_b blb8 1k
r_write_b9 write_b blb9 1k
r_write_b10 write_b blb10 1k
r_write_b11 write_b blb11 1k
r_write_b12 write_b blb12 1k
r_write_b13 write_b blb13 1k
r_write_b14 write_b blb14 1k
r_write_b15 write_b blb15 1k
vforce force 0 {vdd}
* VARR forced from 100 Ohm, the source of the cell_mc trials
rforce force varr 100
.nodeset v(x1.q_0_0)={q_start} v(x1.qb_0_0)={qb_start} v(x1.q_0_1)={q_start} v(x1.qb_0_1)={qb_start} v(x1.q_0_2)={q_start} v(x1.qb_0_2)={qb_start} v(x1.q_0_3)={q_start} v(x1.qb_0_3)={qb_start} v(x1.q_0_4)={q_start} v(x1.qb_0_4)={qb_start} v(x1.q_0_5)={q_start} v(x1.qb_0_5)={qb_start} v(x1.q_0_6)={q_start} v(x1.qb_0_6)={qb_start} v(x1.q_0_7)={q_start} v(x1.qb_0_7)={qb_start} v(x1.q_0_8)={q_start} v(x1.qb_0_8)={qb_start} v(x1.q_0_9)={q_start} v(x1.qb_0_9)={qb_start} v(x1.q_0_10)={q_start} v(x1.qb_0_10)={qb_start} v(x1.q_0_11)={q_start} v(x1.qb_0_11)={qb_start} v(x1.q_0_12)={q_start} v(x1.qb_0_12)={qb_start} v(x1.q_0_13)={q_start} v(x1.qb_0_13)={qb_start} v(x1.q_0_14)={q_start} v(x1.qb_0_14)={qb_start} v(x1.q_0_15)={q_start} v(x1.qb_0_15)={qb_start}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vforce $sweep_top 0 $sweep_step
wrdata retention.txt v(x1.q_0_0) v(x1.qb_0_0) v(x1.q_0_1) v(x1.qb_0_1) v(x1.q_0_2) v(x1.qb_0_2) v(x1.q_0_3) v(x1.qb_0_3) v(x1.q_0_4) v(x1.qb_0_4) v(x1.q_0_5) v(x1.qb_0_5) v(x1.q_0_6) v(x1.qb_0_6) v(x1.q_0_7) v(x1.qb_0_7) v(x1.q_0_8) v(x1.qb_0_8) v(x1.q_0_9) v(x1.qb_0_9) v(x1.q_0_10) v(x1.qb_0_10) v(x1.q_0_11) v(x1.qb_0_11) v(x1.q_0_12) v(x1.qb_0_12) v(x1.q_0_13) v(x1.qb_0_13) v(x1.q_0_14) v(x1.qb_0_14) v(x1.q_0_15) v(x1.qb_0_15)
print @m.x1.xr0c0.xpd_q.msky130_fd_pr__nfet_01v8[delvto]
print @m.x1.xr0c7.xpu_qb.msky130_fd_pr__pfet_01v8[delvto]
print @m.x1.xr0c15.xpg_q.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
