tdlib::emit saff_former saff {wn_in 4 wn_latch 2 wp_latch 0.6 wp_charge 0.84 wn_inv 0.42 wp_inv 0.84 wn_drive 0.6 wp_drive 0.6 wn_keep 0.42 ln_keep 0.3 wp_keep 0.42 lp_keep 0.15}
