* ba24 behavioural model, top level

.include netlist/hybrids.sp

* Branch parameters come from the fit's .param file, which the deck includes first
.model ba24_branch_a ba24_branch
+ g_in={a_g_in} c_in={a_c_in} l_in={a_l_in} g_in_off={a_g_in_off} c_in_off={a_c_in_off} l_in_off={a_l_in_off}
+ g_out={a_g_out} c_out={a_c_out} l_out={a_l_out} g_out_off={a_g_out_off} c_out_off={a_c_out_off} l_out_off={a_l_out_off}
+ c_mid={a_c_mid} l_mid={a_l_mid} gm={a_gm} i_max={model_i_max} g_fb={a_g_fb} c_fb={a_c_fb}
.model ba24_branch_b ba24_branch
+ g_in={b_g_in} c_in={b_c_in} l_in={b_l_in} g_in_off={b_g_in_off} c_in_off={b_c_in_off} l_in_off={b_l_in_off}
+ g_out={b_g_out} c_out={b_c_out} l_out={b_l_out} g_out_off={b_g_out_off} c_out_off={b_c_out_off} l_out_off={b_l_out_off}
+ c_mid={b_c_mid} l_mid={b_l_mid} gm={b_gm} i_max={model_i_max} g_fb={b_g_fb} c_fb={b_c_fb}

.subckt ba24_model rfin rfout vss ena=1 enb=1
xports rfin rfout ain aout bin bout vss hybrids
nbranch_a ain aout vss ba24_branch_a enable={ena}
nbranch_b bin bout vss ba24_branch_b enable={enb}
.ends ba24_model
