tdlib::emit vtc_pair_tall_bias vtc_pair {wn_bias 20 ln_bias 0.15 wn_en 12.35 ln_en 1.77 wn_clk 0.42 wp_clk 7.13 lp_clk 2.41 wn_out 3.07 wp_out 0.63 wn_buf 5.59}
