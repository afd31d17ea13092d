* analog top, supplies and the control buffers (pre_b and clamp drive 16 columns each, the rest one block input)
* typed out by bench/macro/netlists.py (do not edit by hand); bench/macro.py fills in the values in braces
x1 vdd 0 vref ibias varr ctl_wl_in0 ctl_wl_in1 ctl_wl_in2 ctl_wl_in3 ctl_wl_in4 ctl_wl_in5 ctl_wl_in6 ctl_wl_in7 ctl_wl_in8 ctl_wl_in9 ctl_wl_in10 ctl_wl_in11 ctl_wl_in12 ctl_wl_in13 ctl_wl_in14 ctl_wl_in15 ctl_sela0 ctl_sela1 ctl_sela2 ctl_sela3 ctl_selb0 ctl_selb1 ctl_selb2 ctl_selb3 ctl_pre_b ctl_clamp ctl_we ctl_wd ctl_sae_go ctl_c0 ctl_c1 ctl_c2 ctl_c3 ctl_c4 ctl_c5 ctl_dac_en ctl_reg_en ctl_byp_b ctl_bleed_en ctl_park sa_q analog
vdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 100
iibias vdd ibias {ibias}
xbuffer_wl_in0 a_wl_in0 0 0 vdd vdd ctl_wl_in0 sky130_fd_sc_hd__buf_1
xbuffer_wl_in1 a_wl_in1 0 0 vdd vdd ctl_wl_in1 sky130_fd_sc_hd__buf_1
xbuffer_wl_in2 a_wl_in2 0 0 vdd vdd ctl_wl_in2 sky130_fd_sc_hd__buf_1
xbuffer_wl_in3 a_wl_in3 0 0 vdd vdd ctl_wl_in3 sky130_fd_sc_hd__buf_1
xbuffer_wl_in4 a_wl_in4 0 0 vdd vdd ctl_wl_in4 sky130_fd_sc_hd__buf_1
xbuffer_wl_in5 a_wl_in5 0 0 vdd vdd ctl_wl_in5 sky130_fd_sc_hd__buf_1
xbuffer_wl_in6 a_wl_in6 0 0 vdd vdd ctl_wl_in6 sky130_fd_sc_hd__buf_1
xbuffer_wl_in7 a_wl_in7 0 0 vdd vdd ctl_wl_in7 sky130_fd_sc_hd__buf_1
xbuffer_wl_in8 a_wl_in8 0 0 vdd vdd ctl_wl_in8 sky130_fd_sc_hd__buf_1
xbuffer_wl_in9 a_wl_in9 0 0 vdd vdd ctl_wl_in9 sky130_fd_sc_hd__buf_1
xbuffer_wl_in10 a_wl_in10 0 0 vdd vdd ctl_wl_in10 sky130_fd_sc_hd__buf_1
xbuffer_wl_in11 a_wl_in11 0 0 vdd vdd ctl_wl_in11 sky130_fd_sc_hd__buf_1
xbuffer_wl_in12 a_wl_in12 0 0 vdd vdd ctl_wl_in12 sky130_fd_sc_hd__buf_1
xbuffer_wl_in13 a_wl_in13 0 0 vdd vdd ctl_wl_in13 sky130_fd_sc_hd__buf_1
xbuffer_wl_in14 a_wl_in14 0 0 vdd vdd ctl_wl_in14 sky130_fd_sc_hd__buf_1
xbuffer_wl_in15 a_wl_in15 0 0 vdd vdd ctl_wl_in15 sky130_fd_sc_hd__buf_1
xbuffer_sela0 a_sela0 0 0 vdd vdd ctl_sela0 sky130_fd_sc_hd__buf_1
xbuffer_sela1 a_sela1 0 0 vdd vdd ctl_sela1 sky130_fd_sc_hd__buf_1
xbuffer_sela2 a_sela2 0 0 vdd vdd ctl_sela2 sky130_fd_sc_hd__buf_1
xbuffer_sela3 a_sela3 0 0 vdd vdd ctl_sela3 sky130_fd_sc_hd__buf_1
xbuffer_selb0 a_selb0 0 0 vdd vdd ctl_selb0 sky130_fd_sc_hd__buf_1
xbuffer_selb1 a_selb1 0 0 vdd vdd ctl_selb1 sky130_fd_sc_hd__buf_1
xbuffer_selb2 a_selb2 0 0 vdd vdd ctl_selb2 sky130_fd_sc_hd__buf_1
xbuffer_selb3 a_selb3 0 0 vdd vdd ctl_selb3 sky130_fd_sc_hd__buf_1
xbuffer_pre_b a_pre_b 0 0 vdd vdd ctl_pre_b sky130_fd_sc_hd__buf_2
xbuffer_clamp a_clamp 0 0 vdd vdd ctl_clamp sky130_fd_sc_hd__buf_2
xbuffer_we a_we 0 0 vdd vdd ctl_we sky130_fd_sc_hd__buf_1
xbuffer_wd a_wd 0 0 vdd vdd ctl_wd sky130_fd_sc_hd__buf_1
xbuffer_sae_go a_sae_go 0 0 vdd vdd ctl_sae_go sky130_fd_sc_hd__buf_1
xbuffer_c0 a_c0 0 0 vdd vdd ctl_c0 sky130_fd_sc_hd__buf_1
xbuffer_c1 a_c1 0 0 vdd vdd ctl_c1 sky130_fd_sc_hd__buf_1
xbuffer_c2 a_c2 0 0 vdd vdd ctl_c2 sky130_fd_sc_hd__buf_1
xbuffer_c3 a_c3 0 0 vdd vdd ctl_c3 sky130_fd_sc_hd__buf_1
xbuffer_c4 a_c4 0 0 vdd vdd ctl_c4 sky130_fd_sc_hd__buf_1
xbuffer_c5 a_c5 0 0 vdd vdd ctl_c5 sky130_fd_sc_hd__buf_1
xbuffer_dac_en a_dac_en 0 0 vdd vdd ctl_dac_en sky130_fd_sc_hd__buf_1
xbuffer_reg_en a_reg_en 0 0 vdd vdd ctl_reg_en sky130_fd_sc_hd__buf_1
xbuffer_byp_b a_byp_b 0 0 vdd vdd ctl_byp_b sky130_fd_sc_hd__buf_1
xbuffer_bleed_en a_bleed_en 0 0 vdd vdd ctl_bleed_en sky130_fd_sc_hd__buf_1
xbuffer_park a_park 0 0 vdd vdd ctl_park sky130_fd_sc_hd__buf_1
