tdlib::emit vtc_pair_long_input vtc_pair {wn_in 0.42 ln_in 5 wn_clk 1.1 wp_sharp 1.3}
