tdlib::emit vtc_pair_unequal vtc_pair {wn_in 14.5 ln_in 0.15 wn_sharp 0.42 ln_sharp 4.2 wp_sharp 0.5 lp_sharp 3.65}
