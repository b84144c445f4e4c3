tdlib::emit vtc_pair_clock_bias vtc_pair {wp_clk 3.3 lp_clk 0.35 wn_clk 16 ln_clk 0.25 wn_bias 6.5 ln_bias 2.8 wn_en 2.4 ln_en 0.6}
