tdlib::emit saff_max saff {wn_in 20 ln_in 5 wn_latch 20 wp_latch 20 wp_charge 20 wn_inv 20 wp_inv 20 lp_inv 5 wn_drive 20 wp_drive 20 lp_drive 5 wn_keep 20 ln_keep 5 wp_keep 20 lp_keep 5}
