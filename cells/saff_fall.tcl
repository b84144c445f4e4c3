tdlib::emit saff_fall saff {draw rows input pfet wn_in 1.7 wn_latch 1.5 wp_latch 0.42 wp_charge 0.42 wp_stack 0.84 wn_inv 0.42 wp_inv 0.84 wn_drive 0.84 wp_drive 0.84}
