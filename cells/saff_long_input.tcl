tdlib::emit saff_long_input saff {ln_in 1 ln_tail 2}
