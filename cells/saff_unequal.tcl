tdlib::emit saff_unequal saff {wn_in 6 wn_latch 0.5 wp_latch 3 wp_charge 0.42}
