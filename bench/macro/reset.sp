nencell macro: operating point of the analog top with the sequencer's reset levels on its controls
.include "run.spice"
* the sequencer's reset levels on the control lines, solved at ngspice's default gmin and tolerances
.option klu
.include "top.spice"
v_wl_in0 a_wl_in0 0 0
v_wl_in1 a_wl_in1 0 0
v_wl_in2 a_wl_in2 0 0
v_wl_in3 a_wl_in3 0 0
v_wl_in4 a_wl_in4 0 0
v_wl_in5 a_wl_in5 0 0
v_wl_in6 a_wl_in6 0 0
v_wl_in7 a_wl_in7 0 0
v_wl_in8 a_wl_in8 0 0
v_wl_in9 a_wl_in9 0 0
v_wl_in10 a_wl_in10 0 0
v_wl_in11 a_wl_in11 0 0
v_wl_in12 a_wl_in12 0 0
v_wl_in13 a_wl_in13 0 0
v_wl_in14 a_wl_in14 0 0
v_wl_in15 a_wl_in15 0 0
v_sela0 a_sela0 0 0
v_sela1 a_sela1 0 0
v_sela2 a_sela2 0 0
v_sela3 a_sela3 0 0
v_selb0 a_selb0 0 0
v_selb1 a_selb1 0 0
v_selb2 a_selb2 0 0
v_selb3 a_selb3 0 0
v_pre_b a_pre_b 0 {vdd}
v_clamp a_clamp 0 0
v_we a_we 0 0
v_wd a_wd 0 0
v_sae_go a_sae_go 0 0
v_c0 a_c0 0 0
v_c1 a_c1 0 0
v_c2 a_c2 0 0
v_c3 a_c3 0 0
v_c4 a_c4 0 0
v_c5 a_c5 0 0
v_dac_en a_dac_en 0 0
v_reg_en a_reg_en 0 0
v_byp_b a_byp_b 0 0
v_bleed_en a_bleed_en 0 0
v_park a_park 0 {vdd}
.control
set num_threads=1
op
wrnodev reset.ic
.endc
.end
