tdlib::emit saff_long_input saff {ln_in 1 lp_keep 2}
