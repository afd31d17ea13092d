nencell macro: whole macro with the sequencer in co-simulation
.include "run.spice"
* The tolerances of the characterisation's hold. The macro deck also skips the evaluation of a device whose
* voltages moved less than them (bypass): every record of both ss samples was the same with and without it, and
* it saves about a sixth of the run (Bench times). At ngspice's default tolerances it changed records, so it goes
* only with these. It keeps the trapezoidal rule, at the trtol of 1 that XSPICE sets: at sf, sample 2, gear gave
* the same reads and records and cost 23% more (Design failures).
.option klu gmin=1e-16 abstol=1e-16 reltol=1e-4 bypass=1
.include "top.spice"
* sequencer and host
.include "host.spice"
ahost [clk sa_digital] [d_wl_in0 d_wl_in1 d_wl_in2 d_wl_in3 d_wl_in4 d_wl_in5 d_wl_in6 d_wl_in7 d_wl_in8 d_wl_in9 d_wl_in10 d_wl_in11 d_wl_in12 d_wl_in13 d_wl_in14 d_wl_in15 d_sela0 d_sela1 d_sela2 d_sela3 d_selb0 d_selb1 d_selb2 d_selb3 d_pre_b d_clamp d_we d_wd d_sae_go d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_dac_en d_reg_en d_byp_b d_bleed_en d_park d_slow_clock] host
.model sense_bridge adc_bridge in_low={threshold} in_high={threshold}
xsense_buffer sa_q 0 0 vdd vdd sa_buffered sky130_fd_sc_hd__buf_1
asense [sa_buffered] [sa_digital] sense_bridge
* Until the host drives them, the bridges put out the reset levels, so that the operating point is the reset state.
.model control_bridge_low dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0 t_fall=0
acontrol_bridge_low [d_wl_in0 d_wl_in1 d_wl_in2 d_wl_in3 d_wl_in4 d_wl_in5 d_wl_in6 d_wl_in7 d_wl_in8 d_wl_in9 d_wl_in10 d_wl_in11 d_wl_in12 d_wl_in13 d_wl_in14 d_wl_in15 d_sela0 d_sela1 d_sela2 d_sela3 d_selb0 d_selb1 d_selb2 d_selb3 d_clamp d_we d_wd d_sae_go d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_dac_en d_reg_en d_byp_b d_bleed_en] [a_wl_in0 a_wl_in1 a_wl_in2 a_wl_in3 a_wl_in4 a_wl_in5 a_wl_in6 a_wl_in7 a_wl_in8 a_wl_in9 a_wl_in10 a_wl_in11 a_wl_in12 a_wl_in13 a_wl_in14 a_wl_in15 a_sela0 a_sela1 a_sela2 a_sela3 a_selb0 a_selb1 a_selb2 a_selb3 a_clamp a_we a_wd a_sae_go a_c0 a_c1 a_c2 a_c3 a_c4 a_c5 a_dac_en a_reg_en a_byp_b a_bleed_en] control_bridge_low
.model control_bridge_high dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=0 t_fall=0
acontrol_bridge_high [d_pre_b d_park] [a_pre_b a_park] control_bridge_high
* The clock runs at 20 MHz, and slower in a grade's settle and hold (the host's slow_clock), so that they
* last long enough for cells to flip on leakage without millions of fast cycles. The power-up reading keeps
* the fast clock, as on chip.
aslow_bridge [d_slow_clock] [a_slow_clock] control_bridge_low
rslow_clock a_slow_clock 0 1meg
.model clock_oscillator d_osc cntl_array=[0 {clock_low} {clock_high} {vdd}] freq_array=[{fast_frequency} {fast_frequency} {slow_frequency} {slow_frequency}]
aclock a_slow_clock clk clock_oscillator
* After each closing of the bypass, a 500 MHz oscillator keeps ngspice's steps at 1 ns while cells left near
* their metastable point resolve.
.model fine_shot oneshot cntl_array=[0 1] pw_array=[{fine_width} {fine_width}] clk_trig={threshold} pos_edge_trig=FALSE out_low=0 out_high=1 rise_time=1e-9 fall_time=1e-9
.model fine_oscillator d_osc cntl_array=[0 0.4 0.6 1] freq_array=[1 1 {fine_frequency} {fine_frequency}]
.model fine_bridge dac_bridge out_low=0 out_high=1
afine_shot a_byp_b 0 0 fine_window fine_shot
afine fine_window fine_clock fine_oscillator
afine_bridge [fine_clock] [fine_level] fine_bridge
rfine fine_level 0 1meg
* At gmin=1e-16 the deck's own operating point fails gmin and source stepping and falls back to a transient
* one, so it starts from the reset deck's node voltages, solved at the default gmin.
.include "state.spice"
.save v(x1.vsense) i(vdd)
.save v(x1.xcol.sae)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n $stop_time 0 $step_limit
wrdata macro.txt v(x1.vsense) i(vdd) v(x1.xcol.sae)
print @m.x1.xarr.xr0c0.xpd_q.msky130_fd_pr__nfet_01v8[delvto]
print @m.x1.xarr.xr0c7.xpu_qb.msky130_fd_pr__pfet_01v8[delvto]
print @m.x1.xarr.xr0c15.xpg_q.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
